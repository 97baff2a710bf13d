A power-down that leaves a different state for each length
==========================================================

Status: fixed. The sweep over every length and every corner and crossing, before and after, is in
doc/brownout.md ("Power-downs of every length").

Cause. The power-down cell set vg, x, z, vref, na, s and c, and left the other nodes that keep charge
to decay. nb falls through R2 and M8 with about 0.65 µs, so a short power-down released it at
0.12 V. The keep-alive gate k, the amplifier's mirror gate m and its tail are held only by a diode or
by leakage, so they drift for as long as the power-down lasts (k from 0.34 V after 10 ns to 0.17 V
after 3 ms, m from 1.35 to 1.63 V at sf with low R and C, 1.98 V, −40 °C), and the feet of the
start-up's two stacks (pt and kt) charge toward vdd with about 1 µs once their switches open. At
that crossing the wake-up that followed overshot by 11 to 37 mV depending on the length (pd_pulse
at trtol 1, in scratch runs of the extracted core and amplifier; 100 µs gave 36.7 mV).

Attempts, each a scratch run of pd pulses of 5 ns, 50 ns, 0.3, 3, 10 and 100 µs at sf and fs with
low R and C, 1.98 V, −40 °C, with the power-down switches added in a scratch top level:

1. nb, k and m set (nb and k to vss, m to vdd). sf gave 3.0 to 31.1 mV, rising with the length, and
   fs 5.9 to 6.4 mV. With m at vdd the native pair charges tail through its leakage, and tail then
   drifts as m did.
2. tail to vdd as well. sf gave 1.75 to 2.36 mV and fs 8.19 to 8.93 mV. tail cannot go to vss
   instead, because the native pair conducts at zero V_GS (75 nA a device at ff and 125 °C) with m
   and x at vdd, which would take most of the power-down budget.
3. The feet of both stacks to vdd as well. sf gave 1.69 to 1.75 mV and fs 8.19 to 8.57 mV, so every
   length now wakes from one state. This is the fix.
4. For comparison, the stacks' feet set and tail left alone: sf 27.0 to 30.6 mV at every length.

Fix. The power-down cell now also sets nb to vss (XMNB), and the amplifier's m and tail to vdd (XMPM,
XMPT), both of which became amplifier ports. The start-up cell sets k to vss (XMKC) and the feet of its
pull-up and keep-alive stacks to vdd (XMPU, XMKU) from pdl, which became a port of the power-down
cell. The supervisor's bias gate b goes to vss while pde is high (supervisor-mismatch.rst). The new
switches are 0.5 µm long, because a 1/0.15 pfet_01v8 that is off leaks 0.16 µA at ff and 125 °C,
which would unbalance the amplifier's mirror at m. Every node of the power-down then reads the same,
within 1 mV, after 10 ns and after 3 ms of power-down (doc/brownout.md).

The nb switch alone turned out not to matter once the others were in. Left out, the crossing row
still reads 1.3 mV at every length, so a planted fault on it is not caught, and the crossing
configuration's fault leaves out the tail switch instead (26.0 to 29.5 mV). The nb switch stays,
because nb's 0.65 µs is longer than the 0.1 µs that a node left to decay may take.
