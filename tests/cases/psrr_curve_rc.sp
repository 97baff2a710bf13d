Supply coupling through a capacitor, for the curve to 10 MHz
.csparam idd_min=3u idd_max=40u vref_min=0.3
.param iref=5e-6 ra=1e8 rb=1e5 ca=1.5915494e-12 cb=0

vdd vdd 0 dc 1.8 ac 1
rsup vdd 0 1e5
iref 0 vref {iref}
ra vdd vref {ra}
ca vdd vref {ca}
rb vref 0 {rb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd vdd#branch
op
let reference = v(vref)
let supply_current = -i(vdd)
.include ../../bench/conducting.inc
.include ../../bench/psrr_points.inc
.endc
.end
