Model error hidden in the solver's tolerance
=============================================

The first temperature sweep of the model bench ran at ngspice's default relative tolerance of 1e-3,
which lets a node settle anywhere within about 0.5 mV of 0.5 V. V_REF then read 501.18 mV at both
−25 °C and −20 °C while the core nodes nb and n8 moved smoothly, a step of about 0.2 mV in a curve
that is judged to 1 mV (transistors, extracted core, tt, 1.8 V, a 5 °C sweep of the bench's first
deck).

Every deck of the model bench now runs with reltol = 1e-5 and vntol = 1 nV. The step is gone, and
V_REF falls by 0.20 to 0.21 mV every 5 °C across that range. The sweep takes about 2 s instead of 1 s.
