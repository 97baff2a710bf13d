* liaison_ref V_REF after a 1 ms supply ramp

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param t_fast=10u t_slow=1m
.csparam t_slow={t_slow}

* supply ramp, 10 us in the settled run and 1 ms in the start-up run
.param slow=0
.param t_rise={t_fast + slow*(t_slow - t_fast)}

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

* start-up run, 300 us on from the end of the ramp
alterparam slow=1
reset
tran 50n 1.3m 0 50n
meas tran idd_end avg i(vdd) from=1.295m to=1.3m
meas tran vref_end min v(vref) from=1.295m to=1.3m
let idd_core = -idd_end
if idd_core lt idd_min or idd_core gt idd_max or vref_end le vref_min
  echo "Error: core not conducting at the end of the start-up run: $&idd_core A from vdd, V_REF down to $&vref_end V"
  set core_off
end

if $?core_off eq 0
  wrdata startup.txt v(vref) i(vdd)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "ramp_start 0" > marks.txt
  echo "ramp_end $&t_slow" >> marks.txt
end
.endc

.end
