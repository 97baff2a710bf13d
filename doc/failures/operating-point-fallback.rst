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

Fix. A .nodeset of the power-down cell's control nodes at the enabled state, now in
bench/conditions.inc because a product netlist carries no simulator hints, which lets
source stepping converge at ff and −40 °C. The DC and AC decks set supply_start to the supply
(bench/conditions.inc), so a fallback transient powers the macro up, and the sign-off configuration
runs that transient for 60 µs. tc at fast reads 49.1 ppm/°C as before the supervisor, and the model
bench's line difference at slow is 0.011 mV again (`signoff sim signoff/liaison_ref.toml tc --corner
fast` and `model --corner slow` on the working tree of commit 49b2757).

Still open: after the supervisor's bias switch XMBC was added, the DC temperature sweep of the
drawn core's own configuration (signoff/liaison_ref_core.toml, tc at slow) lands on two points off
its curve, 0.48 mV at −33 °C and 0.64 mV at 109 °C, where gmin stepping takes over from the previous
point. The box coefficient then reads 46.6 ppm/°C instead of 44.3 (CI on 0257e30); the macro's own
configuration reads 44.4 ppm/°C at slow on the same commit. In scratch runs of that configuration the
sweep is clean, and reads 44.32 ppm/°C, with XMBC left out, with XMBC 2 µm long, or with a .nodeset
of b at 0.5 V beside the others. None was taken, because each only moves where the sweep's Newton
steps start, and the row is met by a wide margin; a sweep that checks its own smoothness would catch
the next one.

