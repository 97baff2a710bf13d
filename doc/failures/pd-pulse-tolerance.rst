Overshoot figures that scattered with the time step
===================================================

Status: fixed in the pd_pulse testbench. Other transient testbenches still run at the default
tolerance, and the wake figures they give carry the solver error that the datasheet states.

Cause. After release the start-up kicks the loop two or three times, and each kick is a spike on s
about 0.1 µs wide. At the 50 ns maximum step and ngspice's default truncation-error factor (trtol 7)
the step control passes over part of a spike, so whether a late kick fires, and how hard, depended on
where the steps fell. At sf with low R and C, 1.98 V, −40 °C, pd pulses of 5 ns to 100 µs read 16.0 to
69.6 mV in scratch runs. With the switches of the fix in a scratch top level, runs that start from one
state still read 2.4 to 37.7 mV, and at trtol 1 the same runs read 1.69 to 1.75 mV.

Fix. pd_pulse sets trtol to 1. On a scratch circuit that still scattered, the six lengths read 10.1 to
11.4 mV at trtol 1 against 9.5 to 10.7 mV at a 10 ns maximum step, and a run took about 21 s of CPU at
trtol 1 against 55 s at 10 ns. With the default tolerance the 300 ns pulse read 69.6 mV, as in the
run that found the fault; at trtol 1 the same circuit reads 14.0 mV for it and 36.7 mV for
100 µs, so the fault was real but smaller and rose with the length, which the sweep before the fix in
doc/brownout.md records.
