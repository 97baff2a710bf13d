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

* The release moves about 6 mV for each mV of mismatch between the diode and its copies, the
* largest share of its spread, so each is 12 um2 (1.6 mV) at the W/L of 1/4 that sets b. Keep it
* near that: b charges from this bias alone on a rising supply, and at three times this area it
* lags a 10 mV/us ramp at ss and 125 C far enough for uv to release near 0.64 V.
XMBD b b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=7 ad=0.51 as=0.51 pd=4.08 ps=4.08

* b to vss while pde is high, so that the bias restarts from one state whenever pd falls. The hold
* outlasts that restart (b is back at its running value within 1.5 us at slow). Without the switch
* the diode lets b decay by about 60 mV a decade for as long as pd is high.
XMBC b pde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sense: a pfet_01v8 with the whole supply as V_SG against a copy of the bias. Its threshold
* moves only about 40 mV over process, so the temperature sets the spread. Its gates sit on vss,
* not on pd, so that a pd low level above vss cannot move the threshold. XMPE cuts it in
* power-down with a few mV of drop, from pd restored to the rails in the power-down cell.
* The stack stays 0.42 um wide because a wider pfet_01v8 moves the threshold up by over 100 mV,
* so its share of the release spread, about 5 mV, is left.
XMPE p0 pde vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 p1 vss p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 d vss p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS d b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=7 ad=0.51 as=0.51 pd=4.08 ps=4.08

* Hysteresis, 0.6 more of a copy of the bias while uv is high: 70 to 94 mV. It adds to the
* release alone, and 0.7 put the release at ff and -40 C 15 mV nearer the 1.3 V limit.
XMHS d uv h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH h b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=7 ad=0.3 as=0.3 pd=2.68 ps=2.68

* d held low in power-down, so that the output draws no current with its input floating
XMDC d pde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
XMOP uv d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON uv d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends liaison_ref_uvlo
