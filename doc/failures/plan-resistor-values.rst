Resistor values of the plan
===========================

The plan's first cut was R1 ≈ 200 kΩ, R2 ≈ 650 kΩ and R3 ≈ 125 kΩ at 1 µA a branch. The
characterisation (`python3 char/characterise.py --unit first-cut`, then `python3 char/solve.py --unit first-cut`) found M5 at an inversion
coefficient of about 4 and M8 at the edge of moderate inversion, so ΔV_GS at 27 °C is 128 mV instead of
n·V_T·ln 4 ≈ 42 mV. The zero-TC solve along the circuit's own operating point, with the resistors'
temperature coefficient, gives R1 = 58, R2 = 155 and R3 = 22 segments of 2.85 × 50 µm (339 kΩ,
905 kΩ and 128 kΩ at tt).

With the real mirror and amplifier in place, the simulation moved R2 down to 139 segments and R3 to 20,
which puts V_REF at 499 mV and the temperature coefficient at 41 ppm/°C at tt (schematic,
`signoff sim signoff/liaison_ref.toml tc`). The solve assumes an ideal amplifier and mirror and no
systematic offset, which accounts for the difference.
