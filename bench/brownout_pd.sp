* liaison_ref supply dip in power-down, and the wake-up after it

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param dip=0.6 dip_hold=20u
.param t_dip=100u t_lead=5u t_lag=10u t_edge=1n
.param supply_back={t_dip + 2*dip_edge + dip_hold}
.param t_pd={t_dip - t_lead} t_release={supply_back + t_lag}
.csparam t_dip={t_dip} supply_back={supply_back} t_pd={t_pd} t_release={t_release} t_end={t_release + 60u}

* pd is driven to the corner's supply from t_lead before the dip until t_lag after the supply is back.
* The settled run has neither the dip (it waits 1 s, past the run's end) nor pd.
.param dip_on=0
.param dip_start={1 - dip_on*(1 - t_dip)}
.param pd_high={dip_on*vdd} pd_assert={t_pd} pd_assert_edge={t_edge} pd_release={t_release} pd_release_edge={t_edge}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch vdd

* settled run, no dip and pd low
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

* dip run, 60 us on from pd's release
alterparam dip_on=1
reset
tran 50n $&t_end 0 50n
let running_start = t_pd - 5u
meas tran running_idd avg i(vdd) from=$&running_start to=$&t_pd
meas tran running_vref min v(vref) from=$&running_start to=$&t_pd
let running_core = -running_idd
if running_core lt idd_min or running_core gt idd_max or running_vref le vref_min
  echo "Error: core not conducting before pd rises: $&running_core A from vdd, V_REF down to $&running_vref V"
  set core_off
end
let woken_start = t_end - 5u
meas tran woken_idd avg i(vdd) from=$&woken_start to=$&t_end
meas tran woken_vref min v(vref) from=$&woken_start to=$&t_end
let woken_core = -woken_idd
if woken_core lt idd_min or woken_core gt idd_max or woken_vref le vref_min
  echo "Error: core not conducting at the end of the dip run: $&woken_core A from vdd, V_REF down to $&woken_vref V"
  set core_off
end

if $?core_off eq 0
  wrdata brownout_pd.txt v(vref) i(vdd) v(vdd)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "pd_assert $&t_pd" > marks.txt
  echo "dip_start $&t_dip" >> marks.txt
  echo "supply_back $&supply_back" >> marks.txt
  echo "release $&t_release" >> marks.txt
end
.endc

.end
