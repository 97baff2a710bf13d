* liaison_ref phase margin, gate line broken between the amplifier and the core

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 vg_amp vg_core liaison_ref_split
.include conditions.inc

.param vdd=1.8
.param supply_start={vdd}

* Tian probe, 0 V and 0 A at DC so that the bias point is the closed loop's
vtian vg_amp vg_core dc 0 ac 1
itian 0 vg_amp dc 0 ac 0

.control
set num_threads=1
save vref vdd#branch
op
let reference = v(vref)
let supply_current = -i(vdd)
.include conducting.inc
.include tian.inc
.endc

.end
