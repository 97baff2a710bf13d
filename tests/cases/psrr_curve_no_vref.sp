No node vref, so that the curve has nothing to measure
.csparam idd_min=3u idd_max=40u vref_min=0.3

vdd vdd 0 dc 1.8 ac 1
rsup vdd 0 1e5
rout out 0 1e5

.control
set num_threads=1
set wr_singlescale
op
let reference = 0.5
let supply_current = -i(vdd)
.include ../../bench/conducting.inc
.include ../../bench/psrr_points.inc
.endc
.end
