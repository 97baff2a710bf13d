* liaison_ref recovery from a supply dip

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param dip=0.6 dip_hold=20u
.param t_dip=100u
.csparam t_dip={t_dip} supply_back={t_dip + 2*dip_edge + dip_hold} t_end={t_dip + 2*dip_edge + dip_hold + 60u}

* The dip waits 1 s in the settled run, past its end, and comes at t_dip in the dip run,
* when every corner has long settled after its 10 us ramp.
.param dip_on=0
.param dip_start={1 - dip_on*(1 - t_dip)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch vdd

* settled run, no dip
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

* dip run, 60 us on from the supply's return
alterparam dip_on=1
reset
tran 50n $&t_end 0 50n
let running_start = t_dip - 5u
meas tran running_idd avg i(vdd) from=$&running_start to=$&t_dip
meas tran running_vref min v(vref) from=$&running_start to=$&t_dip
let running_core = -running_idd
if running_core lt idd_min or running_core gt idd_max or running_vref le vref_min
  echo "Error: core not conducting before the dip: $&running_core A from vdd, V_REF down to $&running_vref V"
  set core_off
end
let back_start = t_end - 5u
meas tran back_idd avg i(vdd) from=$&back_start to=$&t_end
meas tran back_vref min v(vref) from=$&back_start to=$&t_end
let back_core = -back_idd
if back_core lt idd_min or back_core gt idd_max or back_vref le vref_min
  echo "Error: core not conducting at the end of the dip run: $&back_core A from vdd, V_REF down to $&back_vref V"
  set core_off
end

if $?core_off eq 0
  wrdata brownout.txt v(vref) i(vdd) v(vdd)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "dip_start $&t_dip" > marks.txt
  echo "supply_back $&supply_back" >> marks.txt
end
.endc

.end
