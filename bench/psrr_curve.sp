* liaison_ref supply rejection curve, 1 Hz to 10 MHz

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param supply_start={vdd}

* AC stimulus on the supply
.param vdd_ac=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd vdd#branch
op
let reference = v(vref)
let supply_current = -i(vdd)
.include conducting.inc

.include psrr_points.inc
.endc

.end
