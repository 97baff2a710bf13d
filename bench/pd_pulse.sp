* liaison_ref wake-up after a 0.2 us pd pulse

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8

* The start-up's kicks are spikes of about 0.1 us, which the default truncation-error control (trtol 7)
* steps over at the 50 ns maximum step. At sf with low R and C, 1.98 V and -40 C, runs from one state
* then scattered by up to 35 mV. trtol 1 repeats within 0.1 mV there and costs no more.
.option trtol=1
.param t_pulse=200u t_width=0.2u t_edge=1n
.param pulse_end={t_pulse + t_edge + t_width}
.csparam pulse_end={pulse_end} t_pulse={t_pulse} t_width={t_width} t_end={pulse_end + 60u}

* pd pulse after the reference has settled, left out of the settled run
.param pd_on=0
.param pd_high={pd_on*vdd} pd_assert={t_pulse} pd_assert_edge={t_edge} pd_release={pulse_end} pd_release_edge={t_edge}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch vdd xref.xsplit.pdh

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

* pulse run, 60 us on from the pulse's falling edge
alterparam pd_on=1
reset
tran 50n $&t_end 0 50n
let running_start = t_pulse - 5u
meas tran running_idd avg i(vdd) from=$&running_start to=$&t_pulse
meas tran running_vref min v(vref) from=$&running_start to=$&t_pulse
let running_core = -running_idd
if running_core lt idd_min or running_core gt idd_max or running_vref le vref_min
  echo "Error: core not conducting before the pd pulse: $&running_core A from vdd, V_REF down to $&running_vref V"
  set core_off
end
let woken_start = t_end - 5u
meas tran woken_idd avg i(vdd) from=$&woken_start to=$&t_end
meas tran woken_vref min v(vref) from=$&woken_start to=$&t_end
let woken_core = -woken_idd
if woken_core lt idd_min or woken_core gt idd_max or woken_vref le vref_min
  echo "Error: core not conducting at the end of the pulse run: $&woken_core A from vdd, V_REF down to $&woken_vref V"
  set core_off
end

if $?core_off eq 0
  wrdata pd_pulse.txt v(vref) i(vdd) v(vdd) v(xref.xsplit.pdh)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "pulse_start $&t_pulse" > marks.txt
  echo "pulse_end $&pulse_end" >> marks.txt
end
.endc

.end
