`include "disciplines.vams"
`include "constants.vams"

// source and input pad
module channel_pad(src, core);
    inout src, core;
    electrical src, core, pin;

    parameter real r_source = 10e3 from (0:inf);
    parameter real r_series = 500 from (0:inf);
    parameter real c_pin = 0.5e-12 from [0:inf);
    parameter real c_pin_slope = 0;
    parameter real c_core = 0.1e-12 from [0:inf);
    parameter real c_core_slope = 0;
    parameter real v_mid = 0.5;

    analog begin
        I(src, pin) <+ V(src, pin) / r_source;
        I(pin, core) <+ V(pin, core) / r_series;

        // junction capacitance, linear in voltage about mid-range
        I(pin) <+ ddt(c_pin * V(pin) + 0.5 * c_pin_slope * (V(pin) - v_mid) * (V(pin) - v_mid));
        I(core) <+ ddt(c_core * V(core) + 0.5 * c_core_slope * (V(core) - v_mid) * (V(core) - v_mid));
    end
endmodule

// pass switch
module channel_switch(a, b, ctrl);
    inout a, b;
    input ctrl;
    electrical a, b, ctrl;

    parameter real k = 10e-3 from (0:inf);
    parameter real vt = 0.5;
    parameter real slope = 0.03 from (0:inf);
    parameter real c_charge_a = 0 from [0:inf);
    parameter real v_charge_a = 0.5;
    parameter real c_charge_b = 0 from [0:inf);
    parameter real v_charge_b = 0.5;
    parameter real g_off = 1e-12 from [0:inf);

    real v_channel, overdrive, drive, charge_a, charge_b;

    analog begin
        // overdrive made smooth, so the switch opens and closes with its control voltage
        v_channel = 0.5 * (V(a) + V(b));
        overdrive = V(ctrl) - v_channel - vt;
        drive = slope * ln(1 + exp(overdrive / slope));
        I(a, b) <+ (k * drive + g_off) * V(a, b);

        // charge given to each side as the switch closes: the channel's own, the middle node
        // emptying from its off level and the dummy's, each falling linearly with the level
        charge_a = c_charge_a * slope * ln(1 + exp((V(ctrl) - v_channel - v_charge_a) / slope));
        charge_b = c_charge_b * slope * ln(1 + exp((V(ctrl) - v_channel - v_charge_b) / slope));
        I(a) <+ ddt(-charge_a);
        I(b) <+ ddt(-charge_b);
        I(ctrl) <+ ddt(charge_a + charge_b);
    end
endmodule

// unity-gain follower
module channel_buffer(inp, out, noise);
    inout inp, out;
    input noise;
    electrical inp, out, noise, stage1, stage2, stage3, tail, bias;

    parameter real ugf = 20e6 from (0:inf);
    parameter real gain = 1e4 from (1:inf);
    parameter real f_zero = 20e6 from (0:inf);
    parameter real f2 = 60e6 from (0:inf);
    parameter real f3 = 1e9 from (0:inf);
    parameter real slew_up = 10e6 from (0:inf);
    parameter real slew_down = 10e6 from (0:inf);
    parameter real offset = 0;
    parameter real r_out = 1e3 from (0:inf);
    parameter real c_input = 0.07e-12 from [0:inf);
    parameter real c_gate = 0.6e-12 from [0:inf);
    parameter real c_stage = 1e-12 from (0:inf);
    parameter real v_ov = 0.1 from (0:inf);
    parameter real tau_tail = 0 from [0:inf);
    parameter real bias_coupling = 0 from [0:inf);
    parameter real tau_bias = 200e-9 from (0:inf);
    parameter real i_unit = 1e-6 from (0:inf);

    real error, scale, limit, current, v_lin, gm, cutoff, over_p, over_n, supply;

    // ln(1 + exp(x)), written so that it cannot overflow
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog begin
        // first stage, saturating at the slewing current
        // the current moves between its rising and falling limits over 10 mV of error
        error = V(inp) + V(noise) + offset - V(out);
        scale = c_stage * 0.5 * (slew_up + slew_down);
        limit = scale + 0.5 * c_stage * (slew_up - slew_down) * tanh(error / 0.01);
        gm = 2 * `M_PI * ugf * c_stage;
        v_lin = scale / gm;
        current = limit * tanh(error / v_lin);
        I(stage1) <+ -current + V(stage1) * gm / gain + ddt(c_stage * V(stage1));

        // compensation zero, second and third poles
        I(stage2) <+ V(stage2) - V(stage1) + ddt(V(stage2) / (2 * `M_PI * f2) - V(stage1) / (2 * `M_PI * f_zero));
        I(stage3) <+ V(stage3) - V(stage2) + ddt(V(stage3) / (2 * `M_PI * f3));

        // output stage
        I(out) <+ (V(out) - V(stage3)) / r_out;

        // input pair: each half carries (overdrive / v_ov)^2 / 2 of the tail current, its overdrive taken
        // from the common source node tail (a threshold below the real one) to its gate, cut off smoothly
        cutoff = 0.05 * v_ov;
        over_p = cutoff * softplus((V(tail) - V(inp)) / cutoff);
        over_n = cutoff * softplus((V(tail) - V(out)) / cutoff);

        // the tail current changes while the bias line recovers from the tail's swing: bias follows the
        // tail's level with the line's time constant, and the part of the swing it has not yet followed
        // moves the pair's overdrive against it by bias_coupling per volt (up as the tail falls)
        I(bias) <+ V(bias) - V(tail) + ddt(tau_bias * V(bias));
        supply = 1 - 2 * bias_coupling / v_ov * (V(tail) - V(bias));

        // the tail current, less what the two halves carry, charges the node, whose capacitance over the
        // tail current is 2 tau_tail / v_ov; currents on tail are in units of the tail current, i_unit
        I(tail) <+ i_unit * ((over_p * over_p + over_n * over_n) / (2 * v_ov * v_ov) - supply)
                 + ddt(i_unit * 2 * tau_tail / v_ov * V(tail));

        // the input's own capacitance and the gate charge of the half on inp
        I(inp) <+ ddt(c_input * V(inp) + c_gate * (V(inp) - V(tail)));
    end
endmodule
