Operating point lost at ff and −40 °C
=====================================

Status: fixed in the benches. Once the supervisor and the hold were in, the tc bench at the fast
corner printed "core not conducting", and the model bench at slow read a 0.35 mV step in its line sweep
at 1.41 V where the line bench reads 0.06 mV.

Cause. At ff, −40 °C and 1.8 V, the first point of the temperature sweep, Newton, gmin stepping and
source stepping all fail from ngspice's all-zero guess. ngspice then finds the operating point by a
transient, which follows each source from its value at time 0. The supply's value at time 0 is the
0 V of its ramp, so that transient powered nothing, and the sweep started from a meaningless state.
In the line sweep the same fallback ran for ngspice's default 10 µs, less than the 1 µs hold, the
start-up and the settling, so one point was taken from an unsettled reference.

Fix. The power-down cell carries a .nodeset of its control nodes at the enabled state, which lets
source stepping converge at ff and −40 °C. The DC and AC decks set supply_start to the supply
(bench/conditions.inc), so a fallback transient powers the macro up, and the sign-off configuration
runs that transient for 60 µs. tc at fast reads 49.1 ppm/°C as before the supervisor, and the model
bench's line difference at slow is 0.011 mV again (`signoff sim signoff/liaison_ref.toml tc --corner
fast` and `model --corner slow` on the working tree of commit 49b2757).
