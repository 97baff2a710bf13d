Mismatch after moving M5 toward weak inversion
==============================================

Status: fixed.

Cause. The NMOS unit went from 5/10 to 10/5 so that M5 sits near an inversion coefficient of 1, which
cuts the resistor-corner term of V_REF. ΔV_GS fell from 132 to 90 mV with it, so R2/R1 rose to about
5.2 for zero temperature coefficient, and an offset between na and nb now reaches V_REF with a gain
of N·R3/R2 + N·R3/R1, about 3.3 instead of 2.0. With the first amplifier's 4/8 native pair, σ(V_REF)
came out at 8.35 mV against 8 mV (`signoff sim signoff/liaison_ref.toml op --corner tt --schematic`,
30 samples).

Fix. The native pair grew to 8/16 (128 µm² each), giving σ = 5.79 mV on the same 30 samples with the
core extracted. A 12/12 pair gave about 5.5 mV in a scratch run but, at W/L = 1, its extra
transconductance pushed the crossover to 1.4 MHz at the slow corner and the phase margin to 49°, so
W/L stays 0.5. A longer mirror (L = 20, the longest pfet_01v8_lvt model) and a 14/7 NMOS unit each
moved σ by less than the scatter of a 90-sample scratch run, so neither was kept.
