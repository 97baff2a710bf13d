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
       ┌─────────────┬─────┴───────┬───────────────┐
  ┌────┴─────┐  ┌────┴─────┐  ┌────┴─────┐  ┌──────┴──────┐
  │ pd       │  │ startup  │  │ amp      │  │ core        │
  │ Schmitt, │  │ injector │  │ na, nb   │  │ MPA MPB MPO ├──► vref
  │ switches │  │ on vg,   │  │ ─► x     │  │ M5 ×1 M8 ×4 │    5 pF and
  │ clamps   │  │ sense on │  │ ─► vg    │  │ R1 R2 R3    │    one gate
  │          │  │ a copy   │  │ keep-    │  │ (drawn)     │
  │          │  │ of I_A   │  │ alive    │  │             │
  └────┬─────┘  └────┬─────┘  └────┬─────┘  └──────┬──────┘
       └─────────────┴─────┬───────┴───────────────┘
                          vss
```

The start-up pulls vg down through a current-limited injector until a quarter-unit copy of the core
current, driven into its own res_high_po string, lifts node c past an nfet_01v8_lvt threshold. V(c) is
the core current times a resistor of the core's own kind, so the release follows the core current at
every corner, at 40 to 70 % of its settled value. The second stage has a small keep-alive sink biased
from the start-up cell, so vg keeps a pull-down while the core current is missing. Power-down sets vg,
x and Cc's far plate z to vdd, and clears vref, na, s and c.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.98 V, 1.8 V nominal |
| vss | ground | |
| pd | input | power-down, active high, CMOS levels of vdd |
| vref | output | about 0.5 V, for 5 pF and one input gate, held at vss in power-down |

## Results

The core is drawn (layout/liaison_ref_core.py) and every row below simulates its extraction; the
amplifier, start-up and power-down cells are still schematics with estimated wire loads. The figures
come from `signoff run signoff/liaison_ref.toml` and `signoff run signoff/liaison_ref_core.toml` on
commit c27cf09. Corners are tt (1.8 V, 27 °C), slow (ss, high R and C, 1.4 V, −40 °C) and fast
(ff, low R and C, 1.98 V, 125 °C). signoff prints the rows of the first run as met "on the
schematic" because three of the four leaves are still schematics, and notes that those three alone
are simulated without a layout.

| Figure | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| V_REF (mV) | 490 to 510 at tt, 460 to 540 | 499.4 | 508.4 | 499.8 | core extracted, other cells schematic | met |
| Temperature coefficient at 1.8 V, box method (ppm/°C) | ≤ 200 (stretch ≤ 60 at tt) | 35.5 | 44.2 | 49.5 | core extracted, other cells schematic | met, stretch met |
| Line regulation, 1.4 to 1.98 V, worst of −40 and 125 °C (mV) | ≤ 3 | 0.32 | 0.23 | 0.61 | core extracted, other cells schematic | met |
| Supply rejection, worst from 1 Hz to 10 kHz (dB) | ≥ 36 | 52.7 | 54.9 | 50.8 | core extracted, other cells schematic | met |
| Phase margin, Tian's method at the amplifier output (°) | ≥ 55 | 80.7 | 97.1 | 69.1 | core extracted, other cells schematic | met |
| Wake-up from pd release (µs) | ≤ 20 (stretch ≤ 5) | 4.3 | 6.5 | 5.2 | core extracted, other cells schematic | met, stretch missed at slow and fast |
| Wake-up from the start of a 10 µs supply ramp (µs) | ≤ 20 | 13.9 | 16.2 | 12.9 | core extracted, other cells schematic | met |
| Wake-up from the end of that ramp (µs) | stretch ≤ 5 | 3.9 | 6.2 | 2.9 | core extracted, other cells schematic | stretch missed at slow |
| Peak above settled V_REF after pd release (mV) | ≤ 25 (project row) | 1.2 | 0.14 | 0.09 | core extracted, other cells schematic | met |
| Peak above settled V_REF, 10 µs supply ramp (mV) | ≤ 25 (project row) | 9.7 | 0.01 | 4.7 | core extracted, other cells schematic | met |
| Peak above settled V_REF, 1 ms supply ramp (mV) | ≤ 25 (project row) | 0.07 | 0.04 | 0.09 | core extracted, other cells schematic | met |
| Supply current (µA) | ≤ 16 at tt | 13.7 |  |  | core extracted, other cells schematic | met |
| Power-down current (µA) | ≤ 0.2 at fast |  |  | 0.011 | core extracted, other cells schematic | met |
| V_REF after a 1 ms supply ramp (mV) | 460 to 540 | 499.4 | 508.4 | 499.8 | core extracted, other cells schematic | met |
| σ(V_REF), 30 mismatch samples at tt (mV) | ≤ 8 | 5.79 |  |  | core extracted, other cells schematic | met |
| Model against transistors (mV) | ≤ 1 |  |  |  | none yet | not built, in signoff/pending |
| Temperature coefficient of the drawn core alone, tc_core (ppm/°C) | ≤ 200 | 35.5 | 44.2 | 49.5 | core extracted, `signoff run signoff/liaison_ref_core.toml` | met |

The overshoot rows are the project's own: the peak of V_REF above the value that a settled run at the
same corner ends on. The model row waits for the Verilog-A model.

![V_REF against temperature](doc/vref_temperature.png) ![Wake-up at tt](doc/wake.png)

Both plots are from the schematic, core included, made by `python3 doc/plot_curves.py` (matplotlib,
which CI does not install). The kinks in the first 2 µs of the wake-up are the start-up firing again
before it lets go (doc/design_review.rst, DR14).

### The drawn core

![Core layout](doc/liaison_ref_core_layout.png)

The core is 131.0 × 168.4 µm, 22,064 µm² as signoff measures it (every layer's bounding box). M5 and
the four M8 units sit in one common-centroid row with dummies inside a p-tap ring. The six mirror
units, each drawn as two halves, form a second common-centroid group in an n-well with an n-tap ring.
R1, R2 and R3 are 220 equal segments of 1.41 × 20 µm, interleaved along a serpentine order in one
array of four rows with a dummy at each row end (about 12,700 µm²), and CA sits beside the mirror.
DRC (KLayout and Magic), LVS and extraction pass. The picture is made by `make layout-png`.

### Crossings and spread

`make crossings` runs op, wake, ramp, loop and psrr at ten crossings of process, passives and
temperature at 1.4 V, and the 1 ms pd edge, the 0.2 µs pd pulse and a 0.05 µs runt at tt, slow and
fast. doc/crossings.md records every figure, misses included. Every case printed every figure and none is outside its
limit. V_REF stays between 470.1 mV (sf, high R and C, 125 °C) and 532.3 mV (fs, low R and C, 125 °C),
so 10.1 mV are left below the window and 7.7 mV above it, against the 10 mV we aimed for. The 62 mV
spread of V_REF over the crossings is wider than 80 − 2 × 10 mV, so no centring gives 10 mV on both
sides. The slowest crossing wakes from a 10 µs ramp in 17.5 µs, the largest overshoot is 15.8 mV (ff,
low R and C, 1.4 V, 125 °C, ramp) and 21.6 mV after a 0.05 µs runt at tt, and the lowest phase margin
is 67.3°.

`make spread` splits V_REF into its V_GS5 and ΔV_GS terms at seven cases (doc/spread.md). The
resistor corner now moves V_REF by +11.2 and −8.5 mV (+16.9 and −12.4 mV in the first circuit), and
the NMOS threshold by ±14.5 (ss, ff) and ±19.3 mV (sf, fs).

signoff/pending lists every missed figure and every part that is not built yet, and the sign-off run
ends SIGNOFF OPEN until that list is empty. Design failures met on the way are in doc/failures, and
the design review findings with the run that covers each are in doc/design_review.rst.

## Running it

The sign-off needs `signoff`, the project's sign-off tool, with ngspice, Magic, Netgen, KLayout and the
sky130A kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. The tests and the
layout need python3 with numpy, pytest and gdstk 1.0.3.

    make test        # unit tests, then the sign-off, then signoff/pending
    make signoff     # draws the core, then signoff run on each configuration in signoff/
    make gds         # build/gds/liaison_ref_core.gds from layout/liaison_ref_core.py
    make crossings   # the recorded crossings run, doc/crossings.md (not in CI)
    make spread      # the recorded spread run, doc/spread.md (not in CI)

While designing, one bench at one corner runs with
`signoff sim signoff/liaison_ref.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| netlist/ | the four leaf cells and the top level `liaison_ref.spice`, which includes them and adds the wire loads; `liaison_ref_core.spice` is written by `make_core.py`, which holds every core size |
| layout/ | `liaison_ref_core.py`, the gdstk script of the drawn core |
| bench/ | ngspice decks, one per bench, `measure.py` for the transient figures, and the crossings and spread runs (`crossings.toml`, `spread.toml`, `crossings.py`, `spread.py`, `batch.py`) |
| char/ | device characterisation (`characterise.py`), the resistor solve (`solve.py`) and their generated tables, made for the first cut's 5/10 NMOS unit; the 10/5 unit was centred in simulation |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests; tests/cases holds the inputs we write, tests/faults the planted faults |
| doc/ | design review table, design failure notes, the crossings and spread records, and the plots with their scripts |
