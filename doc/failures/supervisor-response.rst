Supervisor response at the slow corner
======================================

Status: fixed. With a pfet_01v8 of 0.42/0.5 pulling uv up, the supervisor asserted 5.9 µs after the
supply fell through its threshold at the slow corner (uvlo bench, falling at 1.2 V/µs to 0.5 V), against
0.2 µs. It met the row at tt and fast.

Cause. At ss and −40 °C the threshold sits near 1.06 V. Within 0.2 µs of crossing it, the supply is down
to 0.82 V, where a pfet_01v8 has too little V_SG to lift uv, and the sense node's own pull-down fades
with the bias as the supply falls.

Fix. The output pull-up is a pfet_01v8_lvt, which conducts down to about 0.6 V. At 0.42/0.5 it added
0.32 µA at fast in operation, because its V_SG is the 0.1 to 0.3 V that the sense node sits below vdd.
At 0.42/2 the leak is 16 nA and the slow-corner response is 0.11 µs (`signoff sim
signoff/liaison_ref.toml uvlo --corner slow`, working tree of commit 621b86d).
