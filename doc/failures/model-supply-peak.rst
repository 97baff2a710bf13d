Second rise of the supply gain at the slow corner
=================================================

The model's supply gain rises above the loop's pole and stops rising at a crossover, which the first
cut of the model bench took as the frequency of the highest supply gain up to 1 MHz. At the slow corner
the transistors' gain peaks at −35.2 dB near 180 kHz, dips to −36.7 dB at 560 kHz and rises again to
−31.2 dB at 1 MHz, through a path that bypasses the loop. The highest gain was then the last point of
the sweep, and the bench stopped with no figure (transistors, core and amplifier extracted,
`signoff sim signoff/liaison_ref.toml model --corner slow`).

The crossover is now the first peak of the gain, where the loop no longer lifts it. The model leaves
out the path above it, which is two decades above the 10 kHz where supply rejection is compared.
