* liaison_ref node voltages just before the switches release, after a pd pulse of t_width

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param t_pulse=200u t_width=10n t_edge=1n
.param pulse_end={t_pulse + t_edge + t_width}
.csparam t_width={t_width} t_pulse={t_pulse} t_end={pulse_end + 4u} half={vdd/2}
.param pd_high={vdd} pd_assert={t_pulse} pd_assert_edge={t_edge} pd_release={pulse_end} pd_release_edge={t_edge}

.control
set num_threads=1
save vref xref.vg xref.xsplit.x xref.xsplit.z xref.xsplit.na xref.xsplit.nb xref.xsplit.s xref.xsplit.k
+ xref.xsplit.pdh xref.xsplit.uv xref.xsplit.xcore.n8 xref.xsplit.xcore.t4 xref.xsplit.m xref.xsplit.tail
+ xref.xsplit.xstartup.c xref.xsplit.xstartup.pt xref.xsplit.xstartup.u3 xref.xsplit.xstartup.kt xref.xsplit.xstartup.k3
+ xref.xsplit.xuvlo.b xref.xsplit.xuvlo.d xref.xsplit.xuvlo.p1 xref.xsplit.xpd.t

tran 50n $&t_end 0 50n

* The switches let go when the buffered pd last falls through half the supply, so each node is read
* 30 ns before that. Its meas prints it as NODE_v.
meas tran release when v(xref.xsplit.pdh)=half fall=last
meas tran asserted when v(xref.xsplit.pdh)=half rise=last
if asserted lt t_pulse
  echo "Error: the buffered pd never rose after the pulse at $&t_pulse s"
else
  let power_down = (release - asserted) * 1e6
  echo "power_down_us = $&power_down"
  let before = release - 30n
  meas tran vref_v find v(vref) at=$&before
  meas tran vg_v find v(xref.vg) at=$&before
  meas tran x_v find v(xref.xsplit.x) at=$&before
  meas tran z_v find v(xref.xsplit.z) at=$&before
  meas tran na_v find v(xref.xsplit.na) at=$&before
  meas tran nb_v find v(xref.xsplit.nb) at=$&before
  meas tran n8_v find v(xref.xsplit.xcore.n8) at=$&before
  meas tran t4_v find v(xref.xsplit.xcore.t4) at=$&before
  meas tran m_v find v(xref.xsplit.m) at=$&before
  meas tran tail_v find v(xref.xsplit.tail) at=$&before
  meas tran s_v find v(xref.xsplit.s) at=$&before
  meas tran c_v find v(xref.xsplit.xstartup.c) at=$&before
  meas tran pt_v find v(xref.xsplit.xstartup.pt) at=$&before
  meas tran u3_v find v(xref.xsplit.xstartup.u3) at=$&before
  meas tran k_v find v(xref.xsplit.k) at=$&before
  meas tran kt_v find v(xref.xsplit.xstartup.kt) at=$&before
  meas tran k3_v find v(xref.xsplit.xstartup.k3) at=$&before
  meas tran b_v find v(xref.xsplit.xuvlo.b) at=$&before
  meas tran d_v find v(xref.xsplit.xuvlo.d) at=$&before
  meas tran p1_v find v(xref.xsplit.xuvlo.p1) at=$&before
  meas tran uv_v find v(xref.xsplit.uv) at=$&before
  meas tran t_v find v(xref.xsplit.xpd.t) at=$&before
end
.endc

.end
