* liaison_ref power-down and wake-up on 1 ms pd edges

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param t_pd=200u t_edge=1m t_hold=300u
.param t_fall={t_pd + t_edge + t_hold}

* power-down current over the last 50 us of the hold, and the start of the falling edge
.csparam power_down_start={t_fall - 50u} power_down_stop={t_fall} fall_start={t_fall}
.csparam t_pd={t_pd} t_end={t_fall + t_edge + 60u}

* pd after the running state, low in the settled run and through power-down in the edge run
.param pd_on=0
.param pd_high={pd_on*vdd} pd_assert={t_pd} pd_assert_edge={t_edge} pd_release={t_fall} pd_release_edge={t_edge}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* measure.py counts the wake-up from the release, the last fall of the buffered pd (pdh) through vdd/2
save vref vdd vdd#branch xref.xsplit.pdh

* settled run, pd low throughout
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

* edge run, 1 ms into power-down, held 300 us, 1 ms out and 60 us on
alterparam pd_on=1
reset
tran 50n $&t_end 0 50n
let running_start = t_pd - 5u
meas tran running_idd avg i(vdd) from=$&running_start to=$&t_pd
meas tran running_vref min v(vref) from=$&running_start to=$&t_pd
let running_core = -running_idd
if running_core lt idd_min or running_core gt idd_max or running_vref le vref_min
  echo "Error: core not conducting before the pd edge: $&running_core A from vdd, V_REF down to $&running_vref V"
  set core_off
end
let woken_start = t_end - 5u
meas tran woken_idd avg i(vdd) from=$&woken_start to=$&t_end
meas tran woken_vref min v(vref) from=$&woken_start to=$&t_end
let woken_core = -woken_idd
if woken_core lt idd_min or woken_core gt idd_max or woken_vref le vref_min
  echo "Error: core not conducting at the end of the edge run: $&woken_core A from vdd, V_REF down to $&woken_vref V"
  set core_off
end

if $?core_off eq 0
  wrdata pd_slow.txt v(vref) i(vdd) v(vdd) v(xref.xsplit.pdh)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "power_down_start $&power_down_start" > marks.txt
  echo "power_down_stop $&power_down_stop" >> marks.txt
  echo "fall_start $&fall_start" >> marks.txt
end
.endc

.end
