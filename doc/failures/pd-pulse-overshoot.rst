Overshoot after a short pd pulse
================================

Status: fixed. A 0.2 µs pd pulse on a settled reference (bench/pd_pulse.sp) left V_REF about 41 mV
above its settled value at tt and slow in scratch runs, against the 25 mV that holds after a full
power-down and after supply ramps. The recorded figures, 7.0 mV at most after the fix and 21.6 mV
after a 0.05 µs runt, are in doc/crossings.md.

Cause. The pulse ties vg and x to vdd and clears na and vref, but Cc's far plate z sits behind RZ
(about 68 kΩ with 9.8 pF, 0.67 µs), so after 0.2 µs it has covered only part of its swing, and node
B and the amplifier's inner nodes keep part of their charge as well. On release the injector pulls
vg below its operating point, the core current rises to about twice its settled value before the
sense lets go, and node B, which carries less capacitance than node A by design, runs ahead of na.
The amplifier then lifts vg, the current falls back to near the release level, and the loop
recovers with an overshoot.

Four attempts came before the cause at z was found:

1. Node c cleared in power-down (XMNC), so that a short pulse cannot leave the sense on. This brought
   tt from 61.5 to 40.6 mV and fast from 17.8 to 14.3 mV, and left slow at 40.8 mV. It is kept.
2. An injector of 0.42/6 instead of 0.42/4, to slow the kick. tt rose to 51.6 mV, slow to 64.2 mV,
   and the wake overshoot at tt to 21.4 mV, so it was taken back.
3. An injector of 0.42/8. Worse again (tt 61.0 mV, and 57 mV after a normal wake at sf, high R and C,
   125 °C), so it was taken back.
4. Node B cleared in power-down as well (an NMOS on nb gated by pdh, in a scratch top level). It gave
   37.9 mV at tt and 39.6 mV at slow, too little to carry a new port, so it was not kept.

Fix. z became a port of the amplifier, and a pfet_01v8 2/0.15 in the power-down cell (XMPZ) sets it
to vdd together with x and vg (design review DR13). In scratch runs the 0.2 µs pulse then peaked at
5.2 mV at tt and 0.3 mV at slow, and the wake-ups did not change.
