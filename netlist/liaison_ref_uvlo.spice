* liaison_ref_uvlo: supply supervisor, uv high while vdd is below its threshold
.subckt liaison_ref_uvlo vdd vss pde uv

* Bias, a stack like the start-up's pull-up into an nfet_01v8_lvt diode: 10 to 50 nA near the
* threshold. It is strongest at ff and cold, which sets the highest threshold. The pfet_01v8
* on top cuts it in power-down, so no lvt device is left between the rails.
XMBS b1 pde vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB1 b2 vss b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 b3 vss b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 b4 vss b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4 b5 vss b4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB5 b6 vss b5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6 b vss b6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD b b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense: a pfet_01v8 with the whole supply as V_SG against a copy of the bias. Its threshold
* moves only about 40 mV over process, so the temperature sets the spread. Its gates sit on vss,
* not on pd, so that a pd low level above vss cannot move the threshold. XMPE cuts it in
* power-down with a few mV of drop, from pd restored to the rails in the power-down cell.
XMPE p0 pde vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 p1 vss p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 d vss p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS d b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hysteresis, 0.7 more of a copy of the bias while uv is high: 75 to 110 mV
XMHS d uv h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH h b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=4 ad=0.2 as=0.2 pd=2.18 ps=2.18

* d held low in power-down, so that the output draws no current with its input floating
XMDC d pde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
XMOP uv d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON uv d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends liaison_ref_uvlo
