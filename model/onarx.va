// ----------------------------------------------------------------------------
// onarx.va: behavioural model of the front end
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// The sink gates are pins so that a deck can give them node sets and read them.
module onarx(ina, inb, outp, outn, gate_a, gate_b, vss);
    inout ina, inb, outp, outn, gate_a, gate_b, vss;
    electrical ina, inb, outp, outn, gate_a, gate_b, vss;
    electrical vo_a, x1_a, x2_a;
    electrical vo_b, x1_b, x2_b;
    electrical xo;

    // ============================================================================
    // Codes
    // ============================================================================
    (*type="instance"*) parameter integer trim_a   = 8 from [0:15];
    (*type="instance"*) parameter integer trim_b   = 8 from [0:15];
    (*type="instance"*) parameter integer dac_code = 0 from [0:31];
    (*type="instance"*) parameter integer dac_sel  = 0 from [0:1];
    (*type="instance"*) parameter integer test     = 0 from [0:1];
    (*type="instance"*) parameter integer fast     = 0 from [0:1];
    (*type="instance"*) parameter integer high     = 0 from [0:1];

    // ============================================================================
    // Fitted parameters
    // ============================================================================
    // Every fitted parameter defaults outside its range, so a model card that
    // leaves one out stops the simulator instead of running on a guess.

    // bias levels
    parameter real vref     = 0 from (0:inf);
    parameter real v_park   = 0 from (0:inf);
    parameter real vcm_out  = 0 from (0:inf);

    // op-amp of each half, A(s) = A0 (1 + s tz) / ((1 + s/p1)(1 + s/p2))
    parameter real a0_a     = 0 from (0:inf);
    parameter real p1_a     = 0 from (0:inf);    // Hz
    parameter real p2_a     = 0 from (0:inf);    // Hz
    parameter real tz_a     = -1 from (-inf:inf) exclude -1;
    parameter real v_low_a  = -1 from [0:inf);
    parameter real v_high_a = 0 from (0:inf);
    parameter real a0_b     = 0 from (0:inf);
    parameter real p1_b     = 0 from (0:inf);
    parameter real p2_b     = 0 from (0:inf);
    parameter real tz_b     = -1 from (-inf:inf) exclude -1;
    parameter real v_low_b  = -1 from [0:inf);
    parameter real v_high_b = 0 from (0:inf);

    // feedback and input, Rf = r_base + each segment left in or its switch.
    // Cf and Cin are their values at code 8, moved by each unit left in and
    // each switch turned on; a card without the four steps keeps them fixed.
    parameter real r_base_a   = 0 from (0:inf);
    parameter real r_unit_a   = 0 from (0:inf);
    parameter real r_switch_a = -1 from [0:inf);
    parameter real cf_a       = -1 from (-inf:inf) exclude -1;
    parameter real cin_a      = 0 from (0:inf);
    parameter real cf_unit_a    = 0 from (-inf:inf);
    parameter real cf_switch_a  = 0 from (-inf:inf);
    parameter real cin_unit_a   = 0 from (-inf:inf);
    parameter real cin_switch_a = 0 from (-inf:inf);
    parameter real r_base_b   = 0 from (0:inf);
    parameter real r_unit_b   = 0 from (0:inf);
    parameter real r_switch_b = -1 from [0:inf);
    parameter real cf_b       = -1 from (-inf:inf) exclude -1;
    parameter real cin_b      = 0 from (0:inf);
    parameter real cf_unit_b    = 0 from (-inf:inf);
    parameter real cf_switch_b  = 0 from (-inf:inf);
    parameter real cin_unit_b   = 0 from (-inf:inf);
    parameter real cin_switch_b = 0 from (-inf:inf);

    // sink, exponential below its dark point, a cubic from there to the lit
    // point and straight beyond it. A card without c_sink and dv_lit keeps
    // the quadratic law of the first model, so these two alone have
    // defaults; the bench checks that its own card sets every parameter.
    parameter real vg_dark_a = 0 from (0:inf);
    parameter real i_dark_a  = 0 from (0:inf);
    parameter real gm_sink_a = 0 from (0:inf);
    parameter real k_sink_a  = -1 from (-inf:inf) exclude -1;
    parameter real c_sink_a  = 0 from (-inf:inf);
    parameter real dv_lit_a  = 0 from [0:inf);
    parameter real vg_dark_b = 0 from (0:inf);
    parameter real i_dark_b  = 0 from (0:inf);
    parameter real gm_sink_b = 0 from (0:inf);
    parameter real k_sink_b  = -1 from (-inf:inf) exclude -1;
    parameter real c_sink_b  = 0 from (-inf:inf);
    parameter real dv_lit_b  = 0 from [0:inf);

    // DC-restore integrator, its output conductance and the park switch
    parameter real vo_dark_a = 0 from (0:inf);
    parameter real gm_int_a  = 0 from (0:inf);
    parameter real g_out_a   = 0 from (0:inf);
    parameter real c_int_a   = 0 from (0:inf);
    parameter real i_up_a    = 0 from (0:inf);
    parameter real i_down_a  = 0 from (0:inf);
    parameter real g_park_a  = 0 from (0:inf);
    parameter real vo_dark_b = 0 from (0:inf);
    parameter real gm_int_b  = 0 from (0:inf);
    parameter real g_out_b   = 0 from (0:inf);
    parameter real c_int_b   = 0 from (0:inf);
    parameter real i_up_b    = 0 from (0:inf);
    parameter real i_down_b  = 0 from (0:inf);
    parameter real g_park_b  = 0 from (0:inf);

    // fast acquisition: a current into the gate while the TIA output is
    // under v_boost_low, out of it while over v_boost_high
    parameter real i_boost_up_a   = 0 from (0:inf);
    parameter real i_boost_down_a = 0 from (0:inf);
    parameter real v_boost_low_a  = 0 from (0:inf);
    parameter real v_boost_high_a = 0 from (0:inf);
    parameter real i_boost_up_b   = 0 from (0:inf);
    parameter real i_boost_down_b = 0 from (0:inf);
    parameter real v_boost_low_b  = 0 from (0:inf);
    parameter real v_boost_high_b = 0 from (0:inf);

    // high-ambient range: a second sink g w softplus((V(gate) - vt) / w)
    parameter real vt_range_a = 0 from (0:inf);
    parameter real g_range_a  = 0 from (0:inf);
    parameter real w_range_a  = 0 from (0:inf);
    parameter real vt_range_b = 0 from (0:inf);
    parameter real g_range_b  = 0 from (0:inf);
    parameter real w_range_b  = 0 from (0:inf);

    // output stage, signed gain (the PMOS pair inverts) and one pole
    parameter real ad    = 0 from (-inf:inf) exclude 0;
    parameter real f_out = 0 from (0:inf);     // Hz

    // test DAC, code x lsb x (1 + error) into the selected input
    parameter real lsb       = 0 from (0:inf);
    parameter real dac_err_a = -1 from (-1:inf);
    parameter real dac_err_b = -1 from (-1:inf);

    // ============================================================================
    // Functions
    // ============================================================================
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    // Bends over 20 mV at each end, far sharper than any swing the benches read.
    analog function real clip;
        input x, low, high;
        real x, low, high;
        begin
            clip = low + 0.02 * softplus((x - low) / 0.02) - 0.02 * softplus((x - high) / 0.02);
        end
    endfunction

    // Slew-limited transconductance, gm at zero and its own limit on each side.
    analog function real limit;
        input i, up, down;
        real i, up, down;
        begin
            if (i >= 0)
                limit = up * tanh(i / up);
            else
                limit = down * tanh(i / down);
        end
    endfunction

    analog function real logistic;
        input x;
        real x;
        begin
            logistic = 1 / (1 + exp(min(max(-x, -80), 80)));
        end
    endfunction

    // The boost's trip is 5 mV wide at each edge of its window.
    analog function real boost;
        input vo, up, down, low, high;
        real vo, up, down, low, high;
        begin
            boost = up * logistic((low - vo) / 0.005) - down * logistic((vo - high) / 0.005);
        end
    endfunction

    analog function real sink;
        input dv, i_dark, gm, k, c, step;
        real dv, i_dark, gm, k, c, step;
        begin
            if (dv < 0)
                sink = i_dark * exp(max(gm * dv / i_dark, -80));
            else if (step > 0 && dv > step)
                sink = i_dark + step * (gm + step * (k + step * c))
                       + (gm + step * (2 * k + 3 * c * step)) * (dv - step);
            else
                sink = i_dark + dv * (gm + dv * (k + dv * c));
        end
    endfunction

    analog function real feedback;
        input code, r_base, r_unit, r_switch;
        integer code;
        real r_base, r_unit, r_switch;
        integer bit;
        begin
            feedback = r_base;
            for (bit = 0; bit < 4; bit = bit + 1) begin
                if ((code >> bit) % 2)
                    feedback = feedback + (1 << bit) * r_unit;
                else
                    feedback = feedback + r_switch;
            end
        end
    endfunction

    // Units left in (the code itself) and switches on, counted from code 8.
    analog function real segments;
        input code, at_nominal, unit, switch;
        integer code;
        real at_nominal, unit, switch;
        integer bit, on;
        begin
            on = 0;
            for (bit = 0; bit < 4; bit = bit + 1)
                if (!((code >> bit) % 2))
                    on = on + 1;
            segments = at_nominal + (code - 8) * unit + (on - 3) * switch;
        end
    endfunction

    real rf_a, rf_b, cf_code_a, cf_code_b, cin_code_a, cin_code_b, vod;

    analog begin
        rf_a = feedback(trim_a, r_base_a, r_unit_a, r_switch_a);
        rf_b = feedback(trim_b, r_base_b, r_unit_b, r_switch_b);
        cf_code_a = segments(trim_a, cf_a, cf_unit_a, cf_switch_a);
        cf_code_b = segments(trim_b, cf_b, cf_unit_b, cf_switch_b);
        cin_code_a = segments(trim_a, cin_a, cin_unit_a, cin_switch_a);
        cin_code_b = segments(trim_b, cin_b, cin_unit_b, cin_switch_b);

        // ---------------------------------------------------------------- half A
        I(x1_a, vss) <+ V(x1_a, vss) - clip(a0_a * (vref - V(ina, vss)), v_low_a - vref, v_high_a - vref);
        I(x1_a, vss) <+ ddt(V(x1_a, vss)) / (`M_TWO_PI * p1_a);
        I(x2_a, vss) <+ V(x2_a, vss) - V(x1_a, vss) - tz_a * ddt(V(x1_a, vss));
        I(x2_a, vss) <+ ddt(V(x2_a, vss)) / (`M_TWO_PI * p2_a);
        V(vo_a, vss) <+ vref + V(x2_a, vss);

        I(vo_a, ina) <+ V(vo_a, ina) / rf_a + cf_code_a * ddt(V(vo_a, ina));
        I(ina, vss) <+ cin_code_a * ddt(V(ina, vss));
        I(ina, vss) <+ sink(V(gate_a, vss) - vg_dark_a, i_dark_a, gm_sink_a, k_sink_a,
                            c_sink_a, dv_lit_a);
        if (high)
            I(ina, vss) <+ g_range_a * w_range_a * softplus((V(gate_a, vss) - vt_range_a) / w_range_a);

        I(gate_a, vss) <+ c_int_a * ddt(V(gate_a, vss));
        if (test)
            I(gate_a, vss) <+ g_park_a * (V(gate_a, vss) - v_park);
        else begin
            I(gate_a, vss) <+ -limit(gm_int_a * (vo_dark_a - V(vo_a, vss)), i_up_a, i_down_a);
            I(gate_a, vss) <+ g_out_a * (V(gate_a, vss) - v_park);
            if (fast)
                I(gate_a, vss) <+ -boost(V(vo_a, vss), i_boost_up_a, i_boost_down_a,
                                          v_boost_low_a, v_boost_high_a);
        end

        // ---------------------------------------------------------------- half B
        I(x1_b, vss) <+ V(x1_b, vss) - clip(a0_b * (vref - V(inb, vss)), v_low_b - vref, v_high_b - vref);
        I(x1_b, vss) <+ ddt(V(x1_b, vss)) / (`M_TWO_PI * p1_b);
        I(x2_b, vss) <+ V(x2_b, vss) - V(x1_b, vss) - tz_b * ddt(V(x1_b, vss));
        I(x2_b, vss) <+ ddt(V(x2_b, vss)) / (`M_TWO_PI * p2_b);
        V(vo_b, vss) <+ vref + V(x2_b, vss);

        I(vo_b, inb) <+ V(vo_b, inb) / rf_b + cf_code_b * ddt(V(vo_b, inb));
        I(inb, vss) <+ cin_code_b * ddt(V(inb, vss));
        I(inb, vss) <+ sink(V(gate_b, vss) - vg_dark_b, i_dark_b, gm_sink_b, k_sink_b,
                            c_sink_b, dv_lit_b);
        if (high)
            I(inb, vss) <+ g_range_b * w_range_b * softplus((V(gate_b, vss) - vt_range_b) / w_range_b);

        I(gate_b, vss) <+ c_int_b * ddt(V(gate_b, vss));
        if (test)
            I(gate_b, vss) <+ g_park_b * (V(gate_b, vss) - v_park);
        else begin
            I(gate_b, vss) <+ -limit(gm_int_b * (vo_dark_b - V(vo_b, vss)), i_up_b, i_down_b);
            I(gate_b, vss) <+ g_out_b * (V(gate_b, vss) - v_park);
            if (fast)
                I(gate_b, vss) <+ -boost(V(vo_b, vss), i_boost_up_b, i_boost_down_b,
                                          v_boost_low_b, v_boost_high_b);
        end

        // ---------------------------------------------------------------- test DAC
        if (test && dac_sel == 0)
            I(vss, ina) <+ dac_code * lsb * (1 + dac_err_a);
        if (test && dac_sel == 1)
            I(vss, inb) <+ dac_code * lsb * (1 + dac_err_b);

        // ---------------------------------------------------------------- output stage
        I(xo, vss) <+ V(xo, vss) - ad * V(vo_a, vo_b);
        I(xo, vss) <+ ddt(V(xo, vss)) / (`M_TWO_PI * f_out);
        vod = V(xo, vss);
        V(outp, vss) <+ vcm_out + vod / 2;
        V(outn, vss) <+ vcm_out - vod / 2;
    end
endmodule
