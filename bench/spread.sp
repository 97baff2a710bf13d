* liaison_ref V_REF and the core's node voltages after power-up

.include ../netlist/liaison_ref.spice

.param vdd=1.8
.param t_rise=10u

* core conduction bounds, enabled, with M5 on its diode above na_min
.csparam idd_min=3u idd_max=40u vref_min=0.3 na_min=0.3

* supply and power-down input
vdd vdd 0 pwl(0 0 {t_rise} {vdd})
vpd pd_drive 0 0
rpd pd_drive pd 2k

xref vdd 0 pd vref liaison_ref

* load
xcap vref 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch xref.xsplit.na xref.xsplit.nb xref.xsplit.xcore.n8

* measure.py rejects gaps wider than the 50 ns maximum step
tran 50n 300u 0 50n

meas tran idd_end avg i(vdd) from=295u to=300u
meas tran vref_end min v(vref) from=295u to=300u
meas tran gate_end min v(xref.xsplit.na) from=295u to=300u
let idd_core = -idd_end
if idd_core ge idd_min and idd_core le idd_max and vref_end gt vref_min and gate_end gt na_min
  wrdata spread.txt v(vref) i(vdd) v(xref.xsplit.na) v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)
else
  echo "Error: core not conducting at the end of the run: $&idd_core A from vdd, V_REF down to $&vref_end V, node A down to $&gate_end V"
end
.endc

.end
