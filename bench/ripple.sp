* liaison_ref 10 kHz supply ripple in a transient

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param ripple=10m
.csparam ripple_offset={vdd} ripple_amplitude={ripple}

.control
set num_threads=1
save vref vdd vdd#branch

* supply with 10 mV of ripple from 200 us, after the start-up has settled, from its DC value
alter @vdd[sin] = [ $&ripple_offset $&ripple_amplitude 10k 200u ]
tran 100n 600u 0 100n

* last three whole periods
meas tran supply_pp pp v(vdd) from=300u to=600u
meas tran vref_pp pp v(vref) from=300u to=600u
let reference = v(vref)
let supply_current = -i(vdd)
.include conducting.inc
if supply_pp gt 0 and vref_pp gt 0
  let ripple_db = 20*log10(supply_pp/vref_pp)
  echo "ripple_db = $&ripple_db"
else
  echo "Error: no ripple measured: $&supply_pp V on vdd, $&vref_pp V on V_REF"
  quit 1
end
.endc

.end
