* liaison_ref_startup: current-limited injector on vg, released by a copy of the core current
.subckt liaison_ref_startup vdd vss vg x s pdh pdl k

* Pull-up on s, six pfet_01v8_lvt of 0.42/20 in series: 50 to 350 nA over corners and supply
* (0.17 uA at tt), which then flows through the released sense. Opened in power-down.
XMU1 u1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2 u2 vss u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3 u3 vss u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU4 u4 vss u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU5 u5 vss u4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU6 pt vss u5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUS s pdh pt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The stack's foot to vdd in power-down. Opened at its foot, the stack's gate capacitance charges
* toward vdd with about 1 us, so pt would hold a charge that depends on the power-down's length.
XMPU pt pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Core copy, a quarter of a mirror unit, into its own res_high_po string. V(c) is the copy
* current times a resistor of the core's kind, so it rises with the core current and settles
* at 0.9 to 1.05 V at every corner. The sense lets go at 40 to 70 % of that.
XMC c vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=16 ad=0.44 as=0.44 pd=3.58 ps=3.58
XRS1 c c1 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS2 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS3 c2 c3 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS4 c3 c4 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS5 c4 c5 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS6 c5 c6 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS7 c6 c7 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS8 c7 c8 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS9 c8 c9 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS10 c9 c10 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS11 c10 c11 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS12 c11 c12 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS13 c12 c13 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS14 c13 c14 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS15 c14 c15 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS16 c15 c16 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS17 c16 c17 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS18 c17 c18 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS19 c18 c19 vss sky130_fd_pr__res_high_po w=0.35 l=155
XRS20 c19 vss vss sky130_fd_pr__res_high_po w=0.35 l=155

* c cleared in power-down, so that a short pd pulse cannot leave the sense on
XMNC c pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense, a long nfet_01v8_lvt so that hot corners let go nearer the settled current
XMSE s c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector on vg, limited by its long channel
XMI vg s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* x held up while vg is pulled down, so Cc takes its operating charge during the kick
XMBP sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMX x sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Keep-alive bias for the second stage's extra sink, a stack like the pull-up into a diode.
* It does not depend on the core current, so vg keeps a pull-down while the loop recovers.
XMK1 k1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 k2 vss k1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 k3 vss k2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 k4 vss k3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK5 k5 vss k4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK6 kt vss k5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKS k pdh kt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKD k k vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* In power-down k goes to vss and the stack's foot to vdd. A diode-held k otherwise falls about
* 60 mV a decade for as long as the power-down lasts.
XMKC k pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKU kt pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends liaison_ref_startup
