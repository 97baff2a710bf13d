# liaison-ref

liaison-ref is a SKY130 hard macro for an optical-link transceiver: an all-CMOS current-mode voltage
reference of about 0.5 V, with power-down and a bounded wake-up. It feeds the laser-bias DAC and the
loss-of-signal detector, and is gated off during link low-power idle.

Two diode-connected nfet_01v8_lvt devices with a 1:4 width ratio make the CTAT and PTAT voltages. M5
sits in moderate inversion, near an inversion coefficient of 1, and M8 in weak inversion. Three
res_high_po strings turn their voltages into currents, and a PMOS mirror copies the sum into R3:

    V_REF = (N·R3/R2)·(V_GS5 + (R2/R1)·ΔV_GS),   N = 4

The topology and sizing method follow *Design Methodology for an All CMOS Bandgap Voltage Reference
Circuit* (Madeira and Paulino, sections 3 and 4). Because ln K holds only in weak inversion, M was
solved from characterisation tables for the first cut and then centred in simulation.

```
                                     vdd
       ┌──────────────┬─────────────┬──┴──────────┬───────────────┐
  ┌────┴─────┐  ┌─────┴────┐  ┌─────┴────┐  ┌─────┴────┐  ┌───────┴─────┐
  │ uvlo     │  │ pd       │  │ startup  │  │ amp      │  │ core        │
  │ pfet_01v8│uv│ restore, │  │ injector │  │ na, nb   │  │ MPA MPB MPO ├──► vref
  │ V_SG vs  ├─►│ join,    │  │ on vg,   │  │ ─► x     │  │ M5 ×1 M8 ×4 │    5 pF and
  │ lvt      │  │ 1 µs     │  │ sense on │  │ ─► vg    │  │ R1 R2 R3    │    one gate
  │ stack    │◄─┤ hold,    │  │ a copy   │  │ keep-    │  │ (drawn)     │
  │          │  │ Schmitt, │  │ of I_A   │  │ alive    │  │ R2: 150 +   │
  │          │  │ switches │  │          │  │ (drawn)  │  │ 2,4,8,16    │◄── trim[3:0]
  └────┬─────┘  └────┬─────┘  └────┬─────┘  └────┬─────┘  └──────┬──────┘
       └─────────────┴─────────────┴──┬──────────┴───────────────┘
                                     vss
```

The start-up pulls vg down through a current-limited injector until a quarter-unit copy of the core
current, driven into its own res_high_po string, lifts node c past an nfet_01v8_lvt threshold. V(c) is
the core current times a resistor of the core's own kind, so the release follows the core current at
every corner, at 40 to 70 % of its settled value. The second stage has a small keep-alive sink biased
from the start-up cell, so vg keeps a pull-down while the core current is missing. Power-down sets every
node that could hold charge for as long as it lasts: vg, x, Cc's far plate z, the amplifier's mirror
gate m and tail, and the feet of the start-up's two stacks go to vdd, and vref, na, nb, s, c and the
keep-alive gate k go to vss. So a power-down of any length, from a 1 ns pulse on, ends in the same
wake-up (doc/brownout.md, "Power-downs of every length").

The supply supervisor (uvlo) asserts uv while vdd is below its threshold, 1.00 V at tt. Its sense
device is one pfet_01v8 with the whole supply as V_SG, against a copy of a long pfet_01v8_lvt stack's
current, so the threshold moves only about 0.33 V over process and −40 to 125 °C, and it has 70 to
94 mV of hysteresis. The bias diode and its two copies are 12 µm² each, so that mismatch keeps the
release under 1.3 V at 3σ at every corner. The power-down cell restores pd to the rails, joins it
with uv, and holds the power-down for 1.0 to 1.9 µs after pd falls at tt, slow and fast, and 0.9 µs
at the low-R crossings (extracted, the pd length record on 69a3078 in doc/brownout.md), before its
Schmitt buffer releases the switches. So a supply dip that the supervisor sees, and a pd pulse of any
width, end in a whole power-down cycle and an ordinary wake-up. We chose a supervisor over a
start-up that cannot leave vg low, because the top of the dip band that overshoots stays between
0.75 and 0.95 V at every corner and crossing (doc/brownout.md), which leaves room for a threshold of
about 0.8 to 1.25 V.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.98 V, 1.8 V nominal |
| vss | ground | |
| pd | input | power-down, active high, CMOS levels of vdd |
| vref | output | about 0.5 V, held at vss in power-down. Needs its 5 pF capacitor and takes one input gate. With less capacitance the start-up's kicks during a wake-up reach vref |
| trim3 to trim0 | input | trim code of R2, binary, trim3 the most significant; CMOS levels of vdd, static. Code 8 (1000) is the untrimmed design, and each step down raises V_REF by about 4 mV and lowers its tilt by about 6.4 ppm/°C at tt |

## Results

doc/datasheet.md gives every figure as min, typ and max with its source and run, the noise, the
supply-rejection curve to 10 MHz, the 300-sample mismatch split, the supervisor, the model and its
cards, and the trim's code table and rule. The table below follows it. The core and the amplifier
are drawn, and every row simulates their extractions, with the start-up, power-down and supervisor
cells still schematics with estimated wire loads ("extracted" below). The figures come from
`signoff run` on each configuration in signoff/ (`make test`, in CI on a clean clone of commit
0257e30, where each ended SIGNOFF PASS), which CI repeats on every landing. Corners are tt (1.8 V,
27 °C), slow (ss, high R and C, 1.4 V, −40 °C) and fast (ff, low R and C, 1.98 V, 125 °C). signoff prints the
rows of the models configuration as met "on the schematic", because three of the five cells are
still schematics.

| Figure | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| V_REF (mV) | 490 to 510 at tt, 460 to 540 | 499.4 | 508.4 | 499.8 | extracted | met |
| Temperature coefficient at 1.8 V, box method (ppm/°C) | ≤ 200 (stretch ≤ 60 at tt) | 35.7 | 44.4 | 49.3 | extracted | met, stretch met |
| Line regulation, 1.4 to 1.98 V, worst of −40 and 125 °C (mV) | ≤ 3 | 0.35 | 0.26 | 0.68 | extracted | met |
| Supply rejection, worst from 1 Hz to 10 kHz (dB) | ≥ 36 | 52.9 | 55.1 | 50.9 | extracted | met |
| Phase margin, Tian's method at the amplifier output (°) | ≥ 55 | 79.6 | 94.8 | 68.5 | extracted | met |
| Wake-up from pd release (µs) | ≤ 20 (stretch ≤ 5) | 5.7 | 9.1 | 6.8 | extracted | met, stretch missed |
| Wake-up from the start of a 10 µs supply ramp (µs) | ≤ 20 | 13.2 | 15.9 | 12.7 | extracted | met |
| Wake-up from the end of that ramp (µs) | stretch ≤ 5 | 3.2 | 5.9 | 2.7 | extracted | stretch missed at slow |
| Peak above settled V_REF after pd release (mV) | ≤ 25 (project row) | 1.2 | 0.00006 | 0.0001 | extracted | met |
| Peak above settled V_REF, 10 µs supply ramp (mV) | ≤ 25 (project row) | 3.0 | 0.38 | 5.3 | extracted | met |
| Peak above settled V_REF, 1 ms supply ramp (mV) | ≤ 25 (project row) | 0.06 | 0.04 | 12.1 | extracted | met |
| Peak above settled V_REF after a supply dip to 0, 0.3, 0.6, 0.9 or 1.2 V for 0.2 or 20 µs (mV) | ≤ 25 (project row) | 9.3 | 2.4 | 13.5 | extracted | met |
| Recovery from that dip to within 2 mV (µs) | ≤ 20 (project row) | 5.7 | 9.3 | 6.4 | extracted | met |
| Peak above settled V_REF after a pd pulse of 1 ns to 10 µs (mV) | ≤ 25 (project row) | 1.09 | 1.07 | 0.96 | extracted | met |
| Supervisor release, vdd rising (V) | ≤ 1.3 (project row) | 1.084 | 1.137 | 0.959 | extracted | met |
| Supervisor hysteresis (mV) | ≥ 50 (project row) | 79.7 | 70.1 | 93.9 | extracted | met |
| Supervisor response at 1.2 V/µs (µs) | ≤ 0.2 (project row) | 0 | 0.109 | 0 | extracted | met |
| Hold after the supply's return (µs) | ≥ 1 (project row) | 1.48 | 1.96 | 1.35 | extracted | met |
| Supply current (µA) | ≤ 16 at tt | 14.1 |  |  | extracted | met |
| Power-down current (µA) | ≤ 0.2 at fast |  |  | 0.019 | extracted | met |
| V_REF after a 1 ms supply ramp (mV) | 460 to 540 | 499.4 | 508.4 | 499.8 | extracted | met |
| σ(V_REF), 30 mismatch samples at tt (mV) | ≤ 8 | 5.58 |  |  | extracted | met |
| Model against transistors, V_REF from −40 to 125 °C (mV) | ≤ 1 | 0.468 | 0.492 | 0.495 | model and extracted | met |
| Model less transistors, line change (mV) | ≤ 0.5 (project row) | 0.036 | 0.017 | 0.104 | model and extracted | met |
| Model less transistors, supply rejection at 10 kHz (dB) | ≤ 3 (project row) | 0.066 | 0.044 | 0.036 | model and extracted | met |
| Model less transistors, wake time (%) | ≤ 20 (project row) | 0.008 | 0.007 | 0.015 | model and extracted | met |
| Model against transistors at trim codes 0 and 15, −40 to 125 °C (mV) | ≤ 1 (project row) | 0.614 | 0.653 | 0.633 | model and extracted | met |
| Trim: tilt and V_REF each move one way over the 16 codes (trim_monotonic) | 1 (project row) | 1 | 1 | 1 | extracted | met |
| Trim: temperature coefficient at the best code (ppm/°C) | ≤ 42 (project row) | 31.5 | 31.4 | 36.5 | extracted | met |
| Trim: temperature coefficient at the code the two-temperature rule picks (ppm/°C) | ≤ 45 (project row) | 31.5 | 31.4 | 37.0 | extracted | met |
| Trim: the same in each of 30 mismatch samples at tt, worst (ppm/°C) | ≤ 45 (project row) | 35.6 |  |  | extracted | met |
| Temperature coefficient of the drawn core alone, tc_core (ppm/°C) | ≤ 200 | 35.6 | 46.6 | 49.7 | extracted core, `signoff run signoff/liaison_ref_core.toml` | met |
| Phase margin with the drawn amplifier alone, phase_margin_amp (°) | ≥ 55 | 81.8 | 99.7 | 69.9 | extracted amplifier, `signoff run signoff/liaison_ref_amp.toml` | met |
| Peak above settled V_REF after a pd pulse of 1 ns to 100 µs at sf, low R and C, 1.98 V, −40 °C, pd_pulse_crossing (mV) | ≤ 25 (project row) | 1.37 worst | | | extracted, `signoff run signoff/liaison_ref_crossing.toml` | met |
| Supervisor release over 30 mismatch samples at ff, high R and C, 1.4 V, −40 °C: greatest sample / mean + 3σ (V) | ≤ 1.3 (project rows) | 1.254 / 1.265 | | | extracted, `signoff run signoff/liaison_ref_crossing.toml` | met |

The overshoot, dip, pulse and supervisor rows are the project's own: the peak of V_REF above the
value that a settled run at the same corner ends on, and the supervisor's budgets from the plan. So
are the four model rows on differences and the trim rows, whose reasons are in
signoff/liaison_ref.toml. The model bench fits the core's own nodes at code 8, never V_REF, so its
1 mV row tests the core's equation, and its trim row tests the model at codes 0 and 15, which the
fit does not use. Every row of the specification is judged at trim code 8, the untrimmed design.
Six planted faults are caught: the keep-alive left on in power-down (pd_current), one R3 segment
too many (model), the hold capacitor drawn a tenth of its width (uvlo_hold), one R1 segment left out
of the drawn core (LVS), the trim groups of bits 1 and 2 typed in each other's place
(trim_monotonic) and the amplifier's tail switch left out of the power-down cell
(pd_pulse_crossing). The same slip on nb's switch is not caught, because nb decays inside the hold
once the other nodes are set (doc/failures/power-down-state.rst).

The trim (trim[3:0], doc/datasheet.md, "Trim") takes the temperature coefficient at tt from 35.7 to
31.5 ppm/°C, and over 30 mismatch samples at tt, which spread it from 25.5 to 55.9 ppm/°C
untrimmed (run D6 on 131925c), to at most 35.6 ppm/°C in the sign-off run on 0257e30, with each
sample trimmed by a rule from two readings at code 8, at −40 and 125 °C. The new devices of this
step changed which mismatch draws each device gets, so the samples differ from D6's. The range
covers code 8's tilt and 3σ of mismatch on both sides at tt only, and a trimmed part spreads more in
V_REF (σ 8.1 mV against 5.6 mV at code 8 in D6's samples).

Against the last landed run (commit 06ffc6e) the wake-up at slow moved from 9.7 to 9.1 µs and the
10 µs ramp wake at slow from 16.5 to 15.9 µs, the supply rejection fell by 0.5 to 0.6 dB at every
corner (the new port m and its wire load, design review DR36), and tc_core at slow rose from 44.3 to
46.6 ppm/°C. That last one is the DC temperature sweep of the core's own configuration landing on
two points 0.5 and 0.6 mV off its curve, at −33 and 109 °C, after the supervisor's b switch was
added; the same sweep in the macro's configuration reads 44.4 ppm/°C (doc/failures/operating-point-fallback.rst).
The pd pulse rows now run at trtol 1, so their figures are not comparable with the earlier 8.7 mV.
The hold adds 1.0 to 1.9 µs to every wake-up, so the 5 µs stretch is now missed at tt as well.

![V_REF against temperature](doc/vref_temperature.png) ![Supply rejection](doc/psrr_frequency.png)
![Wake-up](doc/wake.png) ![V_REF at three trim codes](doc/vref_trim.png)

The curves are made by `make plots` from `signoff sim` runs of the models configuration, so they are
extracted, and the model is drawn beside the transistors. After pd's release V_REF stays at zero
through the hold, 1.0 to 1.9 µs, and the steps that follow are the start-up firing again before it
lets go (doc/design_review.rst, DR14).

### The drawn cells

![Core layout](doc/liaison_ref_core_layout.png) ![Amplifier layout](doc/liaison_ref_amp_layout.png)

The core is 135.0 × 168.4 µm, 22,738 µm² as signoff measures it (every layer's bounding box). M5 and
the four M8 units sit in one common-centroid row with dummies inside a p-tap ring. The six mirror
units, each drawn as two halves, form a second common-centroid group in an n-well with an n-tap ring.
R1, R2 and R3 are 234 equal segments of 1.41 × 20 µm (32, 180 and 22), interleaved along a
serpentine order in one array of four rows with a dummy at each row end, and CA sits beside the
mirror. R2's 30 trim segments are its first from vss, in the array's top row among R1's and R3's.
The four trim switches are one diffusion of 16 fingers of 5/0.15 µm inside a p-tap ring beside the
M5 and M8 row, with the bit inverters beside them, and trim3 to trim0 are labelled on met3 at the
right edge.

The amplifier is 158.9 × 89.8 µm, 14,262 µm². Its native pair is split into w = 4 fingers crossed
over two rows about one centroid, in hvi 3 µm from the n-well, the mirror load is drawn as ABBA
halves, the output units have a row of their own, and the sinks and tails alternate in one row.
RZ's 14 segments form one array with a dummy at each end beside the 70 × 70 µm Cc. The mirror gate m
and the tail are labelled on met3 too, because the power-down cell sets them. Both cells pass
DRC (KLayout and Magic), LVS and extraction. The pictures are made by `make layout-png`.

### Crossings, spread and mismatch

`make crossings` runs op, wake, ramp, loop and psrr at 21 crossings of process, passives,
temperature and supply (the sf and fs crossings at 1.4 and 1.98 V, and five more at 1.4 V), the 1 ms
pd edge, the 0.2 µs pd pulse and a 0.05 µs runt at tt, slow and fast, the supervisor's bench at all
24, and the supervisor with 30 mismatch samples at each of the eight cold corners at 1.4 V, with the
core and amplifier extracted. doc/crossings.md records every figure, misses included; the run on
69a3078 printed every figure and none is outside its limit. V_REF stays between 470.1 mV (sf, high
R and C, 125 °C, 1.4 V) and 533.3 mV (fs, low R and C, 125 °C, 1.98 V), so 10.1 mV are left below
the window and 6.7 mV above it, against the 10 mV we aimed for. The 63 mV spread is wider than
80 − 2 × 10 mV, so no centring gives 10 mV on both sides. The slowest crossing wakes from a 10 µs
ramp in 18.3 µs (ss, high R and C, 125 °C), the lowest phase margin is 66.8°, and the largest
overshoot is 15.7 mV, after the 10 µs ramp at ff with low R and C, 125 °C. The supervisor releases
at 0.90 to 1.23 V and asserts at 0.82 to 1.14 V over all 24, and over 30 samples the mean plus 3σ
of the release is 1.265 V at most (ff, −40 °C).

`make pd-length` runs pd pulses of 1 ns to 100 µs on the settled reference at tt, slow, fast and
all 21 crossings, and reads every state node just before the switches let go after 10 ns and after
3 ms of power-down (266 runs, doc/brownout.md). Before the power-down switches of nb, k, m, tail and
the stacks' feet were added, the overshoot moved with the length (9.5 to 36.7 mV at sf with low R
and C, 1.98 V, −40 °C, where 100 µs was the one miss of 264 pulses). After them it reads at most
15.1 mV at tt, slow, fast and the 21 crossings of the crossings record (ff with low R and C,
125 °C), within 1.1 mV over the lengths from 10 ns on at every corner but one (ff with low R and C,
−40 °C: 4.2 to 6.7 mV, not traced), and 1.29 to 1.37 mV at sf with low R and C, 1.98 V, −40 °C. A
1 ns pulse with 1 ns edges asserted the buffer in every run of the sweep. ss with low R and C at
1.98 V and −40 °C, which the crossings record does not hold, overshoots by more than 25 mV after any
pd pulse or release (doc/datasheet.md, "Known limits", and signoff/pending).

`make brownout` sweeps supply dips from 0 to 1.3 V in 50 mV steps, held 0.2 to 100 µs, at tt, slow
and fast, the 20 µs dips at the eight sf and fs crossings, the same dips with pd held high, and pd
pulses of 10 ns to 1 µs (723 runs, doc/brownout.md). Before the fix a 20 µs dip to 0.6 V left V_REF
490 mV above its settled value at tt, and 275 cases missed. After it every case is inside its limits:
at most 16.4 mV of overshoot and 12.6 µs of recovery (a 20 µs dip to 0.25 V at sf with high R and C,
125 °C), 5.7 mV on vref with pd held high, and 4.7 mV after a pd pulse.

`make spread` splits V_REF into its V_GS5 and ΔV_GS terms at seven cases (doc/spread.md). The
resistor corner moves V_REF by +11.2 and −8.5 mV, and the NMOS threshold by ±14.5 (ss, ff) and
±19.3 mV (sf, fs).

`make mismatch` runs 300 mismatch samples at tt and splits σ² by matched group (doc/mismatch.md):
σ is 6.70 mV (mean 499.31 mV, range 477.69 to 515.95 mV) against 8 mV. The amplifier's mirror load
gives 40 % of σ², the core's PMOS mirror 28 %, M5 and M8 17 %, the native pair 14 % and the resistor
array under 1 %. That record was run on commit 3dfbefc, before the supervisor and the trim, and was
not run again. The supervisor and the hold carry no current in V_REF's path, and the 30 samples of
the sign-off run give 5.58 mV with the trim at code 8.

signoff/pending lists every missed figure and every part that is not built yet. Design failures met
on the way are in doc/failures, and the design review findings with the run that covers each are in
doc/design_review.rst.

## Running it

The sign-off needs `signoff`, the project's sign-off tool, with ngspice, OpenVAF, Magic, Netgen,
KLayout and the sky130A kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.
The tests and the layout need python3 with numpy, pytest and gdstk 1.0.3, and the plots matplotlib.

    make test        # unit tests, then the sign-off, then signoff/pending
    make signoff     # draws both cells, compiles the model, then signoff run on each configuration
    make gds         # build/gds/ from layout/liaison_ref_core.py and layout/liaison_ref_amp.py
    make model       # build/model/liaison_ref.osdi from model/liaison_ref.va
    make cards       # model/liaison_ref_{tt,slow,fast}.spice from the model bench (not in CI)
    make crossings   # the recorded crossings run, doc/crossings.md (not in CI)
    make spread      # the recorded spread run, doc/spread.md (not in CI)
    make mismatch    # 300 mismatch samples and their split, doc/mismatch.md (not in CI)
    make brownout    # the recorded supply-dip sweep, doc/brownout.md (not in CI; SECTION and TITLE name its section)
    make pd-length   # the recorded pd length sweep and node table, doc/brownout.md (not in CI; LENGTH_SECTION and LENGTH_TITLE)
    make plots       # the curves and layout pictures in doc/ (not in CI)

On commit 0257e30 a clean clone's `.ci/run`, with an empty HOME, took 31.7 min of wall time and
150 min of CPU on 8 cores (`time`'s user figure), with another recorded run sharing the machine for
its first 15 minutes: 16 min for the rows of the sign-off configuration, 11 min for its planted
faults, and about 2 min each for the drawn core and the crossing configuration and under a minute for
the drawn amplifier. The CPU figure
before this step was 115 min; the wider pd pulse row, the crossing configuration with its 30
supervisor samples and its fault account for most of the rise. That is past the 30 minutes that CI
aims at.

While designing, one bench at one corner runs with
`signoff sim signoff/liaison_ref.toml BENCH --corner tt`, after `make model`, because every
simulation of that configuration loads the compiled model.

## Files

| Path | Contents |
|---|---|
| netlist/ | the five leaf cells and the top level `liaison_ref.spice`, which includes them and adds the wire loads; `liaison_ref_core.spice` is written by `make_core.py`, which holds every core size |
| layout/ | `liaison_ref_core.py` and `liaison_ref_amp.py`, the gdstk scripts of the drawn cells |
| model/ | `liaison_ref.va`, the Verilog-A model, and its cards at the three corners |
| bench/ | ngspice decks, one per bench, with the shared conditions in `conditions.inc`; `measure.py` for the transient figures; `model.py`, the model bench; the crossings, spread, supply-dip and mismatch runs |
| char/ | device characterisation (`characterise.py`) and the resistor solve (`solve.py`) for the built core's 10/5 NMOS unit and 1.41 × 20 µm segment at tt, ss and ff, with the solved counts beside the centred ones in `tables/built`, and the first cut's 5/10 unit in `tables/first_cut` (`--unit first-cut`) |
| signoff/ | the four sign-off configurations (the macro, the drawn core, the drawn amplifier and the crossing that once missed), the locked limits and the pending list |
| tests/ | unit tests; tests/cases holds the inputs we write, tests/faults the planted faults |
| doc/ | the datasheet, design review table, design failure notes, the crossings, spread and mismatch records, and the plots with their scripts |
