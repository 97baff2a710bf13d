Design review findings
======================

The plan was reviewed before any design work, and a second reading of the plan and the specification
added two cases (DR11 and DR12). The start-up and second stage were then redesigned, and that change
was reviewed in the same way (DR13 to DR15). The findings on the plan beyond the specification
(DR16 to DR21), on the supply supervisor and its hold (DR22 to DR25), from one more reading, and on
the four-bit trim (DR26 and DR27) come next. The findings on the plan to freeze the circuit (DR28 to
DR35) and on the change that answered the first of them, one state after any power-down and the
supervisor sized for mismatch (DR36 to DR41), come last. Each finding below names the run that covers
it.

Figures are from `signoff run signoff/liaison_ref.toml` on commit 92f05ca, with the core and the
amplifier extracted from their layouts and the start-up, power-down and supervisor cells as
schematics with estimated wire loads, unless a single `signoff sim` run on commit ed15dc6, the
recorded crossings run (doc/crossings.md, `make crossings`) or the supply-dip sweep (doc/brownout.md,
`make brownout`) is named. DR18, DR19, DR26 and DR27 take theirs from the trim bench (`signoff sim
signoff/liaison_ref.toml trim --corner C`, datasheet runs D5 and D6) on commit 131925c and the model
bench (`make cards`, run D7) on 2aecbb6. Corners are tt (1.8 V, 27 °C), slow (ss, high R and C,
1.4 V, −40 °C) and fast (ff, low R and C, 1.98 V, 125 °C).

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
     - wake row at every corner: 5.7 to 8.1 µs, the hold included. The wake bench at ss with low R and C, 1.4 V,
       −40 °C is in doc/crossings.md.
   * - DR4
     - serious
     - A recharge that rides on the released start-up current is 7 to 20 times slower at ss, −40 °C.
     - As DR3. The release level is sized at ff, 125 °C and checked at ss, −40 °C, at 1.4 and 1.98 V.
     - The start-up now lets go on a copy of the core current times a resistor of the core's
       kind (DR13 to DR15 and doc/failures/slow-ramp-release.rst). wake row at the slow corner:
       8.1 µs. The released s stays below 9 mV at every corner
       (`signoff sim signoff/liaison_ref.toml gmid --schematic` at tt, slow and fast).
   * - DR5
     - serious
     - From a 10 µs supply ramp at the slow corner, settling ends near 25 µs.
     - Start-up acts from about 1.1 V, and Cc takes its charge in the kick.
     - wake_ramp row at every corner: 12.6 to 16.4 µs (16.4 µs at slow), and the ramp bench at
       the ten crossings of doc/crossings.md.
   * - DR6
     - serious
     - A slow pd edge can leave the start-up firing into power-down, and a runt pulse can collapse
       V_REF.
     - One Schmitt buffer drives every power-down switch, and an NMOS clamp holds s at vss.
     - pd_current row from the running state on a 10 µs edge: 0.018 µA at fast. The 1 ms edge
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
     - tests/test_char.py and the tables in char/tables/first_cut. For the 10/5 unit of the built
       core the solve gives 191/35 (R2/R1 5.46) against the centred 166/32 (5.19), in
       char/tables/built. tc row: 35.6 ppm/°C at tt, 49.1 worst (fast).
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
     - wake_ramp row at the slow corner: 16.4 µs.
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
     - wake_overshoot, ramp_overshoot and startup_overshoot rows at every corner (11.6 mV worst, the
       1 ms ramp at fast), and the wake and ramp benches at the crossings in doc/crossings.md.
   * - DR15
     - minor
     - The change adds 0.83 µA at tt (1.38 µA at ff, low R and C, −40 °C, 1.98 V), while the plan
       budgets 0.3 µA for the start-up after release and nothing for a keep-alive. The netlist
       comments claimed 60 to 220 nA for each stack, where 50 to 350 nA was measured.
     - The comments now give 50 to 350 nA. The budget becomes 0.3 µA of sense copy, 0.17 µA of
       pull-up and 0.35 µA of keep-alive at tt. The stacks were not lengthened, because a weaker
       pull-up lowers the release level at hot corners.
     - supply_current row: 14.08 µA at tt against 16 µA, the supervisor's 0.40 µA included.
   * - DR16
     - fatal
     - B1: a supervisor threshold of one nfet_01v8_lvt V_GS and one pfet_01v8_lvt V_SG moves about
       0.6 V between ss at −40 °C and ff at 125 °C, wider than the window between the top of the dip
       band (0.75 to 0.95 V over the corners and crossings) and the 1.3 V release budget.
     - The sense device is one pfet_01v8, which moves about 40 mV over process, against a copy of a
       long pfet_01v8_lvt stack's current, which is strongest at ff and cold
       (doc/failures/supervisor-threshold.rst). The dip band was measured first at tt, slow, fast
       and the eight sf and fs crossings (doc/brownout.md, before the fix).
     - uvlo_release and uvlo_hysteresis rows at every corner, and the uvlo bench at the twelve
       crossings of doc/crossings.md: release 0.91 to 1.25 V, assert 0.81 to 1.14 V.
   * - DR17
     - serious
     - B2: dips shorter than the supervisor's response are never seen (0 V held 0.2 µs gave 96 mV,
       0.3 V held 0.2 µs 37 mV, 0.6 V held 2 µs 62 mV at tt).
     - uv asserts within 0.2 µs, and the hold keeps the macro powered down for 1.1 to 1.9 µs after
       the supply is back above release, so each dip that it sees becomes a whole power-down cycle.
     - uvlo_response and uvlo_hold rows, brownout_overshoot and brownout_recovery rows at holds of
       0.2 and 20 µs, and the sweep over holds of 0.2 to 100 µs in doc/brownout.md.
   * - DR18
     - serious
     - B3: one segment a trim step leaves no range for mismatch at the fast corner.
     - Two segments a step, 6.1 to 7.3 ppm/°C of tilt, with code 8 kept at 166 segments. The range
       is still short of 3σ at slow and fast (DR26).
     - trim_best and trim_rule rows at every corner (37.0 ppm/°C worst, fast) and
       trim_rule_mismatch (34.7 ppm/°C worst of 30 samples at tt).
   * - DR19
     - serious
     - B4: a short trim switch's on-resistance and the current level's effect on ΔV_GS reach the
       model's 1 mV row.
     - Switches of 20/0.15 µm, 29 to 69 Ω over the corners, and a model that moves both V_GS5 and
       ΔV_GS with the core current's level, with slopes fitted at codes 4 and 12 at each corner.
     - model_trim row at codes 0 and 15, which the fit does not use: 0.620, 0.660 and 0.638 mV at
       tt, slow and fast; model row at code 8: 0.500 mV worst.
   * - DR20
     - serious
     - B5: the macro's configuration cannot take netlist/liaison_ref.spice's ideal wire loads in
       LVS, and a flat extraction has no break in vg for the loop bench.
     - Not built yet. It belongs to the drawn macro, the last step of the plan.
     - The macro configuration's drc and lvs checks, once the macro is drawn.
   * - DR21
     - serious
     - B6: a pd runt too short for the switches to finish (20 ns gave 27.3 mV at tt and 27.4 mV at
       slow, 50 ns 24.2 mV at tt).
     - pd is restored to the rails and joined with uv ahead of the hold, which every pulse starts, so
       a pulse of any width becomes a whole power-down cycle.
     - pd_pulse_overshoot row at 20 ns, 50 ns, 0.2 µs and 1 µs at every corner, and pulses of 10 ns
       to 1 µs in doc/brownout.md: 4.7 mV at most.
   * - DR22
     - serious (not confirmed)
     - The supervisor's sense node carries 15 to 20 fF against a bias of tens of nA, which fades as
       the supply falls, so by hand a fall at 1.2 V/µs would leave uv low and fast dips unseen.
     - None needed. In simulation uv asserts at once at tt and fast and within 0.1 µs at slow,
       because the sense device's current collapses faster than the bias, and the output pull-up is a
       pfet_01v8_lvt that still conducts at 0.6 V (doc/failures/supervisor-response.rst).
     - uvlo_response row (at most 0.10 µs), and dips to 0.3 to 0.75 V held 0.2 to 2 µs in
       doc/brownout.md, at most 5.3 mV above the settled value at tt.
   * - DR23
     - serious
     - The sense devices' gates sat on pd, so their V_SG was vdd less pd's low level. A pd low level
       of 0.2 V at the slow corner would have held the macro off or cycled it.
     - The sense gates sit on vss, and pd is restored to the rails by two inverters (pde) before it
       reaches any switch of the supervisor or the join.
     - uvlo and wake benches at slow and fast with pd's low level at 0.3 V (`--at pd_low=0.3`):
       thresholds within 0.2 mV of those at 0 V, wake 8.9 and 6.9 µs.
   * - DR24
     - minor
     - At −40 °C release sat near the 1.3 V budget (about 1.27 V by hand at ss and ff, 1.29 V at sf),
       with 20 mV of mismatch at 3σ on top.
     - The sense devices went from 0.42/6 to 0.42/5, which lowers every threshold by 20 to 50 mV.
     - uvlo bench at ff with low R and C at −40 °C, the highest crossing: 1.25 V.
   * - DR25
     - minor
     - The hold follows the join, so every pd release waits for it, even after a long power-down:
       1.1 to 1.9 µs more wake-up, and the 5 µs stretch goes out of reach at tt too.
     - None. The plan's fix for B6 puts the hold after the join, and the wake row keeps 11 µs of
       margin. A minimum power-down width counted from assertion would spare long power-downs, at
       the cost of an edge-triggered timer. It is left for the drawn macro.
     - wake row at every corner, wake_stretch printed.
   * - DR26
     - minor
     - The trim reaches about −52 and +44 ppm/°C of tilt from code 8, not the −64 and +56 of the
       plan's estimate, since one step moves the tilt by 6.1 to 7.3 ppm/°C. Code 8 leaves −27.1
       ppm/°C of tilt at slow and +30.0 at fast, so the range beyond a tilt of zero is 16.0 ppm/°C at
       slow and 24.3 at fast. Mismatch spreads the tilt at code 8 with σ 11.2 ppm/°C at tt and 12.3
       at slow (30 samples each), so the range covers 3σ on both sides only at tt, 1.3σ at slow and
       about 2.2σ at fast.
     - None in the circuit. Code 8 must stay 166 segments, the untrimmed design, and covering 3σ at
       slow needs a step of at least 9.1 ppm/°C, beyond the 5 to 8 of the plan. A part at the end of
       the range keeps its excess tilt, and by each corner's code table the trimmed coefficient
       passes 45 ppm/°C only once that tilt passes about −28 ppm/°C at slow and +21 at fast, 3.5σ and
       about 4.1σ from code 8's mean tilt (fast taken with tt's σ). At slow 3 of 30 samples end at
       code 15, the worst at 42.8 ppm/°C. The range is written beside the trim groups in
       make_core.py.
     - trim bench at tt, slow and fast, every code printed (range and steps); trim_rule_mismatch (30
       samples at tt); the trim bench with 30 samples at slow (datasheet, run D6).
   * - DR27
     - minor
     - The rule from 27 and 125 °C corrects the tilt by the curvature of tt, 43.3 ppm/°C, and the
       curvature grows to about 48 at fast. On the schematic (`--schematic`) it picks code 2 at
       fast, 40.6 ppm/°C, where the best code gives 36.1.
     - The datasheet names the rule from −40 and 125 °C as the production rule and gives the other's
       loss. On the extracted core both rules pick code 3 at fast, 0.6 ppm/°C above the best code 4.
     - trim bench at every corner: rule_code and rule27_code with the TC each leaves.
   * - DR28
     - serious
     - B7: at sf with low R and C, 1.98 V and −40 °C a power-down from the running state overshot at
       every length tried, while one held from power-up did not. At ngspice's default tolerance the
       runs that found it read 15 to 70 mV. With pd_pulse at trtol 1 the sweep before the fix reads 9.5
       to 15.2 mV up to 30 µs and 36.7 mV at 100 µs there, the only miss of 264 runs, and other
       crossings also moved with the length (ff with low R and C, 125 °C: 11.6 to 16.0 mV).
     - Every node that keeps charge across a power-down is set by a switch (DR29), so that every
       length wakes from one state (doc/failures/power-down-state.rst). pd_pulse runs at trtol 1,
       because the default scattered runs from one state by up to 35 mV
       (doc/failures/pd-pulse-tolerance.rst).
     - The pd length sweep before and after the fix at the sign-off corners and all 21 crossings
       (doc/brownout.md, `make pd-length`, on becc5ac and 69a3078): after the fix all 264 pulses
       are inside their limits, at most 15.05 mV (ff with low R and C, 125 °C) and 11.5 µs of
       wake-up, and at that crossing 1.29 to 1.37 mV at every length. From 10 ns on, each corner
       reads within 1.1 mV over the lengths, except ff with low R and C, −40 °C, which moves from
       4.2 to 6.7 mV and was not traced. The crossing configuration's pd_pulse_crossing row.
   * - DR29
     - serious
     - B8: letting nodes decay is no fix. nb decays with about 0.65 µs, and the diode-held gates k,
       b and m never finish. Before the fix, 10 ns and 3 ms of power-down released k at 0.345 and
       0.167 V, m at 1.346 and 1.631 V, nb at 0.115 and 0 V, and the start-up stacks' feet at 1.87
       and 1.98 V.
     - nb and k to vss (XMNB, XMKC), the amplifier's m and tail to vdd (XMPM, XMPT, with m and tail
       made amplifier ports), the feet pt and kt of the start-up's two stacks to vdd (XMPU, XMKU,
       from pdl), and b to vss while pde is high (XMBC). RT·CT is unchanged.
     - The node table in doc/brownout.md, after 10 ns and after 3 ms of power-down, before and after.
       After the fix every node but b, d, p1 and t reads the same within 1 mV; those four are live
       through the hold, and differ by at most 17 mV (t, the hold capacitor, at the Schmitt
       threshold).
   * - DR30
     - serious
     - B9: no CI row saw DR28. pd_pulse_overshoot ran at tt, slow and fast only, and the crossings
       held sf and fs at 1.4 V only.
     - signoff/liaison_ref_crossing.toml, a configuration of the project's own that does not include
       the locked one, with a corner at sf, low R and C, 1.98 V, −40 °C. Its pd_pulse_crossing row
       runs 1 ns, 5 ns, 50 ns, 0.3, 3, 10 and 100 µs, and its planted fault leaves the tail switch
       out (25.8 to 29.9 mV against 25 in the reviewer's runs). The eight sf and fs crossings at
       1.98 V joined bench/crossings.toml.
     - pd_pulse_crossing in CI, and the tail_switch fault caught by it.
   * - DR31
     - serious
     - B10: the sweep and the row started at 10 and 20 ns, above the shortest failing pulse.
     - pd_pulse prints held_us, how long the buffered pd stayed high, and the sweep starts at 1 ns
       with 1 ns edges. A 1 ns pulse asserted the buffer at every corner and crossing, for 0.89 to
       1.92 µs before the fix.
     - pd_pulse_overshoot now runs 1 ns, 5 ns, 20 ns, 50 ns, 0.2, 1 and 10 µs at every corner;
       pd_pulse_crossing starts at 1 ns; the sweep in doc/brownout.md.
   * - DR32
     - serious
     - B11: two of the planned cells' locked rows pass with the cell's function removed.
     - Not built yet. It belongs to the drawn start-up, power-down and supervisor cells, the next
       step of the plan (signoff/pending, macro).
     - The drawn cells' configurations, once drawn.
   * - DR33
     - serious
     - B12: the sign-off's CPU plan cannot reach half without counting each addition.
     - Not built yet; it is the next step. The crossing configuration and the wider pulse row add
       to the cost measured in README (signoff/pending, ci_time).
     - The CPU table in README, in the step that cuts the cost.
   * - DR34
     - serious
     - B13: the trim's range does not reach the tilt at sf with high R and C.
     - Not built yet (signoff/pending, trim_range).
     - The trim bench at every process and resistor corner, in the step that widens the range.
   * - DR35
     - serious
     - B14: at ff with high R and C, 1.4 V and −40 °C, 30 samples spread the supervisor's release
       from 1.194 to 1.303 V (σ 27 mV).
     - The bias mirror (XMBD, XMS) went from 1/4 to 1.75/7 and the hysteresis copy from 0.7/4 to
       1.05/7, 0.6 of the bias (doc/failures/supervisor-mismatch.rst). The largest contributor was
       the mirror, about 6 mV of release for each mV between the diode and its copies.
     - uvlo_release_mismatch (every sample) and uvlo_release_3sigma (mean plus 3σ) rows at that
       corner in the crossing configuration, and 30 samples at every cold corner in
       doc/crossings.md (`make crossings` on 69a3078): the mean plus 3σ is 1.265 V at most (ff,
       −40 °C, σ 12.6 mV, greatest sample 1.254 V), and the least hysteresis of any sample is
       63 mV.
   * - DR36
     - minor
     - m, the amplifier's most supply-sensitive node, now leaves the cell. Its 10 fF wire load alone
       costs 0.5 to 0.6 dB of supply rejection (53.44 to 52.87 dB at tt, 55.73 to 55.13 at slow,
       51.41 to 50.89 at fast); 100 fF would give 48.9 dB and 300 fF 43.8 dB at tt.
     - None in the schematic. When the macro is drawn, XMPM moves into the amplifier cell with pdl
       routed to it, or the run of m is kept short and over vdd.
     - psrr row at every corner now, and the psrr row of the drawn macro's configuration.
   * - DR37
     - minor
     - The crossing row started at 5 ns, not at the shortest pulse that asserts the buffer.
     - 1 ns added.
     - pd_pulse_crossing.
   * - DR38
     - minor
     - A row that checks the greatest of 30 samples passes a design whose mean plus 3σ is over 1.3 V
       most of the time.
     - A second row with statistic 3sigma on the same samples.
     - uvlo_release_3sigma.
   * - DR39
     - minor
     - XMBC's comment said that it set b's state at release, while pde falls at least 1 µs before
       the switches release and the running bias sets b by then (0.511 V after 10 ns and 0.510 V
       after 1 µs of power-down).
     - The comment and the node table now say that b restarts from vss when pd falls and is set by
       its bias through the hold.
     - The node table in doc/brownout.md.
   * - DR40
     - minor
     - trtol 1 is set only in pd_pulse. The wake, ramp, startup and brown-out rows still run at the
       default, where the reviewer measured about 1 mV of scatter at ff with low R and C, 125 °C.
       The figures of B7 in the plan came from the default tolerance.
     - None now: the other rows start from a power-up or a held power-down, and the next step
       weighs each bench's cost. doc/failures/pd-pulse-tolerance.rst records the scatter.
     - doc/failures/pd-pulse-tolerance.rst.
   * - DR41
     - minor
     - Found while sizing the supervisor. When pd is released while vdd sits below the assert level,
       b restarts from vss and the bias needs several µs, longer than the hold, so the buffered pd
       falls before uv asserts again: for 5.8 µs at ss with high R and C, 125 °C, with vdd at 0.78 V
       (2.8 µs before the change) and for 0.12 µs at ff with high R and C, −40 °C, at 1.1 V (none
       before). The macro then powers down again once uv asserts and wakes normally when vdd
       rises through release.
     - None now. V_REF is not valid at that supply in any case; the datasheet lists it among the
       known limits. A start-up aid on b is the likely fix if a row needs it.
     - Scratch runs of the macro with pd released at 40 µs into a held-low supply; the reviewer's
       pd releases in the middle of dips (0.5 to 0.9 V at tt and fast) end at most 0.98 mV above the
       settled V_REF.

