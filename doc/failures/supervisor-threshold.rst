Supervisor threshold spread
===========================

Status: fixed. The supervisor must assert above the top of the dip band at its corner (about 0.82 V at
fast, 0.85 V at tt, 0.95 V at sf with low R and C, cold) and release at or below 1.3 V at every corner and
temperature. Two designs did not fit that window, and the first hysteresis of the one kept was too wide.
Figures are DC thresholds of the supervisor cell alone (schematic), found with scratch ngspice sweeps of
the supply at 15 crossings of process, passives and temperature on commit 24ed0f0 and its working tree.

1. A pfet_01v8_lvt and nfet_01v8_lvt diode stack against a bias of (vdd − V_SG)/R from a res_high_po
   string. The bias barely rises with temperature, so the threshold followed the two devices'
   −3.5 mV/K and spread from 0.84 V (ff, high R, 125 °C) to 1.52 V (ss, low R, −40 °C).
2. The same stack biased through an nfet_01v8 copy of an nfet_01v8_lvt diode, meant to rise about sixfold
   from cold to hot with their 0.11 V threshold difference. The copy's current fell at the hot corners
   instead, and the spread grew to 0.35 to 1.45 V.
3. Kept: one pfet_01v8 with the whole supply as V_SG against a copy of a long pfet_01v8_lvt stack's
   current. The pfet_01v8 moves only about 40 mV over process, and the lvt stack is strongest at ff and
   cold, where the sense device needs the most. The spread is 0.84 to 1.17 V in assert.

The first hysteresis, 1.5 more bias copies switched in by uv, gave 330 to 630 mV instead of the 60 to 90 mV
that a subthreshold estimate promised, because the sense device is near moderate inversion at the
threshold. Release then reached 1.82 V at ff and −40 °C, and at the slow corner the 1 ms supply ramp to
1.4 V never released the macro (startup bench, "core not conducting"). The hysteresis copy is now 0.7 of
one, for 80 to 112 mV, and the sense devices are 0.42/6, so release stays at or below 1.28 V.
