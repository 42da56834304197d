// Cerap power entry macro

`include "constants.vams"
`include "disciplines.vams"

module cerap(LA, LB, VRECT, VCORE, VREF, REF_OK, POR_N, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TEST, VSS);
    inout LA, LB, VRECT, VCORE, VREF, REF_OK, POR_N, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TEST, VSS;
    electrical LA, LB, VRECT, VCORE, VREF, REF_OK, POR_N, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TEST, VSS;

    // softplus, written so that neither branch overflows
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // smooth 0 to 1 step at x = 0 over about +-width
    analog function real smoothstep;
        input x, width;
        real x, width;
        begin
            smoothstep = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    // EKV forward current less its reverse current, Vt = threshold - dibl * vds
    analog function real ekv;
        input vgs, vds, ut, spec_a, threshold_v, slope, dibl, theta;
        real vgs, vds, ut, spec_a, threshold_v, slope, dibl, theta;
        real overdrive, forward, reverse;
        begin
            overdrive = vgs - (threshold_v - dibl * vds);
            forward = softplus(overdrive / (2 * slope * ut));
            reverse = softplus((overdrive - slope * vds) / (2 * slope * ut));
            ekv = spec_a * (forward * forward - reverse * reverse) / (1 + theta * 2 * slope * ut * forward);
        end
    endfunction

    // clamp: rail behind the series resistance, string taps and shunt gate
    electrical rail, tap1, tap2, gate;
    // regulator set point after the loop's settling; reset comparator state and delay ramp
    electrical setpoint, good, ramp;

    // clamp string pMOS, one of three
    parameter real string_spec_a = 2e-7 from (0:inf);         // A, Is
    parameter real string_threshold_v = 0.75 from (-inf:inf); // V, Vt
    parameter real string_slope = 1.4 from (0.5:inf);         // n
    parameter real string_theta = 0 from [0:inf);             // 1/V, mobility reduction
    // clamp shunt nMOS, all ten parts
    parameter real shunt_spec_a = 5e-3 from (0:inf);          // A, Is
    parameter real shunt_threshold_v = 0.75 from (-inf:inf);  // V, Vt at zero drain voltage
    parameter real shunt_slope = 1.3 from (0.5:inf);          // n
    parameter real shunt_dibl = 0.02 from [0:inf);            // V/V
    parameter real shunt_theta = 0 from [0:inf);              // 1/V, mobility reduction
    // R3 = Ru (F + 31 - code) and series resistance
    parameter real unit_ohm = 250e3 from (0:inf);             // ohm, Ru, the segment of TRIM0
    parameter real fixed_units = 3.5 from [0:inf);            // F, units that no switch shorts
    parameter real series_ohm = 2 from [0:inf);               // ohm
    parameter real switch0_ohm = 0 from [0:inf);              // ohm, TRIM0 switch when on
    parameter real switch1_ohm = 0 from [0:inf);              // ohm, TRIM1 switch when on
    parameter real switch2_ohm = 0 from [0:inf);              // ohm, TRIM2 switch when on
    parameter real switch3_ohm = 0 from [0:inf);              // ohm, TRIM3 switch when on
    parameter real switch4_ohm = 0 from [0:inf);              // ohm, TRIM4 switch when on
    parameter real trim_threshold_v = 0.6 from (0:inf);       // V, half the core level
    parameter real trim_smooth_v = 0.02 from (0:inf);         // V
    parameter real speedup_f = 2e-12 from [0:inf);            // F, speed-up capacitor, rail to shunt gate
    parameter real overlap_f = 2.3e-12 from [0:inf);          // F, rest of the rail to shunt gate
    parameter real gate_f = 13e-12 from [0:inf);              // F, shunt gate, R3 and limiter sense to VSS

    // limiter
    parameter real limiter_gain = 14 from [0:inf);            // A/A, each sink over the shunt
    parameter real limiter_knee_v = 0.15 from (0:inf);        // V, each sink's drain at which it saturates
    parameter real limiter_supply_ratio = 0.04 from [0:inf);  // A/A, sense and mirror from VRECT over the shunt

    // rectifier
    parameter real rect_on_ohm = 1.5 from (0:inf);            // ohm, coil input to VRECT
    parameter real rect_threshold_v = 0 from [0:inf);         // V
    parameter real ground_on_ohm = 0.8 from (0:inf);          // ohm, VSS to coil input
    parameter real ground_threshold_v = 0 from [0:inf);       // V
    parameter real rect_smooth_v = 5e-4 from (0:inf);         // V, corner of each path at its threshold
    parameter real floor_a = 0.9e-6 from [0:inf);             // A, holds each coil input at VSS

    // regulator
    parameter real ldo_gain = 0.996 from (0:inf);             // V/V, VCORE over VREF
    parameter real ldo_dropout_v = 0.21 from [0:inf);         // V
    parameter real ldo_out_ohm = 0.235 from (0:inf);          // ohm
    parameter real ldo_settle_s = 2.17e-6 from (0:inf);       // s, time constant of the set point
    parameter real ldo_limit_a = 10e-3 from (0:inf);          // A, largest pass current
    parameter real ldo_quiescent_a = 8.15e-6 from [0:inf);    // A, regulator and bias from VRECT
    parameter real ldo_bleed_a = 2.5e-6 from [0:inf);         // A, VCORE to VSS
    parameter real ldo_smooth_v = 1e-4 from (0:inf);          // V

    // enables and reset
    parameter real logic_min_v = 0.9 from [0:inf);            // V, VRECT below which nothing is enabled
    parameter real logic_smooth_v = 0.02 from (0:inf);        // V
    parameter real por_high_ratio = 0.92 from (0:inf);        // VCORE over VREF that starts the delay
    parameter real por_low_ratio = 0.83 from (0:inf);         // VCORE over VREF that asserts reset
    parameter real por_smooth_v = 0.002 from (0:inf);         // V
    parameter real por_compare_s = 1e-6 from (0:inf);         // s, comparator time constant
    parameter real por_delay_s = 50e-6 from (0:inf);          // s, from VCORE good to release
    parameter real por_filter_s = 2e-6 from (0:inf);          // s, VCORE low to reset
    parameter real por_clear_s = 0.2e-6 from (0:inf);         // s, disable to reset
    parameter real por_out_ohm = 10e3 from (0:inf);           // ohm, POR_N output

    real ut, bit0, bit1, bit2, bit3, bit4, r3;
    real rail_v, gate_v, shunt_a, sink_a;
    real alive, run, ref_ok, enable;
    real set_v, headroom_v, target_v, pass_a;
    real trip_v, comparator, good_v, released;
    // state nodes carry their equations as currents on this capacitance
    real state_f;

    analog begin
        ut = `P_K / `P_Q * $temperature;
        state_f = 1e-12;

        // rectifier paths
        I(LA, VRECT) <+ rect_smooth_v / rect_on_ohm * softplus((V(LA, VRECT) - rect_threshold_v) / rect_smooth_v);
        I(LB, VRECT) <+ rect_smooth_v / rect_on_ohm * softplus((V(LB, VRECT) - rect_threshold_v) / rect_smooth_v);
        I(VSS, LA) <+ rect_smooth_v / ground_on_ohm * softplus((V(VSS, LA) - ground_threshold_v) / rect_smooth_v);
        I(VSS, LB) <+ rect_smooth_v / ground_on_ohm * softplus((V(VSS, LB) - ground_threshold_v) / rect_smooth_v);
        I(LA, VSS) <+ floor_a * tanh(V(LA, VSS) / 0.1);
        I(LB, VSS) <+ floor_a * tanh(V(LB, VSS) / 0.1);

        // trim code, a set bit shorts its segment
        bit0 = smoothstep(V(TRIM0, VSS) - trim_threshold_v, trim_smooth_v);
        bit1 = smoothstep(V(TRIM1, VSS) - trim_threshold_v, trim_smooth_v);
        bit2 = smoothstep(V(TRIM2, VSS) - trim_threshold_v, trim_smooth_v);
        bit3 = smoothstep(V(TRIM3, VSS) - trim_threshold_v, trim_smooth_v);
        bit4 = smoothstep(V(TRIM4, VSS) - trim_threshold_v, trim_smooth_v);
        r3 = unit_ohm * (fixed_units + (1 - bit0) + 2 * (1 - bit1) + 4 * (1 - bit2) + 8 * (1 - bit3) + 16 * (1 - bit4))
             + switch0_ohm * bit0 + switch1_ohm * bit1 + switch2_ohm * bit2 + switch3_ohm * bit3 + switch4_ohm * bit4;

        // clamp series resistance
        if (series_ohm > 0)
            I(VRECT, rail) <+ V(VRECT, rail) / series_ohm;
        else
            V(VRECT, rail) <+ 0;

        // string: three diode-connected pMOS, each with its body on its source
        I(rail, tap1) <+ ekv(V(rail, tap1), V(rail, tap1), ut, string_spec_a, string_threshold_v, string_slope, 0, string_theta);
        I(tap1, tap2) <+ ekv(V(tap1, tap2), V(tap1, tap2), ut, string_spec_a, string_threshold_v, string_slope, 0, string_theta);
        I(tap2, gate) <+ ekv(V(tap2, gate), V(tap2, gate), ut, string_spec_a, string_threshold_v, string_slope, 0, string_theta);
        I(gate, VSS) <+ V(gate, VSS) / r3;

        // shunt, its DIBL reading the pin voltage as the relations do
        rail_v = V(VRECT, VSS);
        gate_v = V(gate, VSS);
        shunt_a = ekv(gate_v, rail_v, ut, shunt_spec_a, shunt_threshold_v, shunt_slope, shunt_dibl, shunt_theta);
        I(rail, VSS) <+ shunt_a;
        I(rail, gate) <+ ddt((speedup_f + overlap_f) * V(rail, gate));
        I(gate, VSS) <+ ddt(gate_f * V(gate, VSS));

        // enables: TEST and REF_OK read at half the rail
        alive = smoothstep(rail_v - logic_min_v, logic_smooth_v);
        run = 1 - smoothstep(V(TEST, VSS) - 0.5 * rail_v, logic_smooth_v);
        ref_ok = smoothstep(V(REF_OK, VSS) - 0.5 * rail_v, logic_smooth_v);
        enable = alive * run * ref_ok;

        // limiter: a sink on each coil input follows the shunt, off in test mode
        sink_a = run * limiter_gain * shunt_a;
        I(LA, VSS) <+ sink_a * tanh(V(LA, VSS) / limiter_knee_v);
        I(LB, VSS) <+ sink_a * tanh(V(LB, VSS) / limiter_knee_v);
        I(VRECT, VSS) <+ run * limiter_supply_ratio * shunt_a;

        // regulator: the set point follows VREF with the loop's settling and falls when disabled
        set_v = ldo_gain * V(VREF, VSS);
        I(setpoint, VSS) <+ state_f * (V(setpoint, VSS) - enable * set_v) / ldo_settle_s;
        I(setpoint, VSS) <+ ddt(state_f * V(setpoint, VSS));

        // pass device: sources only, limited, and drops out below the rail
        headroom_v = rail_v - ldo_dropout_v;
        target_v = V(setpoint, VSS) - ldo_smooth_v * softplus((V(setpoint, VSS) - headroom_v) / ldo_smooth_v);
        pass_a = ldo_smooth_v / ldo_out_ohm * softplus((target_v - V(VCORE, VSS)) / ldo_smooth_v);
        pass_a = enable * pass_a / (1 + pass_a / ldo_limit_a);
        I(VRECT, VCORE) <+ pass_a;
        I(VCORE, VSS) <+ enable * ldo_bleed_a * tanh(V(VCORE, VSS) / 0.05);
        I(VRECT, VSS) <+ enable * ldo_quiescent_a;

        // reset comparator, its threshold moved by its own output for the hysteresis
        trip_v = V(VREF, VSS) * (por_high_ratio - (por_high_ratio - por_low_ratio) * V(good, VSS));
        comparator = smoothstep(V(VCORE, VSS) - trip_v, por_smooth_v);
        I(good, VSS) <+ state_f * (V(good, VSS) - comparator) / por_compare_s;
        I(good, VSS) <+ ddt(state_f * V(good, VSS));

        // release delay: charge while good, drain while low, clear while disabled
        // The ramp is an RC state, so it crosses half way after por_delay_s at a time
        // constant of por_delay_s / ln 2.
        good_v = V(good, VSS);
        I(ramp, VSS) <+ -state_f * enable * good_v * (1 - V(ramp, VSS)) * `M_LN2 / por_delay_s;
        I(ramp, VSS) <+ state_f * (1 - good_v) * V(ramp, VSS) * `M_LN2 / por_filter_s;
        I(ramp, VSS) <+ state_f * (1 - enable) * V(ramp, VSS) / por_clear_s;
        I(ramp, VSS) <+ ddt(state_f * V(ramp, VSS));

        // POR_N output stage on VCORE
        released = enable * smoothstep(V(ramp, VSS) - 0.5, 0.02);
        I(VCORE, POR_N) <+ released * V(VCORE, POR_N) / por_out_ohm;
        I(POR_N, VSS) <+ (1 - released) * V(POR_N, VSS) / por_out_ohm;
    end
endmodule
