// liaison_ref: behavioural V_REF of the current-mode core, for system simulation in place of the macro

`include "constants.vams"
`include "disciplines.vams"

module liaison_ref_model(vdd, vss, pd, vref, trim3, trim2, trim1, trim0);
    inout vdd, vss, pd, vref, trim3, trim2, trim1, trim0;
    electrical vdd, vss, pd, vref, trim3, trim2, trim1, trim0;
    electrical awake, ripple;

    // unit counts of the design, never fitted
    parameter real n_mirror = 4 from (0:inf);
    parameter real r1_units = 32 from (0:inf);
    parameter real r2_fixed = 150 from (0:inf);
    parameter real r2_trim0 = 2 from [0:inf);
    parameter real r2_trim1 = 4 from [0:inf);
    parameter real r2_trim2 = 8 from [0:inf);
    parameter real r2_trim3 = 16 from [0:inf);
    parameter real r3_units = 22 from (0:inf);

    // V_GS5(T) and dV_GS(T) in volts at trim code trim_centre, cubic in (T - t_centre) in C
    parameter integer trim_centre = 8 from [0:15];
    parameter real t_centre = 27;
    parameter real vgs5_0 = 0.47;
    parameter real vgs5_1 = 0;
    parameter real vgs5_2 = 0;
    parameter real vgs5_3 = 0;
    parameter real dvgs_0 = 0.09;
    parameter real dvgs_1 = 0;
    parameter real dvgs_2 = 0;
    parameter real dvgs_3 = 0;

    // their change in volts per e-fold of the core current, linear in (T - t_centre)
    parameter real vgs5_efold_0 = 0;
    parameter real vgs5_efold_1 = 0;
    parameter real dvgs_efold_0 = 0;
    parameter real dvgs_efold_1 = 0;

    // supply: slope at 1.8 V, the loop's pole above which the supply gain rises, and the
    // crossover where the rise stops
    parameter real vdd_centre = 1.8;
    parameter real k_dd = 0;
    parameter real f_pole = 1e3 from (0:inf);
    parameter real f_cross = 1e5 from (0:inf);

    // wake-up: first-order time constant
    parameter real tau_wake = 2e-6 from (0:inf);

    // pd and trim[3:0]: threshold as a share of vdd, and its width
    parameter real input_share = 0.5 from (0:1);
    parameter real input_width = 0.02 from (0:inf);

    // output resistance: 0.5 ns into the 5 pF load, so that tau_wake alone sets the wake-up
    parameter real r_out = 100 from (0:inf);

    real celsius, dt, vgs5, dvgs, efold_vgs5, efold_dvgs, threshold, bit0, bit1, bit2, bit3;
    real r2_centre, r2_units, current_centre, current, level, vgs5_trim, dvgs_trim, supply, enable, target;
    integer step;

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        dt = celsius - t_centre;
        vgs5 = vgs5_0 + dt * (vgs5_1 + dt * (vgs5_2 + dt * vgs5_3));
        dvgs = dvgs_0 + dt * (dvgs_1 + dt * (dvgs_2 + dt * dvgs_3));
        efold_vgs5 = vgs5_efold_0 + dt * vgs5_efold_1;
        efold_dvgs = dvgs_efold_0 + dt * dvgs_efold_1;

        // R2 in segments: the pins' code, and the code of the fit
        threshold = input_share * V(vdd, vss);
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - threshold) / input_width));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - threshold) / input_width));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - threshold) / input_width));
        bit3 = 0.5 * (1 + tanh((V(trim3, vss) - threshold) / input_width));
        r2_units = r2_fixed + bit0 * r2_trim0 + bit1 * r2_trim1 + bit2 * r2_trim2 + bit3 * r2_trim3;

        // OpenVAF reads a / b % c as a / (b % c), so every bit of the code is bracketed
        r2_centre = r2_fixed + (trim_centre % 2) * r2_trim0 + ((trim_centre / 2) % 2) * r2_trim1
                    + ((trim_centre / 4) % 2) * r2_trim2 + ((trim_centre / 8) % 2) * r2_trim3;

        // core current times one segment, I = V_GS5/R2 + dV_GS/R1, where V_GS5 and dV_GS move
        // with level = ln(I / I_centre). Newton on level from its value with them held. The
        // slopes add about a third to the level, so three steps reach rounding.
        current_centre = vgs5 / r2_centre + dvgs / r1_units;
        level = ln((vgs5 / r2_units + dvgs / r1_units) / current_centre);
        for (step = 0; step < 3; step = step + 1) begin
            current = current_centre * exp(level);
            level = level - (current - (vgs5 + efold_vgs5 * level) / r2_units - (dvgs + efold_dvgs * level) / r1_units)
                            / (current - efold_vgs5 / r2_units - efold_dvgs / r1_units);
        end
        vgs5_trim = vgs5 + efold_vgs5 * level;
        dvgs_trim = dvgs + efold_dvgs * level;

        // supply ripple: (1 + s/w_pole) / (1 + s/w_cross) applied to vdd - vdd_centre
        supply = V(vdd, vss) - vdd_centre;
        I(ripple) <+ V(ripple) - supply - ddt(supply) / (`M_TWO_PI * f_pole)
                     + ddt(V(ripple)) / (`M_TWO_PI * f_cross);

        // enable follows pd smoothly, and awake follows enable with one time constant
        enable = 0.5 * (1 - tanh((V(pd, vss) - threshold) / input_width));
        I(awake) <+ V(awake) - enable + tau_wake * ddt(V(awake));

        target = V(awake) * (n_mirror * r3_units * (vgs5_trim / r2_units + dvgs_trim / r1_units) + k_dd * V(ripple));
        I(vref, vss) <+ (V(vref, vss) - target) / r_out;
    end
endmodule
