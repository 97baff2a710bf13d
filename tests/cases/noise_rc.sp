Resistor noise through a capacitor, one pole at 10 kHz
.csparam idd_min=3u idd_max=40u vref_min=0.3
.param iref=5e-6 rn=1e5 cn=1.5915494e-10 ra=1e12

vdd vdd 0 dc 1.8 ac 1
rsup vdd 0 1e5
iref 0 vref {iref}
ra vdd vref {ra}
rn vref 0 {rn}
cn vref 0 {cn}

.control
set num_threads=1
op
let reference = v(vref)
let supply_current = -i(vdd)
.include ../../bench/conducting.inc
.include ../../bench/noise_figures.inc
.endc
.end
