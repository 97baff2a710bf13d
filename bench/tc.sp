* liaison_ref temperature coefficient, box method

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param supply_start={vdd}

.control
set num_threads=1
save vref vdd#branch
dc temp -40 125 1
let reference = v(vref)
let supply_current = -i(vdd)
.include conducting.inc
.include tc_box.inc

* V_REF against temperature for the plots
set wr_singlescale
set wr_vecnames
wrdata tc.txt reference
.endc

.end
