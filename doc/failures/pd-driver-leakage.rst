Power-down current through a short driver
==========================================

Status: fixed. The first join of pd and the supervisor drew 0.39 µA in power-down at the fast corner
(`signoff sim signoff/liaison_ref.toml supply --corner fast`), against 0.2 µA and 0.011 µA before it.

Cause. The Schmitt buffer's output now drives pdl through an extra inverter. Its pull-up, a pfet_01v8 of
2/0.15, is off with the whole supply across it for as long as the macro is powered down, and a short
channel at ff and 125 °C leaks a few hundred nA.

Fix. That pull-up is a pfet_01v8 of 1/0.5, which still charges pdl in a few ns on release. The
power-down current at fast is 0.016 µA again. The other drivers that are off in power-down were short
before this change and stayed so, because the buffer's polarity leaves them on.
