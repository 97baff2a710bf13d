* liaison_ref supply current, enabled and in power-down

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param t_pd=200u t_edge=10u

* averaging windows: enabled before the pd edge, power-down at the end of the run
.param enabled_start=150u power_down_start=350u power_down_stop=400u
.csparam enabled_start={enabled_start} enabled_stop={t_pd}
.csparam power_down_start={power_down_start} power_down_stop={power_down_stop}

* pd rising over 10 us from the running state, held to the end
.param pd_high={vdd} pd_assert={t_pd} pd_assert_edge={t_edge}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch

* measure.py rejects gaps wider than the 50 ns maximum step
tran 50n 400u 0 50n

meas tran enabled_idd avg i(vdd) from=$&enabled_start to=$&enabled_stop
meas tran enabled_vref min v(vref) from=$&enabled_start to=$&enabled_stop
let enabled_core = -enabled_idd
if enabled_core ge idd_min and enabled_core le idd_max and enabled_vref gt vref_min
  wrdata supply.txt v(vref) i(vdd)
  echo "enabled_start $&enabled_start" > marks.txt
  echo "enabled_stop $&enabled_stop" >> marks.txt
  echo "power_down_start $&power_down_start" >> marks.txt
  echo "power_down_stop $&power_down_stop" >> marks.txt
else
  echo "Error: core not conducting before the pd edge: $&enabled_core A from vdd, V_REF down to $&enabled_vref V"
end
.endc

.end
