* two devices and a string of three segments
.subckt liaison_ref_core vdd vss vg na nb vref
XM5 na na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA na vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA na vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR3_1 vref r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=20
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=20
XR3_3 r3_2 vss vss sky130_fd_pr__res_high_po w=1.41 l=20
.ends liaison_ref_core
