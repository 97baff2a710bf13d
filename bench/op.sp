* liaison_ref V_REF after power-up

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch

* measure.py rejects gaps wider than the 50 ns maximum step
tran 50n 300u 0 50n

meas tran idd_end avg i(vdd) from=295u to=300u
meas tran vref_end min v(vref) from=295u to=300u
let idd_core = -idd_end
if idd_core ge idd_min and idd_core le idd_max and vref_end gt vref_min
  wrdata settled.txt v(vref) i(vdd)
else
  echo "Error: core not conducting at the end of the run: $&idd_core A from vdd, V_REF down to $&vref_end V"
end
.endc

.end
