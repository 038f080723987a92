// Lonket channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lonket_channel(vdd, vss, vref, b0, b1, b2, b3, b4, b5, b6, inj, rst, rate0, rate1, in, out, vdac, ovl);
    inout vdd, vss, vref, b0, b1, b2, b3, b4, b5, b6, inj, rst, rate0, rate1, in, out, vdac, ovl;
    electrical vdd, vss, vref, b0, b1, b2, b3, b4, b5, b6, inj, rst, rate0, rate1, in, out, vdac, ovl;
    electrical bottom, charge, lagged, noise;

    // test-charge DAC, bit weights as fractions of vref
    parameter real weight0 = 1.0 / 128 from (0:inf);
    parameter real weight1 = 2.0 / 128 from (0:inf);
    parameter real weight2 = 4.0 / 128 from (0:inf);
    parameter real weight3 = 8.0 / 128 from (0:inf);
    parameter real weight4 = 16.0 / 128 from (0:inf);
    parameter real weight5 = 32.0 / 128 from (0:inf);
    parameter real weight6 = 64.0 / 128 from (0:inf);
    parameter real dac_offset = 0.0;

    // injection
    parameter real c_inj = 2.0e-12 from (0:inf);
    parameter real q_switch = 0.0;
    parameter real r_switch = 2.0e3 from (0:inf);

    // charge amplifier
    parameter real charge_gain = 1.246e11 from (0:inf);
    parameter real rise_time = 40e-9 from (0:inf);
    parameter real decay_rate = 260.0 from (0:inf);
    parameter real decay_voltage = 0.026 from (0:inf);

    // charge gain and decay law at rate 1, 2 and 3, with 2, 4 and 8 feedback copies
    parameter real charge_gain1 = charge_gain from (0:inf);
    parameter real charge_gain2 = charge_gain from (0:inf);
    parameter real charge_gain3 = charge_gain from (0:inf);
    parameter real decay_rate1 = 520.0 from (0:inf);
    parameter real decay_voltage1 = 0.026 from (0:inf);
    parameter real decay_rate2 = 1040.0 from (0:inf);
    parameter real decay_voltage2 = 0.026 from (0:inf);
    parameter real decay_rate3 = 2080.0 from (0:inf);
    parameter real decay_voltage3 = 0.026 from (0:inf);
    parameter real v_rest = 0.3;
    parameter real r_input = 100.0 from (0:inf);
    parameter real reset_offset = 0.75e-3;
    parameter real reset_time = 50e-9 from (0:inf);
    parameter real out_headroom = 0.05 from [0:inf);
    parameter real top_width = 0.01 from (0:inf);

    // overload comparator
    parameter real v_overload = 0.65;
    parameter real overload_width = 0.002 from (0:inf);

    // noise at the 1 us CR-RC
    parameter real enc = 850.0 from [0:inf);
    parameter real shaper_tau = 1e-6 from (0:inf);

    // logic input edge width
    parameter real logic_width = 0.02 from (0:inf);

    real threshold, bit0, bit1, bit2, bit3, bit4, bit5, bit6;
    real on_ground, resetting, level, excess, i_charge, q_plate, density;
    real ceiling, over, held, level_out;
    real rate_low, rate_high, setting0, setting1, setting2, setting3, gain, rate, knee;

    analog function real asserted;
        input value, threshold, width;
        real value, threshold, width;
        asserted = 0.5 * (1 + tanh((value - threshold) / (2 * width)));
    endfunction

    analog begin
        // inputs from logic at half supply
        threshold = V(vdd, vss) / 2;
        bit0 = asserted(V(b0, vss), threshold, logic_width);
        bit1 = asserted(V(b1, vss), threshold, logic_width);
        bit2 = asserted(V(b2, vss), threshold, logic_width);
        bit3 = asserted(V(b3, vss), threshold, logic_width);
        bit4 = asserted(V(b4, vss), threshold, logic_width);
        bit5 = asserted(V(b5, vss), threshold, logic_width);
        bit6 = asserted(V(b6, vss), threshold, logic_width);
        on_ground = asserted(V(inj, vss), threshold, logic_width);
        resetting = asserted(V(rst, vss), threshold, logic_width);

        // rate setting, static
        rate_low = asserted(V(rate0, vss), threshold, logic_width);
        rate_high = asserted(V(rate1, vss), threshold, logic_width);
        setting0 = (1 - rate_low) * (1 - rate_high);
        setting1 = rate_low * (1 - rate_high);
        setting2 = (1 - rate_low) * rate_high;
        setting3 = rate_low * rate_high;
        gain = setting0 * charge_gain + setting1 * charge_gain1 + setting2 * charge_gain2
                + setting3 * charge_gain3;
        rate = setting0 * decay_rate + setting1 * decay_rate1 + setting2 * decay_rate2 + setting3 * decay_rate3;
        knee = setting0 * decay_voltage + setting1 * decay_voltage1 + setting2 * decay_voltage2
                + setting3 * decay_voltage3;

        // DAC level
        level = dac_offset + V(vref, vss) * (weight0 * bit0 + weight1 * bit1 + weight2 * bit2
                + weight3 * bit3 + weight4 * bit4 + weight5 * bit5 + weight6 * bit6);
        V(vdac, vss) <+ level;

        // bottom plate, on vdac while inj is low and on vss while it is high
        I(bottom, vss) <+ ((1 - on_ground) * (V(bottom, vss) - level) + on_ground * V(bottom, vss)) / r_switch;

        // Charge that raises the output. The input sits at v_rest, so the
        // injection capacitor moves charge as its bottom plate moves.
        I(in, vss) <+ (V(in, vss) - v_rest) / r_input;
        i_charge = (v_rest - V(in, vss)) / r_input;
        q_plate = c_inj * V(bottom, vss) - q_switch * on_ground;

        // Integrator in output volts:
        //   dv/dt = G i - D (1 - exp(-v / Vd)) - s_rst v / t_rst - V_rst ds_rst/dt
        // The feedback device with its gate follower discharges at a fixed
        // current for large steps and like a resistor for small ones. G, D
        // and Vd are those of the rate setting. The reset switch leaves V_rst
        // behind as it opens.
        // The rate lines are static, so the gain is taken inside ddt to keep
        // the plate's charge a plain capacitance for the simulator.
        excess = V(charge, vss);
        I(charge, vss) <+ ddt(excess + gain * q_plate) - gain * i_charge
                + rate * (1 - limexp(-excess / knee))
                + resetting * excess / reset_time
                + reset_offset * ddt(resetting);

        // Output held under the supply. The integrator keeps the whole charge,
        // so an overload holds the output at its top until the feedback or the
        // reset has removed the excess. The soft minimum is smooth for Newton.
        ceiling = V(vdd, vss) - out_headroom - v_rest;
        over = (excess - ceiling) / top_width;
        held = excess - top_width * (max(over, 0) + ln(1 + exp(-abs(over))));

        // output settling, 10 to 90 % in rise_time
        I(lagged, vss) <+ V(lagged, vss) - held + rise_time / ln(9.0) * ddt(V(lagged, vss));

        // Output noise. White noise of density S gives S / (8 tau) rms after
        // the CR-RC, and one electron peaks at G q / e there.
        density = 8 * shaper_tau * pow(enc * `P_Q * charge_gain / `M_E, 2);
        I(noise, vss) <+ V(noise, vss) + white_noise(density, "amplifier");

        level_out = v_rest + V(lagged, vss) + V(noise, vss);
        V(out, vss) <+ level_out;

        // overload flag at logic levels
        V(ovl, vss) <+ V(vdd, vss) * asserted(level_out, v_overload, overload_width);
    end
endmodule
