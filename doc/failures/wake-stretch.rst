Wake-up stretch rows and the repeated start-up kick
===================================================

Status: open. The stretch rows (wake-up from pd release and from the end of a 10 µs supply ramp,
both 5 µs) are still missed at the slow corner, and the wake-up from pd release at the fast corner.
Three start-up changes were tried and none is kept, so the start-up cell is as it was.

Unless a scratch run is named, every figure below is from `signoff sim signoff/liaison_ref.toml
BENCH --corner C` (crossings and pd pulses from `signoff sim bench/crossings.toml BENCH --corner C
[--at t_width=W]`) on commit 2a6dec1, with the core and amplifier extracted and the start-up and
power-down cells as schematics. An attempt was run with its change in the working tree on top of
that commit.

Cause
-----

Our scratch runs save the internal nodes of the wake bench: the deck that `signoff sim ... wake`
writes at each corner (extracted core and amplifier), with the release at 30 µs and vg, x, s, na,
nb, z and c written out. Counting each rise of s through half its peak as a kick, the start-up fires
3 times at tt, 5 at slow and 4 at fast.

Every release goes the same way. During the kick nb runs ahead of na, because na carries CA and the
gates of M5's five copies in the amplifier. When the injector lets go, na is still far below its
settled value (about 0.1 V against 0.47 V at tt after the first kick). The amplifier's tail and sink
are copies of M5 on na, so vg has almost no pull-down, while x, held near its operating point by XMX
and Cc, keeps the output device on. The output device lifts vg, the core current falls to about a
quarter of its settled value, c follows it down, and the sense fires again. Each kick adds about 0.1
to 0.15 V to na, so na, and V_REF behind it, take several kicks to get up.

The release level alone does not change this. With the sense moved up the string (scratch runs), the
core current still collapsed after every release, even when the sense let go at 134 % of the settled
copy current (tap c6, tt). With tap c8 V_REF overshot by 164 mV at tt and 64 mV at slow, and with
tap c10 the start-up kept firing and V_REF sat at 845 mV (tt) and 550 mV (slow) 40 µs after release.
A shorter injector (0.42/2, 0.42/1) made more and shorter kicks (wake-up 6.2 and 6.5 µs at tt), and
a stronger x pull-up (0.42/1) left Cc far from its operating charge and V_REF 107 mV above its
settled value at tt. A second sense on na (through a scratch port), in series with the one on c,
either overshot by 350 mV at tt (2/1) or kept firing there (1/2 and 1/4), because its level sits too
close to the settled V_GS5.

At the fast corner the last release leaves nb 0.1 V below its settled value. The loop takes about
1.7 µs to bring it back, and V_REF settles about 1.5 µs after that.

Attempts
--------

1. Hysteresis on the sense. An nfet_01v8_lvt 4/1 on c, in series with an nfet_01v8 1/0.15 switched
   by sb, sits beside XMSE, so that the sense is 16 times stronger once released. The dips take c
   from about 650 mV down to 200 to 300 mV, well past the lower level, so the start-up still fires 3
   times at every corner in scratch runs of the same circuit (3, 5 and 4 as drawn), and the wake-up
   gets slower.
2. A release latch, set by the sense and cleared by pdh, so the injector fires once a power-up. We
   did not draw it, because an ideal one already fails: in a scratch run an nfet_01v8 1/0.15, driven
   from a source in the deck, holds s at vss from about 20 ns after the first release. The core
   current then collapses as above and nothing kicks it again. At tt the keep-alive alone brings
   V_REF back in 30.0 µs, with a 20.6 mV peak. At fast it takes 25.7 µs, with a 15.6 mV peak. At
   slow V_REF is still at 6.6 mV 40 µs after release, with na creeping up by about 4 mV a
   microsecond. The same scratch deck without the latch wakes in 4.5, 7.3 and 5.8 µs at tt, slow and
   fast.
3. Release level closer to the settled current. XMSE's gate moves from c to c5, three quarters of
   the way up the string, so the sense lets go at 4/3 of its former copy current. This is the only
   attempt that helps. Every locked row and every project row is still met at tt, slow and fast (op,
   wake, ramp, startup, supply, loop, psrr and line at all three, model at tt), and the settled
   figures do not move, but both stretch rows are still missed at slow and the wake-up at fast.
   Against that, the overshoot after a short pd pulse grows (table below), from 4.9 to 21.4 mV after
   0.2 µs at tt, against the 7.0 mV at most recorded in Overshoot after a short pd pulse and the 25
   mV that the Crossings record holds. The wake-up also gets slower at sf, high R and C, 125 °C (8.0
   to 8.4 µs) and at ss, low R and C, −40 °C (4.3 to 4.9 µs). It was not kept, because it meets no
   stretch row and gives up pd pulse margin that design review finding DR13 fixed.

Attempt 3 is this one line in the start-up cell::

   XMSE s c5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

Figures
-------

Wake-up from pd release and from the end of the 10 µs ramp, in µs, with the peak above the settled
V_REF in mV in parentheses (extracted):

.. list-table::
   :header-rows: 1

   * - Run
     - wake, tt
     - wake, slow
     - wake, fast
     - after ramp, tt
     - after ramp, slow
     - after ramp, fast
   * - As drawn
     - 4.25 (1.51)
     - 6.71 (0.06)
     - 5.92 (0.0003)
     - 3.72 (4.55)
     - 6.17 (0.06)
     - 2.46 (2.12)
   * - Attempt 1, hysteresis
     - 4.74 (0.54)
     - 6.92 (0.06)
     - 5.78 (0.15)
     - 4.68 (6.41)
     - 6.91 (0.00)
     - 3.51 (4.76)
   * - Attempt 3, sense on c5
     - 3.51 (1.56)
     - 5.93 (0.003)
     - 5.70 (0.0002)
     - 2.80 (2.24)
     - 5.04 (0.47)
     - 1.62 (0.42)

Attempt 2 was a scratch run only, with its figures given above. The wake-up from the start of the
ramp was 13.72, 16.17 and 12.46 µs as drawn and 12.80, 15.04 and 11.62 µs with attempt 3.

The wake bench at two crossings, and the pd_pulse bench at three pulse widths at tt and slow, as
wake-up in µs with the overshoot in mV in parentheses (extracted):

.. list-table::
   :header-rows: 1

   * - Run
     - As drawn
     - Attempt 1
     - Attempt 3
   * - wake, sf_high_hot
     - 8.02 (0.52)
     - 11.06 (5.21)
     - 8.42 (3.60)
   * - wake, ss_low_cold
     - 4.32 (0.10)
     - 4.40 (0.002)
     - 4.91 (0.001)
   * - pd_pulse 20 ns, tt
     - 6.64 (27.3)
     - 6.68 (28.3)
     - 6.25 (48.0)
   * - pd_pulse 20 ns, slow
     - 8.11 (27.4)
     - 8.19 (24.1)
     - 7.65 (40.0)
   * - pd_pulse 50 ns, tt
     - 6.66 (24.2)
     - not run
     - 5.82 (11.7)
   * - pd_pulse 50 ns, slow
     - 7.78 (8.75)
     - not run
     - 7.54 (16.1)
   * - pd_pulse 200 ns, tt
     - 5.95 (4.90)
     - 6.51 (11.7)
     - 5.98 (21.4)
   * - pd_pulse 200 ns, slow
     - 6.72 (0.14)
     - 7.94 (3.04)
     - 5.30 (1.13)

Note that a 20 ns pulse already overshoots by 27 mV as drawn, at tt and at slow. The Crossings
record does not run that width.

With attempt 3 the other row figures stay as they were to three digits, except line regulation at
slow, −40 °C (0.064 mV as drawn and 0.065 mV): V_REF 499.4, 508.4 and 499.8 mV, σ over 30 samples
6.63, 7.16 and 6.51 mV, supply current 13.68 µA at tt, power-down current 0.011 µA at fast, phase
margin 80.4°, 96.0° and 69.1°, supply rejection 53.4, 55.8 and 51.4 dB, worst line regulation 0.619
mV (fast, 125 °C), V_REF after the 1 ms ramp as in the op bench, and the model at tt within 0.445
mV. The model's wake-up time differs by 0.002 % from the transistors'.

What a fix needs
----------------

A start-up can let go once only if na is close to its settled value when it does, or if vg keeps a
pull-down that does not depend on na until then. Neither is within the start-up cell's reach as
drawn. na is not among its ports, and a sense on na sits too close to the settled V_GS5 (the scratch
runs above). The pull-downs on vg that do not follow na are the injector and the keep-alive sink in
the amplifier, which is held small for supply rejection.
