* a string whose segments branch
.subckt liaison_ref_core vdd vss vg na nb vref
XR3_1 vref r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=20
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=20
XR3_3 r3_1 vss vss sky130_fd_pr__res_high_po w=1.41 l=20
.ends liaison_ref_core
