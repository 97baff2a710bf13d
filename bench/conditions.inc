* liaison_ref bench conditions: supply, pd drive, load and core conduction bounds
* The deck instantiates the macro (xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref, or the split one in
* the loop bench), because ngspice-45 loses the kit's parameters in any deck with .if.
* vdd is never set here, since a default in this file would override the one in
* signoff's header. The parameters below are defaults. A deck sets its own after the
* .include line, because the last definition wins, and refers to parameters in braces
* only, because ngspice loses unbraced names once a parameter is defined twice.
*   t_rise                        supply ramp from 0 V in a transient
*   supply_start                  the supply at time 0, {vdd} in DC and AC decks (see below)
*   dip_start, dip_edge           start of a supply dip and the length of both its edges
*   dip, dip_hold                 the level that vdd falls to, and how long it stays there
*   vdd_ac                        AC magnitude on the supply
*   pd_high                       pd drive while asserted (0: held low)
*   pd_low                        pd drive while released
*   pd_assert, pd_assert_edge     start and length of pd's rising edge
*   pd_release, pd_release_edge   start and length of its falling edge
*   trim_code                     trim[3:0] as a number, 8 (1000) for every row of the specification
.param t_rise=10u vdd_ac=0 supply_start=0
.param dip_start=1 dip_edge=1u dip=0 dip_hold=1u
.param pd_high=0 pd_low=0 pd_assert=1 pd_assert_edge=1n pd_release=2 pd_release_edge=1n
.param trim_code=8

* Operating-point hint for the enabled state. From an all-zero guess, Newton, gmin and source
* stepping all fail at ff, -40 C and 1.8 V, and the transient fallback follows the supply's ramp
* from 0 V, so a DC sweep would start from a state with no supply. The loop bench's split instance
* has none of these names, and ngspice passes over them there; it converges without them.
.nodeset v(xref.xsplit.pdl)=1.8 v(xref.xsplit.pdh)=0 v(xref.xsplit.xpd.t)=1.8 v(xref.xsplit.xpd.j)=1.8 v(xref.xsplit.xpd.a)=0

* core conduction bounds, enabled
.csparam idd_min=3u idd_max=40u vref_min=0.3

* Supply: DC value for op, dc, ac and noise, a ramp for a transient. When Newton, gmin and
* source stepping all fail, ngspice finds the operating point by a transient that starts
* from the source's value at time 0, so DC and AC decks set supply_start to {vdd}.
* The dip comes after the ramp, and by default at 1 s, past every run.
vdd vdd 0 dc {vdd} ac {vdd_ac}
+ pwl(0 {supply_start} {t_rise} {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip}
+ {dip_start + dip_edge + dip_hold} {dip} {dip_start + 2*dip_edge + dip_hold} {vdd})

* pd through the driver's source impedance, never asserted by default (1 s is past every run)
vpd pd_drive 0 pwl(0 {pd_low} {pd_assert} {pd_low} {pd_assert + pd_assert_edge} {pd_high} {pd_release} {pd_high} {pd_release + pd_release_edge} {pd_low})
rpd pd_drive pd 2k

* trim[3:0], each bit tied to vdd or vss as an integrator ties it
etrim3 trim3 0 vdd 0 {floor(trim_code/8) - 2*floor(trim_code/16)}
etrim2 trim2 0 vdd 0 {floor(trim_code/4) - 2*floor(trim_code/8)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
etrim0 trim0 0 vdd 0 {trim_code - 2*floor(trim_code/2)}

* load
xcap vref 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
