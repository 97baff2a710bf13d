* liaison_ref wake-up from a 10 us supply ramp

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param t_rise=10u
.csparam t_rise={t_rise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch

* settled run
* measure.py rejects gaps wider than the 50 ns maximum step
tran 50n 300u 0 50n
set settled_plot = $curplot
meas tran settled_idd avg i(vdd) from=295u to=300u
meas tran settled_vref min v(vref) from=295u to=300u
let settled_core = -settled_idd
if settled_core lt idd_min or settled_core gt idd_max or settled_vref le vref_min
  echo "Error: core not conducting at the end of the settled run: $&settled_core A from vdd, V_REF down to $&settled_vref V"
  set core_off
end

* ramp run, 50 us on from the end of the ramp
tran 50n 60u 0 50n
meas tran ramp_idd avg i(vdd) from=55u to=60u
meas tran ramp_vref min v(vref) from=55u to=60u
let ramp_core = -ramp_idd
if ramp_core lt idd_min or ramp_core gt idd_max or ramp_vref le vref_min
  echo "Error: core not conducting at the end of the ramp run: $&ramp_core A from vdd, V_REF down to $&ramp_vref V"
  set core_off
end

if $?core_off eq 0
  wrdata ramp.txt v(vref) i(vdd)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "ramp_start 0" > marks.txt
  echo "ramp_end $&t_rise" >> marks.txt
end
.endc

.end
