V_REF held by an ideal source, so that it carries no noise
.csparam idd_min=3u idd_max=40u vref_min=0.3
.param ra=1e8

vdd vdd 0 dc 1.8 ac 1
rsup vdd 0 1e5
vhold vref 0 dc 0.5
ra vdd vref {ra}

.control
set num_threads=1
op
let reference = v(vref)
let supply_current = -i(vdd)
.include ../../bench/conducting.inc
.include ../../bench/noise_figures.inc
.endc
.end
