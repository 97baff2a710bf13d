# liaison-ref datasheet

liaison-ref is a SKY130 hard macro that gives an untrimmed reference voltage of about 0.5 V to the
laser-bias DAC and the loss-of-signal detector of an optical-link transceiver. It is all CMOS: two
diode-connected nfet_01v8_lvt devices with a 1:4 width ratio make a CTAT and a PTAT voltage, three
res_high_po strings turn them into currents, and a PMOS mirror copies their sum into R3.

    V_REF = (N·R3/R2)·(V_GS5 + (R2/R1)·ΔV_GS),   N = 4, R1 : R2 : R3 = 32 : 166 : 22 unit segments

R2's length is set by the static pins trim[3:0], from 150 to 180 segments in steps of two, so that a
tester can take out the tilt of V_REF(T) that process and mismatch leave. Code 8 (1000) gives the 166
segments above, the untrimmed design, and every figure outside the trim section is taken there.

A two-stage Miller amplifier holds the two core nodes equal, a start-up cell kicks the loop out of
its zero-current state and lets go on a copy of the core current, and a power-down cell stops every
branch and holds the output at vss. A supply supervisor puts the macro in power-down while vdd is
below about 1.0 V, and a hold keeps every power-down, from pd or from the supervisor, for about
1 µs (0.9 µs at the least, extracted, D9) after both are released, so that a supply dip or a pd
runt always ends in an ordinary wake-up.
In power-down every node that could keep charge is set by a switch, so a power-down of any length,
from a 1 ns pulse to hours, ends in the same wake-up. There is no clock and no logic. The macro wakes within 20 µs of pd's release or of the supply's
return.

## Pins

| Pin | Direction | V_min | V_max | Description |
|---|---|---|---|---|
| vdd | supply | 1.4 V | 1.98 V | 1.8 V nominal |
| vss | ground | 0 V | 0 V | ground and substrate |
| pd | input | 0 V | vdd | power-down, active high, from CMOS logic on vdd. Restored to the rails by two inverters (threshold below), then held for about 1 µs (0.9 µs at the least) and buffered by a Schmitt trigger, so slow edges and runts are allowed |
| vref | output | 460 mV | 540 mV | reference while enabled, at every corner, at code 8. Held at vss in power-down. Needs its 5 pF capacitor and takes one input gate. With less capacitance the start-up's kicks during a wake-up reach vref |
| trim3 to trim0 | input | 0 V | vdd | trim code of R2, binary, trim3 the most significant. Static CMOS levels of vdd, each into one inverter of 1/0.5 µm devices. A high bit keeps its group of 2, 4, 8 or 16 segments in R2. Code 8 (1000) is the untrimmed design |

vref is a high-impedance output (R3 is about 108 kΩ), so it must drive gates and capacitance only.
A resistive load draws current from R3 and moves V_REF.

## Conditions

Unless a row says otherwise, a figure is taken with the default load and drive:

| Condition | Value |
|---|---|
| load on vref | 5 pF cap_mim_m3_1 (49.85 × 49.85 µm) and the gate of an nfet_01v8 of 10/1 µm |
| pd drive | through 2 kΩ with 1 ns edges |
| typical corner, tt | tt devices, nominal R and C, 1.8 V, 27 °C |
| slow corner | ss devices, high R and C, 1.4 V, −40 °C |
| fast corner | ff devices, low R and C, 1.98 V, 125 °C |

Min and max in the tables are taken over tt, slow and fast, and typ is the tt figure. Rows that
name another supply or temperature sweep it at each of the three corners.

## Sources and runs

Every figure is one of two kinds:

- **Extracted**: the core and the amplifier are simulated from their extracted layouts (C only),
  and the start-up, power-down and supervisor cells, which are not drawn yet, as schematics with junction
  areas and estimated wire loads. This is how the sign-off configuration simulates the macro.
  signoff labels these rows "met on the schematic", because three of the five cells are schematics.
  "Extracted core" and "extracted amplifier" mark the runs of a drawn cell's own configuration,
  where the other cells are schematics.
- **Model**: the Verilog-A model of model/liaison_ref.va with the card fitted at the same corner.

The runs, each on the commit named:

| Run | Command | Commit |
|---|---|---|
| S1 | `signoff run signoff/liaison_ref.toml` (every row of the specification and the project's rows), in CI on a clean clone | 0257e30 |
| S2 | `signoff run signoff/liaison_ref_amp.toml` (the drawn amplifier alone), in the same CI run | 0257e30 |
| S3 | `signoff run signoff/liaison_ref_core.toml` (the drawn core alone, with the trim), in the same CI run | 0257e30 |
| S4 | `signoff run signoff/liaison_ref_crossing.toml` (sf with low R and C at 1.98 V and −40 °C, ff with high R and C at 1.4 V and −40 °C), in the same CI run | 0257e30 |
| D1 | `signoff sim signoff/liaison_ref.toml BENCH --corner C` for noise, psrr_curve, pd_threshold and supply | ed15dc6 |
| D2 | `make mismatch`, 300 samples of the op bench at tt (doc/mismatch.md), before the supervisor | 3dfbefc |
| D3 | `make crossings` (doc/crossings.md) | 69a3078 |
| D4 | `make brownout`, before the fix on 49384c7 and after it on ed15dc6 (doc/brownout.md) | |
| D5 | `signoff sim signoff/liaison_ref.toml trim --corner C --samples 0` at tt, slow and fast | 131925c |
| D6 | `signoff sim signoff/liaison_ref.toml trim --corner C --samples 30` at tt and at slow | 131925c |
| D7 | `make cards`: the model bench at tt, slow and fast, and the cards in model/ | 2aecbb6 |
| D8 | `make pd-length`, before the power-down switches of nb, k, m, tail and the stacks' feet (doc/brownout.md) | becc5ac |
| D9 | `make pd-length`, after them (doc/brownout.md) | 69a3078 |

CI repeats S1 to S4 on every landing; each ended SIGNOFF PASS on 0257e30. The commits after it change
this datasheet, the README, doc/crossings.md, a failure note and the text of signoff/pending. D1, D2,
D4 and D5 to D7 predate the power-down switches and the supervisor's new sizes of this step, and were
not run again; S1 runs the trim and model rows again and reads within 0.2 ppm/°C and 0.01 mV of D5
and D7 at each corner, and the trim's 30 samples now draw differently (35.6 ppm/°C worst after the
rule, 34.7 in D6).

## Reference voltage

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| V_REF | each corner at its own supply and temperature | 499.4 | 499.4 | 508.4 | mV | 490 to 510 at tt, 460 to 540 | extracted | S1 |
| V_REF over the crossings | sf and fs with low or high R and C at 1.4 and 1.98 V, ss and ff at 1.4 V, −40 and 125 °C | 470.1 | | 533.3 | mV | 460 to 540 | extracted | D3 |
| Temperature coefficient | −40 to 125 °C at 1.8 V, box method | 35.7 | 35.7 | 49.3 | ppm/°C | ≤ 200 (stretch ≤ 60 at tt) | extracted | S1 |
| Temperature coefficient, core alone | as above, amplifier as schematic, code 8 (46.6 at slow, two off-curve sweep points) | 35.6 | 35.6 | 49.7 | ppm/°C | ≤ 200 | extracted core | S3 |
| Line regulation | V_REF change from 1.4 to 1.98 V, worst of −40 and 125 °C | 0.26 | 0.35 | 0.68 | mV | ≤ 3 | extracted | S1 |
| σ(V_REF), mismatch | tt, 30 samples | | 5.58 | | mV | ≤ 8 | extracted | S1 |
| σ(V_REF), mismatch | tt, 300 samples | | 6.70 | | mV | | extracted | D2 |
| V_REF after a 1 ms supply ramp | | 499.4 | 499.4 | 508.4 | mV | 460 to 540 | extracted | S1 |

The slow corner sits 9 mV above tt. Its slow NMOS threshold adds about 15 mV through V_GS5, and its
high resistors take about 8 mV off through the current level (doc/spread.md). V_REF against
temperature is drawn below, with the model.

## Supply rejection and noise

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Supply rejection | lowest from 1 Hz to 10 kHz | 50.9 | 52.9 | 55.1 | dB | ≥ 36 | extracted | S1 |
| Supply rejection | 1 kHz | 61.2 | 71.3 | 71.3 | dB | | extracted | D1 |
| Supply rejection | 100 kHz | 33.1 | 35.0 | 37.9 | dB | | extracted | D1 |
| Supply rejection | 1 MHz | 32.1 | 32.7 | 33.7 | dB | | extracted | D1 |
| Supply rejection | 10 MHz | 41.7 | 42.4 | 42.8 | dB | | extracted | D1 |
| Supply rejection | lowest from 10 kHz to 10 MHz | 23.7 | 28.5 | 30.4 | dB | | extracted | D1 |
| Output noise | 10 Hz to 100 kHz, integrated | 103.0 | 121.9 | 149.1 | µV rms | | extracted, `.noise` estimate | D1 |
| Output noise density | 10 Hz | 2.70 | 3.01 | 3.43 | µV/√Hz | | extracted, `.noise` estimate | D1 |
| Output noise density | 1 kHz | 417 | 476 | 562 | nV/√Hz | | extracted, `.noise` estimate | D1 |
| Output noise density | 100 kHz | 299 | 362 | 452 | nV/√Hz | | extracted, `.noise` estimate | D1 |

The rejection falls from about 1 kHz, where the loop gain starts to fall, to 30 to 36 dB between
100 and 300 kHz. Above the loop's crossover the curve has a notch, and the lowest rejection from
10 kHz to 10 MHz is 28.5 dB at 1.41 MHz at tt, 23.7 dB at 1.58 MHz at slow and 30.4 dB at 224 kHz
at fast. No row of the specification covers frequencies above 10 kHz, so a supply with ripple near
1.5 MHz needs filtering before the macro.

The noise figures are a `.noise` estimate at the operating point, since ngspice's devices make no
noise in a transient. At tt the density falls from 3.0 µV/√Hz at 10 Hz to 476 nV/√Hz at 1 kHz
and then stays between 360 and 480 nV/√Hz, so the band above 1 kHz gives most of the integrated
figure.

## Power-down and wake-up

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Supply current, enabled | | 12.3 | 14.1 | 16.3 | µA | ≤ 16 at tt | extracted | S1 (tt), D1 |
| Supply current, power-down | from the running state | 0.00008 | 0.00012 | 0.019 | µA | ≤ 0.2 at fast | extracted | S1 (fast), D1 |
| Wake-up from pd release | to within 2 mV of the settled V_REF, the hold included | 5.7 | 5.7 | 9.1 | µs | ≤ 20 (stretch ≤ 5) | extracted | S1 |
| Wake-up from a 10 µs supply ramp | from the start of the ramp | 12.7 | 13.2 | 15.9 | µs | ≤ 20 | extracted | S1 |
| Wake-up after a 10 µs supply ramp | from the end of the ramp | 2.7 | 3.2 | 5.9 | µs | stretch ≤ 5 | extracted | S1 |
| Overshoot after pd release | peak above the settled V_REF | 0.00006 | 1.2 | 1.2 | mV | ≤ 25 (project row) | extracted | S1 |
| Overshoot, 10 µs supply ramp | peak above the settled V_REF | 0.38 | 3.0 | 5.3 | mV | ≤ 25 (project row) | extracted | S1 |
| Overshoot, 1 ms supply ramp | peak above the settled V_REF | 0.04 | 0.06 | 12.1 | mV | ≤ 25 (project row) | extracted | S1 |
| pd rising threshold | pd where its restored copy pde switches | 0.57 | 0.74 | 0.87 | V | | extracted | D1 |
| pd falling threshold | | 0.53 | 0.74 | 0.87 | V | | extracted | D1 |

In power-down vg, x and Cc's far plate are tied to vdd and vref, na and the start-up nodes to vss,
so every branch stops and Cc keeps most of its charge. The nodes that would otherwise hold charge
for as long as the power-down lasts are set too: nb and the keep-alive gate k go to vss, the
amplifier's mirror gate m and its tail go to vdd, and so do the feet of the start-up's two stacks.
The supervisor's bias gate goes to vss while pd is high and its bias brings it back during the
hold. Read 30 ns before the switches let go, every other node stands within 1 mV of the same value
after 10 ns and after 3 ms of power-down (doc/brownout.md, D9), and pd pulses of 1 ns to 100 µs wake
alike at tt, slow, fast and the 21 crossings of the crossings record (next section). pd is restored
to the rails by two inverters, so it has no input hysteresis of its own (42 mV at slow, none at tt
and fast). After pd falls the hold keeps the switches on for 1.0 to 1.9 µs at tt, slow and fast, and
for 0.9 µs at the least at the crossings with low R and C (D9), and a Schmitt trigger then releases
them, so a slow or noisy pd edge only restarts the hold. On release the start-up pulls vg down
until a quarter-unit copy of the core current lifts its sense node, and the loop settles from there.
It fires 3 to 5 times before it lets go for good, which shows as steps in the wake-up curve
below, and the peak above the final value stays under 5 mV at every corner. The hold is part of
every wake-up figure, so the stretch goal of 5 µs is now missed at all three corners. Three attempts
at a start-up that lets go once are recorded in doc/failures/wake-stretch.rst.

The wake times come from the sign-off benches at ngspice's default tolerance. The model bench runs
the same transient at a relative tolerance of 1e-5 and reads 5.78, 8.81 and 6.75 µs at tt, slow and
fast (D7), so these figures carry up to 10 % of solver error. Before the trim (commit 92f05ca) the
sign-off read 8.1 µs at slow and the model bench 8.84 µs, so the trim moved the tight-tolerance
figure by 0.03 µs and the default-tolerance one by 1.6 µs.

## Supply supervisor and brown-out

The supervisor (liaison_ref_uvlo) compares the supply with the V_SG of one pfet_01v8 that carries a
copy of a long pfet_01v8_lvt stack's current. Below its threshold uv is asserted, and uv joins pd
ahead of the hold and the Schmitt buffer, so the macro sits in its power-down state. When both pd and
uv are low again the hold keeps the switches on for about 1 µs more (0.9 µs at the least), and the
macro then wakes as it does from a pd release. A supply dip, a pd runt and a pd pulse of any width
therefore all end in a whole power-down cycle. The supervisor's bias is cut in power-down.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Release | vdd rising at 10 mV/µs | 0.959 | 1.084 | 1.137 | V | ≤ 1.3 (project row) | extracted | S1 |
| Release over the crossings | sf, fs, ss and ff with low or high R and C, −40 and 125 °C | 0.902 | | 1.231 | V | ≤ 1.3 | extracted | D3 |
| Release under mismatch | 30 samples at each cold corner, mean + 3σ | | | 1.265 | V | ≤ 1.3 | extracted | D3 |
| Release under mismatch | 30 samples at ff with high R and C, −40 °C: greatest sample / mean + 3σ | | | 1.254 / 1.265 | V | ≤ 1.3 (project rows) | extracted | S4 |
| Assert | vdd falling at 10 mV/µs | 0.865 | 1.005 | 1.067 | V | | extracted | D3 |
| Assert over the crossings | as above | 0.816 | | 1.145 | V | | extracted | D3 |
| Hysteresis | release less assert | 70.1 | 79.7 | 93.9 | mV | ≥ 50 (project row) | extracted | S1 |
| Response | from vdd falling through assert at 1.2 V/µs to uv asserted | 0 | 0 | 0.11 | µs | ≤ 0.2 (project row) | extracted | S1 |
| Hold | from vdd rising through release at 1.2 V/µs to the switches' release | 1.35 | 1.48 | 1.96 | µs | ≥ 1 (project row) | extracted | S1 |
| Hold over the crossings | as above | 1.10 | | 2.12 | µs | ≥ 1 | extracted | D3 |
| Static current | tt, 1.8 V: supply current with the supervisor and hold less that before them (13.68 µA on commit f064828) | | 0.40 | | µA | ≤ 0.5 | extracted | S1 |

The top of the band of dip levels that overshot before the fix lay between 0.75 and 0.95 V over the
corners and crossings (doc/brownout.md, before the fix), and the supervisor asserts above it at each.
Its threshold is lowest slow or fast and hot (0.816 V at ss with high R and C and 0.817 V at fs,
125 °C) and highest fast and cold (1.231 V release at ff, −40 °C, either resistor corner).

The release is set mostly by the match between the bias diode and its copies in the sense and the
hysteresis branch, about 6 mV of release for each mV between them, so those three devices are 12 µm²
each (doc/failures/supervisor-mismatch.rst). Over 30 mismatch samples at each cold corner the mean
plus 3σ of the release stays at or below 1.265 V, reached at ff, −40 °C (D3).

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Overshoot after a supply dip | vdd to 0, 0.3, 0.6, 0.9 or 1.2 V for 0.2 or 20 µs, 1 µs edges | 2.4 | 9.3 | 13.5 | mV | ≤ 25 (project row) | extracted | S1 |
| Recovery after a supply dip | from the supply's return to within 2 mV | 5.7 | 5.7 | 9.3 | µs | ≤ 20 (project row) | extracted | S1 |
| Overshoot after a supply dip, sweep | 0 to 1.3 V in 50 mV steps, held 0.2 to 100 µs; tt, slow, fast and, at 20 µs, the sf and fs crossings | | | 16.4 | mV | | extracted | D4 |
| Recovery after a supply dip, sweep | as above | | | 12.6 | µs | | extracted | D4 |
| V_REF in power-down through a dip | pd held high, every dip level held 20 µs | | | 5.7 | mV | | extracted | D4 |
| Overshoot after a pd pulse | 1, 5, 20 and 50 ns, 0.2, 1 and 10 µs on the settled reference | 0.96 | 1.09 | 1.09 | mV | ≤ 25 (project row) | extracted | S1 |
| Overshoot after a pd pulse, crossing | 1 ns to 100 µs at sf with low R and C, 1.98 V, −40 °C | 1.30 | | 1.37 | mV | ≤ 25 (project row) | extracted | S4 |
| Overshoot after a pd pulse, every length | 1 ns to 100 µs at tt, slow, fast and the 21 crossings | | | 15.1 | mV | | extracted | D9 |
| Overshoot after a pd pulse, every length, before this step | as above | | | 36.7 | mV | | extracted | D8 |

Dips that stay above the assert level are ridden through by the loop. The largest of those, 15.3 mV,
is a 100 µs dip to 1.0 V at fast, just above its 0.87 V assert. Before the fix a 20 µs dip to 0.6 V
left V_REF 490 mV above its settled value at tt, and the worst dip overshot by 539 mV at tt,
669 mV at slow, 229 mV at fast and 682 mV at sf with low R and C, −40 °C. doc/brownout.md holds both
sweeps, case by case. The dip sweeps predate the trim and this step's power-down switches and were
not run again; the dip rows of S1 read as they did within 2 mV.

Before this step a pd pulse on the running reference woke from a state that depended on its length,
and at sf with low R and C, 1.98 V and −40 °C a 100 µs pulse overshot by 36.7 mV (D8). Every node
that keeps charge is now set in power-down, and over pulses of 1 ns to 100 µs at tt, slow, fast and
the 21 crossings of the crossings record the overshoot reads at most 15.1 mV, at ff with low R and C,
125 °C, and the wake-up at most 11.5 µs (D9). A 1 ns pulse with 1 ns edges asserted the buffer in
every run of that sweep, and held the macro in power-down for 0.9 to 2.0 µs. ss with low R and C at
1.98 V and −40 °C is not in that record and overshoots by more than 25 mV (known limits).

## Stability

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Phase margin | Tian's method at the amplifier output, both feedback paths closed | 68.5 | 79.6 | 94.8 | ° | ≥ 55 | extracted | S1 |
| Loop crossover | | 139 | 193 | 322 | kHz | | extracted | S1 |
| Phase margin, amplifier alone drawn | as above, core as schematic | 69.9 | 81.8 | 99.7 | ° | ≥ 55 | extracted amplifier | S2 |

## Mismatch

σ(V_REF) is 6.70 mV over 300 mismatch samples at tt (run D2), against the specification's 8 mV,
with a mean of 499.31 mV and a range of 477.69 to 515.95 mV. The 30 samples of the sign-off run give
5.58 mV (6.63 mV before the trim, on 92f05ca; a σ from 30 samples carries about 13 % of sampling
spread of its own). Both runs are at code 8, untrimmed, with the core and amplifier extracted. A
part trimmed for its temperature coefficient spreads more in V_REF (the trim section below).

doc/mismatch.md splits σ² by matched group from linear sensitivities at tt. Each MOS threshold is
moved through the kit's delvto and each resistor string through a 0 V source in a copy of the
netlist, and each slope is multiplied by the device's σ from the kit's mismatch constants. The
groups then sum to 6.56 mV, against 6.70 mV from the samples.

| Group | σ of V_REF (mV) | Share of σ² |
|---|---|---|
| mirror load, amplifier (XMLA, XMLB) | 4.17 | 40.4 % |
| PMOS mirror, core (MPA, MPB, MPO1 to MPO4) | 3.46 | 27.8 % |
| M5 and M8, core | 2.69 | 16.7 % |
| native input pair, amplifier | 2.49 | 14.4 % |
| R1, R2 and R3, core | 0.52 | 0.6 % |
| the rest | 0.01 | 0.0 % |

The two PMOS mirrors give two thirds of the variance, so a larger amplifier mirror load is the first
step toward more margin. It would add capacitance at the first stage's nodes, which the phase
margin must absorb.

## Trim

trim[3:0] sets R2's length: 150 fixed segments, then groups of 2, 4, 8 and 16 segments at R2's vss
end for bits 0 to 3. A high bit keeps its group in R2, and a low bit turns on the group's nfet_01v8
switch (20/0.15 µm, 29 to 69 Ω over the corners, at most 1.2 % of a segment at the same corner),
which bypasses it. A
longer R2 carries less of the CTAT current, so each step up of the code lowers V_REF by 3.4 to
4.9 mV and raises its tilt from −40 to 125 °C by 6.1 to 7.3 ppm/°C. Both move one way over all 16
codes at every corner and in every mismatch sample run (trim_monotonic).

The code table, at 1.8 V, extracted (run D5). TC is the box coefficient from −40 to 125 °C, tilt the
signed end-point slope over the same range, both in ppm/°C about V_REF at 27 °C, and V_REF is taken at
27 °C. Each corner's process and passives are used, but not its supply and temperature. The best code
at each corner is in bold.

| Code | R2 (segments) | tt: TC | tt: tilt | tt: V_REF (mV) | slow: TC | slow: tilt | slow: V_REF (mV) | fast: TC | fast: tilt | fast: V_REF (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 (0000) | 150 | 70.5 | −62.7 | 534.5 | 80.7 | −78.3 | 541.0 | 49.8 | −24.3 | 530.5 |
| 1 (0001) | 152 | 65.4 | −55.9 | 529.7 | 75.2 | −71.7 | 536.2 | 45.3 | −17.3 | 525.8 |
| 2 (0010) | 154 | 60.5 | −49.3 | 525.0 | 70.0 | −65.3 | 531.4 | 41.1 | −10.5 | 521.2 |
| 3 (0011) | 156 | 55.8 | −42.7 | 520.5 | 65.1 | −58.8 | 526.8 | 37.0 | −3.5 | 516.7 |
| 4 (0100) | 158 | 51.4 | −36.2 | 516.1 | 60.5 | −52.4 | 522.3 | **36.3** | +2.8 | 512.3 |
| 5 (0101) | 160 | 47.2 | −29.6 | 511.7 | 56.1 | −46.0 | 517.9 | 39.4 | +10.0 | 508.0 |
| 6 (0110) | 162 | 43.1 | −23.1 | 507.5 | 51.9 | −39.6 | 513.6 | 42.6 | +16.8 | 503.9 |
| 7 (0111) | 164 | 39.2 | −16.6 | 503.4 | 48.0 | −33.2 | 509.4 | 45.9 | +23.2 | 499.8 |
| 8 (1000) | 166 | 35.7 | −10.3 | 499.4 | 44.4 | −27.1 | 505.3 | 49.2 | +30.0 | 495.8 |
| 9 (1001) | 168 | 32.2 | −3.9 | 495.4 | 40.8 | −20.8 | 501.3 | 52.8 | +36.7 | 492.0 |
| 10 (1010) | 170 | **31.4** | +2.5 | 491.6 | 37.5 | −14.6 | 497.4 | 56.4 | +43.3 | 488.2 |
| 11 (1011) | 172 | 34.7 | +8.9 | 487.9 | 34.4 | −8.4 | 493.6 | 60.3 | +49.9 | 484.5 |
| 12 (1100) | 174 | 38.0 | +15.1 | 484.2 | **31.4** | −2.3 | 489.8 | 64.2 | +56.3 | 480.8 |
| 13 (1101) | 176 | 41.5 | +21.4 | 480.6 | 32.5 | +3.9 | 486.2 | 68.3 | +62.9 | 477.3 |
| 14 (1110) | 178 | 45.2 | +27.6 | 477.1 | 35.9 | +9.9 | 482.6 | 72.5 | +69.3 | 473.9 |
| 15 (1111) | 180 | 48.9 | +33.8 | 473.7 | 39.5 | +16.0 | 479.2 | 76.9 | +75.4 | 470.5 |

A code away from 8 moves V_REF as well as its tilt, so the 460 to 540 mV window of the reference rows
holds at code 8 only. Code 0 at slow reads 541.0 mV at 27 °C and 1.8 V, but the rule picks code 0
only for a part whose tilt at code 8 reads +48.4 ppm/°C or more, 75 ppm/°C above slow's.

### The trim rule

A tester trims each part from two readings at code 8, by the rule that the trim bench applies
(bench/trim.py, `rule_code`):

1. Set trim[3:0] to 1000 and read V_REF at −40 °C and at 125 °C, at 1.8 V: V_cold and V_hot.
2. Take the tilt in ppm/°C about the readings' mean:
   tilt = (V_hot − V_cold) / ((V_hot + V_cold)/2 · 165 °C) · 10⁶.
3. Take code = floor(8 − tilt / 6.45 + 0.5), held to 0 to 15. 6.45 ppm/°C is the mean step of the
   tilt from code 0 to code 15 at tt, from the schematic.
4. Tie trim[3:0] to that code.

A rule from 27 and 125 °C alone would read the bowl of V_REF(T) as tilt: at tt the slope is about
−74 ppm/°C from −40 to 27 °C and +33 ppm/°C from 27 to 125 °C at code 8 (D5). The bench also prints such a rule,
with the slope from 27 to 125 °C less code 8's curvature at tt, 43.3 ppm/°C (`rule27_code`). The
curvature grows to about 48 ppm/°C at fast, so that rule picks code 2 at fast on the schematic
(40.6 ppm/°C against the best code's 36.1), the same code 3 as the first rule on the extracted core,
and another code than the best in 12 of the 30 mismatch samples at tt, up to 3.4 ppm/°C worse
(design review DR27). The rule from −40 and 125 °C is the production rule.

### Coefficient before and after trim

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| TC, untrimmed | code 8 | 35.7 | 35.7 | 49.2 | ppm/°C | | extracted | D5 |
| TC at the best code | best of the 16 codes | 31.4 | 31.4 | 36.3 | ppm/°C | ≤ 42 (project row) | extracted | D5 |
| TC at the rule's code | rule from −40 and 125 °C | 31.4 | 31.4 | 37.0 | ppm/°C | ≤ 45 (project row) | extracted | D5 |
| TC at the rule's code, mismatch | tt, 30 samples, each sample trimmed by the rule | 25.5 | | 34.7 | ppm/°C | ≤ 45 in every sample (project row) | extracted | D6 |
| TC, untrimmed, mismatch | the same 30 samples at code 8 | 25.5 | | 55.9 | ppm/°C | | extracted | D6 |
| Tilt at code 8, mismatch | the same 30 samples: mean and σ | | −11.7, σ 11.2 | | ppm/°C | | extracted | D6 |
| Tilt step per code | every step at every corner | 6.07 | | 7.28 | ppm/°C | 5 to 8 (plan) | extracted | D5 |
| V_REF step per code | every step at every corner | −4.86 | | −3.37 | mV | | extracted | D5 |
| Tilt range about code 8 | code 0 and code 15 less code 8, over the corners | −54.3 | | +45.4 | ppm/°C | | extracted | D5 |

In the 30 samples at tt (D6) the rule picks codes 5 to 14, the best code in 28 of them and a code
within 0.32 ppm/°C of the best in the other two. Trim takes the spread of the coefficient from 25.5 to
55.9 ppm/°C (mean 37.6, σ 6.5) down to 25.5 to 34.7 ppm/°C (mean 31.2, σ 2.1). What is left is the
bowl, the curvature of V_REF(T) that a linear trim of the current ratio cannot remove.

Trimming the tilt moves V_REF: the same samples read 489.8 to 511.7 mV at code 8 (σ 5.6 mV) and 477.1
to 510.3 mV at their rule codes (σ 8.1 mV), since the codes that take out the tilt spread with σ 1.8
steps and each step moves V_REF by about 4 mV. The trimmed parts stay inside 460 to 540 mV at tt,
but a system that needs both a flat V_REF(T) and a tight V_REF must trim V_REF after this macro.

At slow, where code 8 leaves the most negative tilt, 30 mismatch samples (D6) spread the tilt at
code 8 from −57.7 to +0.7 ppm/°C (mean −28.5, σ 12.3). The rule picks codes 8 to 15, code 15 in
three samples, and takes the coefficient from 26.6 to 67.7 ppm/°C untrimmed (mean 45.5) to 26.6 to
42.8 ppm/°C (mean 31.7). The worst sample ends at code 15 with −15.2 ppm/°C of tilt left, since the
range ran out (design review DR26).

## Layout

| Cell | Size (µm) | Area (µm²) | Drawn by | Run |
|---|---|---|---|---|
| liaison_ref_core | 135.0 × 168.4 | 22,738 | layout/liaison_ref_core.py | S3 |
| liaison_ref_amp | 158.9 × 89.8 | 14,262 | layout/liaison_ref_amp.py | S2 |
| liaison_ref_startup, liaison_ref_pd, liaison_ref_uvlo | not drawn yet | | | |

The areas are the bounding box of every layer, implants and markers included, as signoff measures
them. Both cells pass DRC (KLayout and Magic), LVS and extraction, the amplifier in S2 and the core
with the trim in S3. Their ports are
labelled on metal in the top cell.

In the core, M5 and the four M8 units sit in one common-centroid row with dummies inside a p-tap
ring, and the six mirror units, each drawn as two halves, form a second common-centroid group in
an n-well. R1, R2 and R3 are 234 equal segments of 1.41 × 20 µm (32, 180 and 22) in one
interdigitated array with a dummy at each row end, and CA sits beside the mirror. R2's trim groups
are its first 30 segments from vss, so they lie interleaved with R1 and R3 in the top row of the
array. Their four taps leave the array in met2 between columns and run in met3 lanes to the
switches. The four switches are one diffusion of 16 fingers of 5/0.15 µm, four for each bit, which
LVS adds up to the schematic's 20/0.15 µm devices, inside a p-tap ring beside the M5 and M8 row,
with the bit inverters' PMOS in an n-well to their right. trim3 to trim0 are labelled on met3 at
the cell's right edge. The trim made the core 4 µm wider than before (131.0 × 168.4 µm,
22,064 µm²).

In the amplifier, the native input pair is split into w = 4 fingers crossed over two rows about
one centroid, in its own hvi region 3 µm from the n-well. The mirror load is drawn in halves as
ABBA, the six output units have a row of their own, and the sink and tail units alternate in one
row with the keep-alive sink at its end. RZ is one array of 14 segments with a dummy at each end,
and Cc (70 × 70 µm) sits on the right side of the cell. The mirror gate m and the tail are
labelled on met3 at the top of their spines, because the power-down cell sets them.

![Core layout](liaison_ref_core_layout.png) ![Amplifier layout](liaison_ref_amp_layout.png)

## Curves

![V_REF against temperature](vref_temperature.png)

V_REF against temperature at 1.8 V, transistors (extracted, from the tc bench) and the model (from
the model bench), at tt, slow and fast.

![Supply rejection against frequency](psrr_frequency.png)

Supply rejection from 1 Hz to 10 MHz, extracted, each corner at its own supply and temperature
(psrr_curve bench).

![Wake-up](wake.png)

V_REF after pd release, extracted, each corner at its own supply and temperature (wake bench).

![V_REF against temperature at three trim codes](vref_trim.png)

V_REF against temperature at 1.8 V at codes 0, 8 and 15, extracted, at tt (trim bench).

The plots are made by `make plots` from `signoff sim` runs on commit f94afa0, whose circuit is that
of D5 to D7, before this step's power-down switches and supervisor sizes, and the layouts by
`make layout-png`. They were not drawn again.

## Verilog-A model

model/liaison_ref.va is a continuous-time model for OpenVAF with the macro's ports (vdd, vss, pd,
vref, trim3 to trim0). It has no events, so it runs in any analysis and in long system transients:

    V_REF = awake·(N·R3·(V_GS5'/R2 + ΔV_GS'/R1) + k_dd·ripple)
    V_GS5' = V_GS5(T) + s_5(T)·λ,   ΔV_GS' = ΔV_GS(T) + s_Δ(T)·λ,   λ = ln(I/I_8)
    I = V_GS5'/R2 + ΔV_GS'/R1,   R2 = 150 + 2·b0 + 4·b1 + 8·b2 + 16·b3 segments

V_GS5(T) and ΔV_GS(T) are cubics in temperature fitted to the core's own nodes (nb, and nb less
the node between R1 and the M8 units) in a temperature sweep of the transistors at code 8. A code
moves the core current I from its value I_8 at code 8, and both voltages follow the current's level
λ with slopes s_5 and s_Δ, each linear in temperature and fitted from temperature sweeps at codes 4
and 12. The model solves I and λ together by three Newton steps. N, R1, the segments of R2 and R3
are the design's unit counts and are never fitted, so a slip in the netlist's counts shows as a
model error. Each bit b0 to b3 is taken from its pin through the same smooth threshold as pd, half
of vdd, so the trim pins are static CMOS inputs in the model as in the macro. ripple is vdd − 1.8 V
through a zero at the loop's pole and a pole at the supply
gain's first peak, k_dd is the slope of V_REF against vdd at 1.8 V, and awake follows a smooth
enable taken from pd with the time constant that matches the transistors' wake time.

Compile it with `openvaf model/liaison_ref.va -o liaison_ref.osdi` (`make model` writes
build/model/liaison_ref.osdi), load it with `pre_osdi` in `.control` or `osdi` in a `.spiceinit`,
and take the card of the corner from model/:

    .include model/liaison_ref_tt.spice
    nref vdd 0 pd vref trim3 trim2 trim1 trim0 refmod

The cards model/liaison_ref_tt.spice, _slow.spice and _fast.spice are generated by `make cards`,
which runs the model bench at each corner.

| Parameter | Conditions | tt | slow | fast | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Model against transistors | largest V_REF difference, −40 to 125 °C at 1.8 V | 0.473 | 0.499 | 0.500 | mV | ≤ 1 | model and extracted | D7 |
| Line change, model less transistors | 1.4 to 1.98 V at the corner's temperature | 0.036 | 0.017 | 0.104 | mV | ≤ 0.5 (project row) | model and extracted | D7 |
| Supply rejection at 10 kHz, model less transistors | 1.8 V | 0.052 | 0.032 | 0.038 | dB | ≤ 3 (project row) | model and extracted | D7 |
| Wake time, model less transistors | share of the transistors' wake time | 0.012 | 0.007 | 0.016 | % | ≤ 20 (project row) | model and extracted | D7 |
| Model against transistors at codes 0 and 15 | largest V_REF difference, −40 to 125 °C at 1.8 V, codes that the fit does not use | 0.620 | 0.660 | 0.638 | mV | ≤ 1 (project row) | model and extracted | D7 |

Most of the model error is the mirror ratio, which the model leaves out. In a probe of the
schematic core at tt it falls from 4.0004 at −40 °C to 3.9973 at 125 °C, as vref and nb, the drains
of the output units and of MPB, move apart with temperature. The model does not give noise, the
supply path above the loop's crossover (the notch near 1.5 MHz), the start-up kicks, the overshoot,
the hold or the supervisor, so a supply dip in a system simulation needs the transistors. Its supply
slope is taken at 1.8 V, so it is a tangent over the 1.4 to 1.98 V range.

## Known limits

- The start-up, power-down and supervisor cells are not drawn, so their wiring is estimated. The
  amplifier's mirror gate m now leaves the cell for its power-down switch, and each 10 fF on it
  costs about 0.5 dB of supply rejection (design review DR36).
- If pd is released while vdd sits below the supervisor's assert level, the supervisor's bias
  restarts from vss and takes longer than the hold, so the switches let go for up to 5.8 µs (ss
  with high R and C, 125 °C, vdd at 0.78 V) before uv powers the macro down again. It then wakes
  normally once vdd rises through release. V_REF is not valid at such a supply in any case (design
  review DR41).
- pd pulses wake alike at every length at each corner, within 1.1 mV from 10 ns on, except at ff
  with low R and C, −40 °C, where the overshoot moves between 4.2 and 6.7 mV with the length
  (doc/brownout.md); this was not traced.
- At ss with low R and C, 1.98 V and −40 °C a pd pulse of any length or a pd release overshoots by
  more than the 25 mV project row for a few microseconds. The wake-up stays within 20 µs. The
  crossings record holds ss with low R and C at 1.4 V only, so no recorded run gives this case's
  figures (signoff/pending).
- The stretch wake-up of 5 µs is missed at every corner, because the hold adds 1.0 to 1.9 µs, and
  after a supply ramp at slow.
- A supply dip that stays above the supervisor's assert level (0.87 V at fast, 1.00 V at tt) is
  ridden through by the loop and can leave up to 15 mV of overshoot.
- The slowest crossing wakes from a 10 µs supply ramp in 18.3 µs (ss with high R and C, 125 °C,
  1.4 V), 1.7 µs inside the specification's 20 µs (doc/crossings.md).
- Supply rejection drops to 23.7 dB near 1.6 MHz at slow.
- The trim's range covers code 8's tilt and 3σ of its mismatch on both sides at tt only: beyond a
  tilt of zero it leaves 16.0 ppm/°C at slow and 24.3 at fast, against a tilt σ of 12.3 at slow and
  11.2 at tt (design review DR26). A part at the end of the range keeps its excess tilt: 3 of 30
  samples at slow end at code 15, the worst at 42.8 ppm/°C after trim.
- Trimming the tilt moves V_REF by 3.4 to 4.9 mV a code, so trimmed parts spread more in V_REF
  (σ 8.1 mV at tt against 5.6 at code 8 in the same 30 samples), and the 460 to 540 mV window holds
  at code 8 only (code 0 at slow reads 541.0 mV at 27 °C).
- The trim is linear in the current ratio, so the bowl of V_REF(T), about 31 ppm/°C at tt and slow
  and 36 at fast, stays after trim.
