// liaison_ref: behavioural V_REF of the current-mode core, for system simulation in place of the macro

`include "constants.vams"
`include "disciplines.vams"

module liaison_ref_model(vdd, vss, pd, vref);
    inout vdd, vss, pd, vref;
    electrical vdd, vss, pd, vref;
    electrical awake, ripple;

    // unit counts of the design, never fitted
    parameter real n_mirror = 4 from (0:inf);
    parameter real r1_units = 32 from (0:inf);
    parameter real r2_units = 166 from (0:inf);
    parameter real r3_units = 22 from (0:inf);

    // V_GS5(T) and dV_GS(T) in volts, cubic in (T - t_centre) in C
    parameter real t_centre = 27;
    parameter real vgs5_0 = 0.47;
    parameter real vgs5_1 = 0;
    parameter real vgs5_2 = 0;
    parameter real vgs5_3 = 0;
    parameter real dvgs_0 = 0.09;
    parameter real dvgs_1 = 0;
    parameter real dvgs_2 = 0;
    parameter real dvgs_3 = 0;

    // supply: slope at 1.8 V, the loop's pole above which the supply gain rises, and the
    // crossover where the rise stops
    parameter real vdd_centre = 1.8;
    parameter real k_dd = 0;
    parameter real f_pole = 1e3 from (0:inf);
    parameter real f_cross = 1e5 from (0:inf);

    // wake-up: first-order time constant, pd threshold as a share of vdd and its width
    parameter real tau_wake = 2e-6 from (0:inf);
    parameter real pd_share = 0.5 from (0:1);
    parameter real pd_width = 0.02 from (0:inf);

    // output resistance: 0.5 ns into the 5 pF load, so that tau_wake alone sets the wake-up
    parameter real r_out = 100 from (0:inf);

    real celsius, dt, vgs5, dvgs, gain_ctat, ratio, supply, enable, target;

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        dt = celsius - t_centre;
        vgs5 = vgs5_0 + dt * (vgs5_1 + dt * (vgs5_2 + dt * vgs5_3));
        dvgs = dvgs_0 + dt * (dvgs_1 + dt * (dvgs_2 + dt * dvgs_3));
        gain_ctat = n_mirror * r3_units / r2_units;
        ratio = r2_units / r1_units;

        // supply ripple: (1 + s/w_pole) / (1 + s/w_cross) applied to vdd - vdd_centre
        supply = V(vdd, vss) - vdd_centre;
        I(ripple) <+ V(ripple) - supply - ddt(supply) / (`M_TWO_PI * f_pole)
                     + ddt(V(ripple)) / (`M_TWO_PI * f_cross);

        // enable follows pd smoothly, and awake follows enable with one time constant
        enable = 0.5 * (1 - tanh((V(pd, vss) - pd_share * V(vdd, vss)) / pd_width));
        I(awake) <+ V(awake) - enable + tau_wake * ddt(V(awake));

        target = V(awake) * (gain_ctat * (vgs5 + ratio * dvgs) + k_dd * V(ripple));
        I(vref, vss) <+ (V(vref, vss) - target) / r_out;
    end
endmodule
