Early start-up release at the slow corner
=========================================

Status: fixed. The slow-corner supply-ramp wake-up was 23.4 µs against the specification's 20 µs in
the first circuit.

Cause. The first start-up released its injector on the threshold of one sense device whose gate sat on
na, against a pfet_01v8 pull-up of 0.42/20. That pull-up gives well under 1 nA at ss, −40 °C and 1.4 V,
so the sense let go with na near 0.50 V against a settled 0.60 V, with the core near a tenth of its
current. The amplifier's tail and sink are copies of M5, so at that current the loop slewed slowly and
vg first drifted up.

Three attempts on the first start-up were recorded: the x pull-up (33 µs down to 23.4 µs), a
pfet_01v8_lvt pull-up (never released at tt and ff), and a 1/1 sense (18.7 µs, but never released at
ss, −40 °C and 1.98 V).

Fix. A quarter-unit PMOS copy of the core current now drives its own res_high_po string (node c), and
the sense device sits on c. V(c) is the core current times a resistor of the core's own kind, so it
settles near 0.9 V at every corner and temperature, and the sense lets go past half the settled
current wherever the process and passives land. The pull-up became six pfet_01v8_lvt of 0.42/20 in
series (60 to 220 nA), and the sense a 1/4 device so that hot corners release nearer the settled
current. With the core re-centred and Cc at 70 × 70 µm, the slow-corner ramp wakes in about 16 µs
(schematic core, `signoff sim signoff/liaison_ref.toml ramp --corner slow`; the sign-off figures are
in the README).
