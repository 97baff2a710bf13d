Wake-up overshoot
=================

Status: fixed for pd release and supply ramps. A short pd pulse is still open (pd-pulse-overshoot.rst).

Cause. In the first circuit V_REF rose to about 680 mV within 1 µs of pd release, fell to about
230 mV and was kicked again near 2 µs. The sense let go at a tenth of the core current, node B then
lagged node A, x stepped up, Cc carried the step onto vg, and the sink, gated on na, was starved just
when it had to pull vg back. After supply ramps the peak was 30 to 48 % above the final value.

Fix. The start-up now releases on a copy of the core current (slow-ramp-release.rst), and the second
stage has a keep-alive sink (XMSK) biased from a stack in the start-up cell, so vg keeps a pull-down
that does not depend on the core current. The keep-alive is held to 60 to 220 nA because its current
follows vdd: at 1:2 on a four-device stack it cost 10 dB of supply rejection (54.6 to 44 dB at tt in
a scratch run). The three locked overshoot rows now hold the peak above the settled value to 25 mV at
every corner, and the crossings run records the rest.
