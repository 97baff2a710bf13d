* liaison_ref_amp: two-stage Miller amplifier, both internal nodes referred to vdd
* m and tail are ports so that the power-down cell can set them, because each is held only by leakage
* while the pair's gates sit at vss.
.subckt liaison_ref_amp vdd vss na nb vg x k z m tail

* tail, two copies of M5 so that it tracks the core current
XMT1 tail na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2 tail na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Native input pair, 128 um2 each because an offset reaches V_REF about 3.3 times. W/L stays 0.5
* to hold the crossover at the slow corner. nb drives x so the loop is negative through node B.
XMIA m na tail vss sky130_fd_pr__nfet_05v0_nvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIB x nb tail vss sky130_fd_pr__nfet_05v0_nvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load, same current density as the output device so x sits at its gate voltage
XMLA m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMLB x m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58

* output device, six load units in moderate inversion
* Its gm/ID is kept about twice the core mirror's, because the sink's gate on na closes a
* positive loop through MPA and M5 whose gain is the ratio of the two.
XMO1 vg x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMO2 vg x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMO3 vg x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMO4 vg x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMO5 vg x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMO6 vg x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=6 ad=3.77 as=3.77 pd=26.58 ps=26.58

* sink, three copies of M5
XMS1 vg na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 vg na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 vg na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Keep-alive sink, 50 to 350 nA from the start-up's bias whatever the core current.
* It is kept small because its current follows vdd, which costs supply rejection.
XMSK vg k vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor and nulling resistor
* z is a port so that power-down can set Cc's far plate too, because RZ alone gives it 0.67 us.
* 70 um sides (9.8 pF) put the crossover near 200 kHz for a loop that settles within the wake-up budget
XCC x z sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* nulling resistor, 14 segments of the core's 1.41/20 unit (68.4 kohm) so that it is drawn as one array
XRZ1 z rz1 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ2 rz1 rz2 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ3 rz2 rz3 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ4 rz3 rz4 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ5 rz4 rz5 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ6 rz5 rz6 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ7 rz6 rz7 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ8 rz7 rz8 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ9 rz8 rz9 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ10 rz9 rz10 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ11 rz10 rz11 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ12 rz11 rz12 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ13 rz12 rz13 vss sky130_fd_pr__res_high_po w=1.41 l=20
XRZ14 rz13 vg vss sky130_fd_pr__res_high_po w=1.41 l=20

.ends liaison_ref_amp
