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
from the start-up cell, so vg keeps a pull-down while the core current is missing. Power-down sets vg,
x and Cc's far plate z to vdd, and clears vref, na, s and c.

The supply supervisor (uvlo) asserts uv while vdd is below its threshold, 1.00 V at tt. Its sense
device is one pfet_01v8 with the whole supply as V_SG, against a copy of a long pfet_01v8_lvt stack's
current, so the threshold moves only about 0.33 V over process and −40 to 125 °C, and it has 76 to
106 mV of hysteresis. The power-down cell restores pd to the rails, joins it with uv, and holds the
join for 1.1 to 2.0 µs after both are low before its Schmitt buffer releases the switches. So a
supply dip that the supervisor sees, and a pd pulse of any width, end in a whole power-down cycle and
an ordinary wake-up. We chose a supervisor over a start-up that cannot leave vg low, because the
top of the dip band that overshoots stays between 0.75 and 0.95 V at every corner and crossing
(doc/brownout.md), which leaves room for a threshold of about 0.8 to 1.25 V.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.98 V, 1.8 V nominal |
| vss | ground | |
| pd | input | power-down, active high, CMOS levels of vdd |
| vref | output | about 0.5 V, for 5 pF and one input gate, held at vss in power-down |
| trim3 to trim0 | input | trim code of R2, binary, trim3 the most significant; CMOS levels of vdd, static. Code 8 (1000) is the untrimmed design, and each step down raises V_REF by about 4 mV and lowers its tilt by about 6.4 ppm/°C at tt |

## Results

doc/datasheet.md gives every figure as min, typ and max with its source and run, the noise, the
supply-rejection curve to 10 MHz, the 300-sample mismatch split, the supervisor, the model and its
cards, and the trim's code table and rule. The table below follows it. The core and the amplifier
are drawn, and every row simulates their extractions, with the start-up, power-down and supervisor
cells still schematics with estimated wire loads ("extracted" below). The figures come from
`signoff run` on each configuration in signoff/ (`make test`, in CI on a clean clone of commit
06ffc6e, where each ended SIGNOFF PASS), which CI repeats on every landing. Corners are tt (1.8 V,
27 °C), slow (ss, high R and C, 1.4 V, −40 °C) and fast (ff, low R and C, 1.98 V, 125 °C). signoff prints the
rows of the models configuration as met "on the schematic", because three of the five cells are
still schematics.

| Figure | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| V_REF (mV) | 490 to 510 at tt, 460 to 540 | 499.4 | 508.4 | 499.8 | extracted | met |
| Temperature coefficient at 1.8 V, box method (ppm/°C) | ≤ 200 (stretch ≤ 60 at tt) | 35.7 | 44.4 | 49.2 | extracted | met, stretch met |
| Line regulation, 1.4 to 1.98 V, worst of −40 and 125 °C (mV) | ≤ 3 | 0.35 | 0.26 | 0.65 | extracted | met |
| Supply rejection, worst from 1 Hz to 10 kHz (dB) | ≥ 36 | 53.4 | 55.7 | 51.4 | extracted | met |
| Phase margin, Tian's method at the amplifier output (°) | ≥ 55 | 79.6 | 94.8 | 68.5 | extracted | met |
| Wake-up from pd release (µs) | ≤ 20 (stretch ≤ 5) | 5.7 | 9.7 | 6.9 | extracted | met, stretch missed |
| Wake-up from the start of a 10 µs supply ramp (µs) | ≤ 20 | 14.0 | 16.5 | 12.8 | extracted | met |
| Wake-up from the end of that ramp (µs) | stretch ≤ 5 | 4.0 | 6.5 | 2.8 | extracted | stretch missed at slow |
| Peak above settled V_REF after pd release (mV) | ≤ 25 (project row) | 1.5 | 3.7 | 0.009 | extracted | met |
| Peak above settled V_REF, 10 µs supply ramp (mV) | ≤ 25 (project row) | 5.7 | 0.18 | 2.8 | extracted | met |
| Peak above settled V_REF, 1 ms supply ramp (mV) | ≤ 25 (project row) | 0.06 | 0.04 | 12.9 | extracted | met |
| Peak above settled V_REF after a supply dip to 0, 0.3, 0.6, 0.9 or 1.2 V for 0.2 or 20 µs (mV) | ≤ 25 (project row) | 8.8 | 4.2 | 12.4 | extracted | met |
| Recovery from that dip to within 2 mV (µs) | ≤ 20 (project row) | 6.7 | 9.6 | 6.0 | extracted | met |
| Peak above settled V_REF after a pd pulse of 20 ns to 1 µs (mV) | ≤ 25 (project row) | 3.3 | 8.7 | 0.10 | extracted | met |
| Supervisor release, vdd rising (V) | ≤ 1.3 (project row) | 1.094 | 1.142 | 0.971 | extracted | met |
| Supervisor hysteresis (mV) | ≥ 50 (project row) | 90.2 | 75.8 | 106.2 | extracted | met |
| Supervisor response at 1.2 V/µs (µs) | ≤ 0.2 (project row) | 0 | 0.098 | 0 | extracted | met |
| Hold after the supply's return (µs) | ≥ 1 (project row) | 1.44 | 1.88 | 1.34 | extracted | met |
| Supply current (µA) | ≤ 16 at tt | 14.1 |  |  | extracted | met |
| Power-down current (µA) | ≤ 0.2 at fast |  |  | 0.018 | extracted | met |
| V_REF after a 1 ms supply ramp (mV) | 460 to 540 | 499.4 | 508.4 | 499.8 | extracted | met |
| σ(V_REF), 30 mismatch samples at tt (mV) | ≤ 8 | 5.58 |  |  | extracted | met |
| Model against transistors, V_REF from −40 to 125 °C (mV) | ≤ 1 | 0.473 | 0.499 | 0.500 | model and extracted | met |
| Model less transistors, line change (mV) | ≤ 0.5 (project row) | 0.036 | 0.017 | 0.104 | model and extracted | met |
| Model less transistors, supply rejection at 10 kHz (dB) | ≤ 3 (project row) | 0.052 | 0.032 | 0.038 | model and extracted | met |
| Model less transistors, wake time (%) | ≤ 20 (project row) | 0.012 | 0.007 | 0.016 | model and extracted | met |
| Model against transistors at trim codes 0 and 15, −40 to 125 °C (mV) | ≤ 1 (project row) | 0.620 | 0.660 | 0.638 | model and extracted | met |
| Trim: tilt and V_REF each move one way over the 16 codes (trim_monotonic) | 1 (project row) | 1 | 1 | 1 | extracted | met |
| Trim: temperature coefficient at the best code (ppm/°C) | ≤ 42 (project row) | 31.4 | 31.4 | 36.3 | extracted | met |
| Trim: temperature coefficient at the code the two-temperature rule picks (ppm/°C) | ≤ 45 (project row) | 31.4 | 31.4 | 37.0 | extracted | met |
| Trim: the same in each of 30 mismatch samples at tt, worst (ppm/°C) | ≤ 45 (project row) | 34.7 |  |  | extracted | met |
| Temperature coefficient of the drawn core alone, tc_core (ppm/°C) | ≤ 200 | 35.6 | 44.3 | 49.6 | extracted core, `signoff run signoff/liaison_ref_core.toml` | met |
| Phase margin with the drawn amplifier alone, phase_margin_amp (°) | ≥ 55 | 81.8 | 99.8 | 69.9 | extracted amplifier, `signoff run signoff/liaison_ref_amp.toml` | met |

The overshoot, dip, pulse and supervisor rows are the project's own: the peak of V_REF above the
value that a settled run at the same corner ends on, and the supervisor's budgets from the plan. So
are the four model rows on differences and the trim rows, whose reasons are in
signoff/liaison_ref.toml. The model bench fits the core's own nodes at code 8, never V_REF, so its
1 mV row tests the core's equation, and its trim row tests the model at codes 0 and 15, which the
fit does not use. Every row of the specification is judged at trim code 8, the untrimmed design.
Five planted faults are caught: the keep-alive left on in power-down (pd_current), one R3 segment
too many (model), the hold capacitor drawn a tenth of its width (uvlo_hold), one R1 segment left out
of the drawn core (LVS) and the trim groups of bits 1 and 2 typed in each other's place
(trim_monotonic).

The trim (trim[3:0], doc/datasheet.md, "Trim") takes the temperature coefficient at tt from 35.7 to
31.4 ppm/°C, and over 30 mismatch samples at tt from 25.5 to 55.9 ppm/°C untrimmed to 25.5 to
34.7 ppm/°C, with each sample trimmed by a rule from two readings at code 8, at −40 and 125 °C. Its
range covers code 8's tilt and 3σ of mismatch on both sides at tt only, and a trimmed part spreads
more in V_REF (σ 8.1 mV against 5.6 mV at code 8 in the same samples).

Against the last run before the trim (commit 92f05ca) the wake-up at slow moved from 8.1 to 9.7 µs
and the pd pulse peak at slow from 4.7 to 8.7 mV. The model bench's tighter-tolerance run of the
same wake-up moved only from 8.84 to 8.81 µs, so most of the first is solver error at ngspice's
default tolerance; the second was not traced. The σ of 30 mismatch samples fell from 6.63 to
5.58 mV, within the sampling spread of a σ from 30 samples (about 13 %).
The hold adds 1.3 to 1.9 µs to every wake-up, so the 5 µs stretch is now missed at tt as well.

![V_REF against temperature](doc/vref_temperature.png) ![Supply rejection](doc/psrr_frequency.png)
![Wake-up](doc/wake.png) ![V_REF at three trim codes](doc/vref_trim.png)

The curves are made by `make plots` from `signoff sim` runs of the models configuration, so they are
extracted, and the model is drawn beside the transistors. After pd's release V_REF stays at zero
through the hold, 1.3 to 1.9 µs, and the steps that follow are the start-up firing again before it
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
RZ's 14 segments form one array with a dummy at each end beside the 70 × 70 µm Cc. Both cells pass
DRC (KLayout and Magic), LVS and extraction. The pictures are made by `make layout-png`.

### Crossings, spread and mismatch

`make crossings` runs op, wake, ramp, loop and psrr at twelve crossings of process, passives and
temperature at 1.4 V, the 1 ms pd edge, the 0.2 µs pd pulse and a 0.05 µs runt at tt, slow and
fast, and the supervisor's bench at all fifteen, with the core and amplifier extracted.
doc/crossings.md records every figure, misses included. Every case printed every figure and none is
outside its limit. V_REF stays between 470.1 mV (sf, high R and C, 125 °C) and 532.2 mV (fs, low R
and C, 125 °C), so 10.1 mV are left below the window and 7.8 mV above it, against the 10 mV we aimed
for. The 62 mV spread is wider than 80 − 2 × 10 mV, so no centring gives 10 mV on both sides. The
slowest crossing wakes from a 10 µs ramp in 19.1 µs (ss, high R and C, 125 °C), the lowest phase
margin is 67.3°, and the largest overshoot is 20.2 mV, after the 10 µs ramp at sf with low R and C,
125 °C. The supervisor releases at 0.91 to 1.25 V and asserts at 0.81 to 1.14 V over all fifteen.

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
    make plots       # the curves and layout pictures in doc/ (not in CI)

On commit 06ffc6e CI's `make test` took 58 min on 8 cores: 33 min for the rows of the sign-off
configuration, 21 min for its planted faults and under 3 min for the two drawn cells. That is past
the 30 minutes that CI aims at.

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
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests; tests/cases holds the inputs we write, tests/faults the planted faults |
| doc/ | the datasheet, design review table, design failure notes, the crossings, spread and mismatch records, and the plots with their scripts |
