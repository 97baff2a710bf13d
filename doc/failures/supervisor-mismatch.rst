The supervisor's release under mismatch
=======================================

Status: fixed. The spread at every cold corner is in doc/crossings.md ("The supervisor under
mismatch"), and the crossing configuration holds it at ff with high R and C, 1.4 V, −40 °C.

Cause. The release is highest fast and cold, 1.245 V at ff with high R and C, 1.4 V and −40 °C, and
30 mismatch samples spread it from 1.194 to 1.303 V (σ 27.3 mV), so the 1.3 V budget held at about
2σ. Each device's share was found by giving its gate a 10 mV offset in turn, on the cell alone at
that corner, and weighting the shift by the kit's mismatch constant for its area. The bias diode
XMBD gave 16.2 mV of σ, its copy XMS 9.8 mV and the hysteresis copy XMH 7.9 mV, because the release
moves about 6 mV for each mV of mismatch between the diode and its copies. The sense stack gave 4.9
and 2.4 mV and every other device about 1 mV or less. The sum, 21.3 mV, is 1.3 times smaller than
signoff's samples read, for every sizing tried.

Attempts, each on the cell in the macro at that corner with signoff's 30 samples:

1. The mirror at 3/12 (36 µm² a device, the same W/L of 1/4). The spread fell further, but b charges
   from the bias alone while the supply rises, and at this area it lagged a 10 mV/µs ramp at ss and
   125 °C so far that uv released near 0.64 V. Not kept.
2. A wider sense stack at the same W/L. The threshold rose by 145 mV, so it stays 0.42 µm wide and
   its 5 mV share is left.
3. The mirror at 1.75/7 (12.25 µm², σ_Vt 1.6 mV a device) and the hysteresis copy at 1.05/7, which
   is 0.6 of the bias instead of 0.7. Hysteresis adds to the release alone, so the smaller copy takes
   15 mV off the cold release while it still leaves 70 to 94 mV. This is the fix.

Fix. With attempt 3 the release at that corner is 1.231 V nominal, and 30 samples gave σ 13.7 mV, the
greatest 1.262 V and a mean plus 3σ of 1.272 V. At every cold corner the mean plus 3σ stayed at or
under 1.272 V in the same scratch runs. The bias now also restarts from vss after every power-down
(XMBC), and is back at its running value inside the hold.

Two costs remain. The larger mirror charges b more slowly, so on a supply ramp of 15 to 20 mV/µs at
slow and at ss with high R and C, 125 °C, the cell alone releases early, near 0.65 V, where the old
sizes held up to 20 mV/µs. The macro still wakes cleanly: ramps of 50, 100 and 200 µs at slow, ss
with high R and C at 125 °C, and tt settle by the end of the ramp with at most 2.5 mV of overshoot,
before and after the change. And a pd release while vdd sits below the assert level lets the
buffered pd fall before the bias is back (see the datasheet's known limits).
