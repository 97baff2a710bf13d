Design review findings
======================

The plan was reviewed before any design work, and a second reading of the plan and the specification
added two cases (DR11 and DR12). The start-up and second stage were then redesigned, and that change
was reviewed in the same way (DR13 to DR15). Each finding below names the run that covers it.

Figures are from `signoff run signoff/liaison_ref.toml` on commit f064828, with the core and the
amplifier extracted from their layouts and the start-up and power-down cells as schematics with
estimated wire loads, unless a single `signoff sim` run on commit 2064f8b or the recorded crossings
run (doc/crossings.md, `make crossings`) is named. Corners are tt (1.8 V, 27 °C), slow (ss, high R and C, 1.4 V, −40 °C) and fast (ff, low R
and C, 1.98 V, 125 °C).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - fatal
     - An NMOS common-source second stage turns into a conductance from vg to vss above the dominant
       pole, so most supply ripple reaches the mirrors' V_SG (8 to 16 dB at tt).
     - Native nfet_05v0_nvt pair with a pfet_01v8_lvt mirror load, and a pfet_01v8_lvt output device
       from vdd with an NMOS sink, so x and vg both follow vdd.
     - psrr row at every corner: 51.4 dB worst (fast). Ripple bench at tt, 20 mV peak to
       peak at 10 kHz (`signoff sim signoff/liaison_ref.toml ripple --corner tt`): 53.4 dB.
   * - DR2
     - serious
     - The Miller zero, the pole at vg and node B's pole take 24° to 44° of margin at a 100 kHz
       crossover.
     - Nulling resistor of about 69 kΩ in series with a 15 pF Cc, a second stage of about 3.3 µA, and
       the crossover set after all three (doc/failures/loop-crossover.rst).
     - phase_margin row at every corner: 69.1° to 96.0° by Tian's method, and the loop bench at
       the ten crossings of doc/crossings.md.
   * - DR3
     - serious
     - Cc left at 1.4 V in power-down needs about 25 µs to recharge at the slow corner.
     - Power-down ties x and vg to vdd. Because x and vg sit at different V_SG in operation, the
       start-up also pulls x up during the kick so that Cc takes its charge early
       (doc/failures/wake-cc-charge.rst).
     - wake row at every corner: 4.3 to 6.7 µs. The wake bench at ss with low R and C, 1.4 V,
       −40 °C is in doc/crossings.md.
   * - DR4
     - serious
     - A recharge that rides on the released start-up current is 7 to 20 times slower at ss, −40 °C.
     - As DR3. The release level is sized at ff, 125 °C and checked at ss, −40 °C, at 1.4 and 1.98 V.
     - The start-up now lets go on a copy of the core current times a resistor of the core's
       kind (DR13 to DR15 and doc/failures/slow-ramp-release.rst). wake row at the slow corner:
       6.7 µs. The released s stays below 9 mV at every corner
       (`signoff sim signoff/liaison_ref.toml gmid --schematic` at tt, slow and fast).
   * - DR5
     - serious
     - From a 10 µs supply ramp at the slow corner, settling ends near 25 µs.
     - Start-up acts from about 1.1 V, and Cc takes its charge in the kick.
     - wake_ramp row at every corner: 12.5 to 16.2 µs (16.2 µs at slow), and the ramp bench at
       the ten crossings of doc/crossings.md.
   * - DR6
     - serious
     - A slow pd edge can leave the start-up firing into power-down, and a runt pulse can collapse
       V_REF.
     - One Schmitt buffer drives every power-down switch, and an NMOS clamp holds s at vss.
     - pd_current row from the running state on a 10 µs edge: 0.011 µA at fast. The 1 ms edge
       and the 0.2 µs and 0.05 µs pulses at tt, slow and fast are in doc/crossings.md.
   * - DR7
     - serious
     - A transient bench that takes its final value from its own last sample passes on the start-up
       plateau.
     - The final value comes from a settled run at the same corner. Each run lasts twice its limit
       and gives no figure unless its last 5 µs are flat within 0.2 mV and within 2 mV of that value.
     - tests/test_measure.py on the written waveforms of tests/cases/make_waves.py (a plateau, a
       late settle, ringing, a missing sample, a garbled row, and for the overshoot a known
       peak, none, a peak before the ramp ends and a missing settled run).
   * - DR8
     - serious
     - R2/R1 = 10 drifts at about 1400 ppm/°C.
     - The characterisation solve gives R2/R1 = 2.67, and simulation refined it to 2.40
       (doc/failures/plan-resistor-values.rst).
     - tests/test_char.py and the tables in char/tables. With the 10/5 unit of the centred core
       R2/R1 is 166/32. tc row: 35.6 ppm/°C at tt, 49.1 worst (fast).
   * - DR9
     - minor
     - A pd pulse under 0.6 µs leaves na above the release level.
     - An NMOS clamp holds na at vss in power-down.
     - The 0.2 µs pd pulse at tt, slow and fast in doc/crossings.md.
   * - DR10
     - minor
     - A pfet_01v8_lvt input pair leaves the tail 0.15 V at 1.4 V, ss, −40 °C.
     - Native input pair.
     - op row at the slow corner: 508.4 mV, and the tail node at 0.17 V at tt, slow and fast
       (`signoff sim signoff/liaison_ref.toml gmid --schematic`). line row: 0.62 mV worst.
   * - DR11
     - serious
     - From the slow-corner supply ramp, start-up acting at 1.2 V plus kick, recharge, loop and output
       settling ends near 25 µs, and a faster loop loses phase margin.
     - The start-up charges Cc during the kick, and it now lets go at 40 to 70 % of the settled
       current at every corner (DR4).
     - wake_ramp row at the slow corner: 16.2 µs.
   * - DR12
     - serious
     - The sink's gate on na closes a positive loop through MPA and M5 whose gain is the mirror's
       gm/ID over the output device's.
     - The output device runs at about twice the mirror's gm/ID, so the path gain stays near 0.45
       at every corner, and Tian's loop gain includes it.
     - phase_margin row at every corner (69.1° worst). The output device runs at 12.7 /V
       against the mirror's 5.7 /V at tt, and the path gain is 0.441 to 0.451 at tt, slow and
       fast (`signoff sim signoff/liaison_ref.toml gmid --schematic`).
   * - DR13
     - serious
     - A 0.2 µs pd pulse on a settled reference left V_REF 32 to 81 mV above its settled value (tt,
       slow, and the sf, fs and ss crossings with low R and C). Power-down set x and vg, but Cc's far
       plate z sits behind RZ (about 68 kΩ with 9.8 pF, 0.67 µs), so the loop restarted from a state
       that no wake bench covers.
     - A pfet_01v8 2/0.15 switch (XMPZ, in the power-down cell) sets z to vdd with x and vg. z is now
       a port of the amplifier. Node c is also cleared in power-down (XMNC), and four more attempts
       are recorded in doc/failures/pd-pulse-overshoot.rst.
     - pd_pulse bench at tt, slow and fast, with the 0.2 µs pulse and a 0.05 µs runt, in
       doc/crossings.md (`make crossings`).
   * - DR14
     - minor
     - The start-up fires 1 to 4 times before it lets go for good, and V_REF dips by 25 to 45 mV
       between kicks. At release na lags nb because of CA, the amplifier lifts vg, the copy current
       falls below the sense level and the injector fires again. No row fails.
     - None kept. Hysteresis on the sense (an nfet_01v8_lvt 10/1 switched in by sb) cut the kicks
       but raised the wake overshoot at tt from 1.6 to 11.7 mV in a scratch run, so it was not built
       in. The overshoot rows hold the effect of the kicks at 25 mV.
     - wake_overshoot, ramp_overshoot and startup_overshoot rows at every corner (4.6 mV worst, the
       10 µs ramp at tt), and the wake and ramp benches at the crossings in doc/crossings.md.
   * - DR15
     - minor
     - The change adds 0.83 µA at tt (1.38 µA at ff, low R and C, −40 °C, 1.98 V), while the plan
       budgets 0.3 µA for the start-up after release and nothing for a keep-alive. The netlist
       comments claimed 60 to 220 nA for each stack, where 50 to 350 nA was measured.
     - The comments now give 50 to 350 nA. The budget becomes 0.3 µA of sense copy, 0.17 µA of
       pull-up and 0.35 µA of keep-alive at tt. The stacks were not lengthened, because a weaker
       pull-up lowers the release level at hot corners.
     - supply_current row: 13.68 µA at tt against 16 µA.
