* liaison_ref supply supervisor: thresholds from a slow sweep, response and hold from 1.2 V/us steps

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param v_floor=0.5

* Sweep run: up at 10 mV/us from 0 V, then down to the floor at the same rate, so that the
* detector's delay moves its thresholds by a few mV at most. Step run: down and back at 1.2 V/us.
.param sweep=1
.param t_rise={sweep*vdd/1e4 + (1 - sweep)*10u}
.param dip={v_floor}
.param dip_start={sweep*(vdd/1e4 + 20u) + (1 - sweep)*60u}
.param dip_edge={(vdd - v_floor)/(sweep*1e4 + (1 - sweep)*1.2e6)}
.param dip_hold=5u
.csparam sweep_top={vdd/1e4} fall_start={vdd/1e4 + 20u} sweep_end={vdd/1e4 + 25u + (vdd - v_floor)/1e4}
.csparam step_fall={60u} step_rise={60u + (vdd - v_floor)/1.2e6 + 5u} step_end={60u + 2*(vdd - v_floor)/1.2e6 + 35u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vref vdd#branch xref.xsplit.uv xref.xsplit.pdh

* sweep run
* measure.py rejects gaps wider than the 50 ns maximum step
tran 50n $&sweep_end 0 50n
set sweep_plot = $curplot

* step run, with the macro awake again at its end
alterparam sweep=0
reset
tran 50n $&step_end 0 50n
let end_start = step_end - 5u
meas tran end_idd avg i(vdd) from=$&end_start to=$&step_end
meas tran end_vref min v(vref) from=$&end_start to=$&step_end
let end_core = -end_idd
if end_core lt idd_min or end_core gt idd_max or end_vref le vref_min
  echo "Error: core not conducting at the end of the step run: $&end_core A from vdd, V_REF down to $&end_vref V"
else
  wrdata step.txt v(vdd) v(xref.xsplit.uv) v(xref.xsplit.pdh)
  setplot $sweep_plot
  wrdata sweep.txt v(vdd) v(xref.xsplit.uv)
  echo "sweep_top $&sweep_top" > marks.txt
  echo "fall_start $&fall_start" >> marks.txt
  echo "step_fall $&step_fall" >> marks.txt
  echo "step_rise $&step_rise" >> marks.txt
end
.endc

.end
