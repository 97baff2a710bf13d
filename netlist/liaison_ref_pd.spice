* liaison_ref_pd: pd and the supervisor joined, a 1 us hold, one Schmitt buffer, every power-down switch
.subckt liaison_ref_pd vdd vss pd uv pde pdh pdl vg x vref na nb s z m tail

* pd restored to the rails, so that a pd low level of a few tenths of a volt turns on no switch
XMIP1 pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 pde pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 pde pdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* join, low while pd or uv is high
XMJP1 j1 pde vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJP2 j uv j1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN1 j pde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJN2 j uv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold: t follows j down at once and back up through RT, so the buffer stays asserted at least
* 1 us after pd and uv are both low. A pd runt of 10 ns empties CT, so every pulse becomes a
* whole power-down cycle. 10 segments of 0.35/155 and 0.8 pF give about 1.4 us at tt.
XMTP t pde vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTU t uv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT1 j t1 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT9 t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRT10 t9 t vss sky130_fd_pr__res_high_po w=0.35 l=155
XCT t vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Schmitt inverter on t, high while asserted
XMP1 q1 t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 a t q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 q1 a vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 q2 t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN2 a t q2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN3 q2 a vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drivers, pdl low and pdh high while asserted. XMP5 is off through power-down, so it is
* long to keep its leakage out of the power-down current.
XMP5 pdl a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 pdl a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 pdh pdl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 pdh pdl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vg, x and Cc's far plate z to vdd, which leaves Cc near its operating charge
* even after a 0.2 us pulse
XMPG vg pdl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPX x pdl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ z pdl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref, na and the start-up node to vss
XMNR vref pdh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA na pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS s pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nb to vss, because it otherwise keeps charge for microseconds behind R2 and M8. Long, so that
* its leakage into R2's node stays near 20 pA at ff and 125 C.
XMNB nb pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The amplifier's mirror gate and tail to vdd. Each is held only by leakage with the pair's gates
* at vss, and tail cannot go to vss instead, because the native pair conducts at zero V_GS (75 nA
* each at ff and 125 C). Long, because a 1/0.15 pfet_01v8 leaks 0.16 uA into m at ff and 125 C
* when it is off, which would unbalance the mirror.
XMPM m pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT tail pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends liaison_ref_pd
