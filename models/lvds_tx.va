// =============================================================================
// lvds_tx.va    Behavioural model of the LVDS driver lvds_tx
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

// The last terminal is the sense node vcms, which the benches' nodesets name
// inside the subcircuit
module lvds_tx_va(vdd, vss, inp, inn, ibias, vref, outp, outn, vcms);
    inout vdd, vss, inp, inn, ibias, vref, outp, outn, vcms;
    electrical vdd, vss, inp, inn, ibias, vref, outp, outn, vcms;
    electrical gate, first, second, third, fourth, early, late, top, bottom, window;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // Reference and tail
    parameter real vdd_nominal       = 3.3     from (0:inf);
    parameter real temp_nominal      = 27.0;
    parameter real bias_resistance   = 8.8e3   from (0:inf);
    parameter real tail_ratio        = 36.0    from (0:inf);
    parameter real tail_vdd_slope    = 0.0;
    parameter real tail_temp_slope   = 0.0;

    // Supply current
    parameter real supply_rest_ratio = 0.0;
    parameter real switch_charge_cap = 0.0     from [0:inf);

    // Output impedance
    parameter real sense_resistance  = 2.7e3   from (0:inf);
    parameter real sense_temp_slope  = 0.0;
    parameter real branch_resistance = 600.0   from (0:inf);
    parameter real branch_cap        = 3.0e-12 from (0:inf);
    parameter real pin_cap           = 0.5e-12 from [0:inf);

    // Common-mode feedback
    parameter real cm_resistance     = 3.0e3   from (0:inf);
    parameter real top_gm            = 7.0e-3  from (0:inf);
    parameter real ota_gm            = 1.0e-4  from (0:inf);
    parameter real ota_resistance    = 1.0e6   from (0:inf);
    parameter real miller_cap        = 1.0e-12 from (0:inf);

    // Predriver and switches
    parameter real input_scale       = 0.05    from (0:inf);
    parameter real predriver_delay   = 200e-12 from (0:inf);
    parameter real switch_edge       = 30e-12  from (0:inf);
    parameter real switch_skew       = 0.0     from [0:inf);
    parameter real ramp_gain         = 20.0    from (0:inf);
    parameter real slicer_width      = 0.05    from (0:inf);
    parameter real kick_charge       = 0.0;
    parameter real kick_edge_slope   = 0.0;
    parameter real kick_vdd_slope    = 0.0;
    parameter real kick_temp_slope   = 0.0;
    parameter real input_window      = 0.5     from (0:inf);
    parameter real polarity          = 1.0     from [-1:1];

    // Slew of a ramp towards its target. The small linear part keeps its node
    // from floating in Newton's steps while the tanh is saturated.
    analog function real ramp;
        input target, level, delay;
        real target, level, delay;
        ramp = (tanh(ramp_gain * (target - level)) + 0.01 * (target - level)) / delay;
    endfunction

    real supply, temp_delta, iref, itail, rsense, top_ref, top_current, common, on_high, on_low;
    real stage_delay, early_delay, late_delay, first_rate, second_rate, third_rate, fourth_rate;
    real early_rate, late_rate;
    real early_gain, late_gain, early_turn, late_turn, position, rate, input_edge, kick;

    analog begin
        supply     = V(vdd, vss);
        temp_delta = $temperature - `P_CELSIUS0 - temp_nominal;

        // ---------------------------------------------------------------------
        // Reference and tail
        // ---------------------------------------------------------------------
        I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
        iref  = max(V(ibias, vss), 0.0) / bias_resistance;
        itail = tail_ratio * iref * (1.0 + tail_vdd_slope * (supply - vdd_nominal))
                * (1.0 + tail_temp_slope * temp_delta);

        // ---------------------------------------------------------------------
        // Predriver
        // ---------------------------------------------------------------------
        // OpenVAF compiles no delay operator, so sliced ramps make the
        // predriver. Each slews from -1 to +1 in twice its delay and crosses
        // zero one delay after the stage before, and four short ones keep
        // each ramp within a UI. Two last ramps, one the skew after the
        // other, each steer half of the current through a tanh that takes
        // the edge's width, and their mean crossing is the delay.
        early_delay = 2.0 * switch_edge;
        late_delay  = early_delay + switch_skew;
        stage_delay = max(0.25 * (predriver_delay - 0.5 * switch_skew - early_delay), 1e-13);
        first_rate  = ramp(tanh(V(inp, inn) / input_scale), V(first, vss), stage_delay);
        second_rate = ramp(tanh(V(first, vss) / slicer_width), V(second, vss), stage_delay);
        third_rate  = ramp(tanh(V(second, vss) / slicer_width), V(third, vss), stage_delay);
        fourth_rate = ramp(tanh(V(third, vss) / slicer_width), V(fourth, vss), stage_delay);
        early_rate  = ramp(tanh(V(fourth, vss) / slicer_width), V(early, vss), early_delay);
        late_rate   = ramp(tanh(V(fourth, vss) / slicer_width), V(late, vss), late_delay);
        I(first, vss)  <+ ddt(1e-12 * V(first, vss)) - 1e-12 * first_rate;
        I(second, vss) <+ ddt(1e-12 * V(second, vss)) - 1e-12 * second_rate;
        I(third, vss)  <+ ddt(1e-12 * V(third, vss)) - 1e-12 * third_rate;
        I(fourth, vss) <+ ddt(1e-12 * V(fourth, vss)) - 1e-12 * fourth_rate;
        I(early, vss)  <+ ddt(1e-12 * V(early, vss)) - 1e-12 * early_rate;
        I(late, vss)   <+ ddt(1e-12 * V(late, vss)) - 1e-12 * late_rate;
        early_gain = early_delay / switch_edge;
        late_gain  = late_delay / switch_edge;
        early_turn = tanh(early_gain * V(early, vss));
        late_turn  = tanh(late_gain * V(late, vss));
        position = polarity * 0.5 * (early_turn / tanh(early_gain) + late_turn / tanh(late_gain));
        rate     = 0.5 * (abs(early_rate) * early_gain * (1.0 - early_turn * early_turn) / tanh(early_gain)
                        + abs(late_rate) * late_gain * (1.0 - late_turn * late_turn) / tanh(late_gain));

        // ---------------------------------------------------------------------
        // Switched tail current
        // ---------------------------------------------------------------------
        // The tail is taken in equal halves from both pins and the switches
        // steer the whole of it from the low pin into the high one.
        I(outp, vss)  <+ 0.5 * itail;
        I(outn, vss)  <+ 0.5 * itail;
        I(outn, outp) <+ itail * position;

        // Charge drawn from both pins at each crossing of the switches. It
        // grows with the inputs' edge, which the window node finds as the
        // time in ns that the inputs spend within the window, held with a
        // leak of ten predriver delays and read one delay later.
        I(window, vss) <+ ddt(1e-12 * V(window, vss)) + 1e-12 * V(window, vss) / (10.0 * predriver_delay)
                          - 1e-3 * (1.0 - pow(tanh(V(inp, inn) / input_window), 2));
        input_edge = 1e-9 * V(window, vss) * exp(0.1) * supply / input_window;
        kick = (kick_charge + kick_edge_slope * input_edge)
               * exp(kick_vdd_slope * (supply - vdd_nominal) + kick_temp_slope * temp_delta);
        I(outp, vss) <+ 0.375 * kick * (1.0 - position * position) * rate;
        I(outn, vss) <+ 0.375 * kick * (1.0 - position * position) * rate;

        // ---------------------------------------------------------------------
        // Output impedance
        // ---------------------------------------------------------------------
        rsense = sense_resistance * (1.0 + sense_temp_slope * temp_delta);
        I(outp, vcms)  <+ V(outp, vcms) / rsense;
        I(outn, vcms)  <+ V(outn, vcms) / rsense;

        // The pins' own differential admittance beside the sense pair runs
        // through the on switches into the top and tail nodes. Each node
        // follows the switches, so a transition moves it from one pin to the
        // other without charging it, as the tail nodes do in the block.
        on_high = 0.5 * (1.0 + position) / (0.5 * branch_resistance);
        on_low  = 0.5 * (1.0 - position) / (0.5 * branch_resistance);
        I(outp, top)    <+ on_high * V(outp, top);
        I(outn, top)    <+ on_low * V(outn, top);
        I(outn, bottom) <+ on_high * V(outn, bottom);
        I(outp, bottom) <+ on_low * V(outp, bottom);
        I(top, vss)     <+ ddt(2.0 * branch_cap * V(top, vss));
        I(bottom, vss)  <+ ddt(2.0 * branch_cap * V(bottom, vss));
        I(outp, vss)    <+ ddt(pin_cap * V(outp, vss));
        I(outn, vss)    <+ ddt(pin_cap * V(outn, vss));

        // ---------------------------------------------------------------------
        // Common-mode feedback
        // ---------------------------------------------------------------------
        // The top transconductance acts on the gate's depth below vdd less
        // 1 V. The amplifier's load returns to the gate level that gives the
        // top current equal to the tail, so it needs no offset to hold it.
        top_ref = V(vdd, vss) - 1.0 - itail / top_gm;
        I(vdd, gate)   <+ ota_gm * V(vcms, vref);
        I(gate, vss)   <+ (V(gate, vss) - top_ref) / ota_resistance;
        I(gate, vcms)  <+ ddt(miller_cap * V(gate, vcms));
        top_current = max(top_gm * (V(vdd, gate) - 1.0), 0.0);
        I(vdd, outp)   <+ 0.5 * top_current;
        I(vdd, outn)   <+ 0.5 * top_current;
        common = 0.5 * (V(outp, vss) + V(outn, vss));
        I(outp, vss)   <+ (common - V(vref, vss)) / (2.0 * cm_resistance);
        I(outn, vss)   <+ (common - V(vref, vss)) / (2.0 * cm_resistance);

        // ---------------------------------------------------------------------
        // Supply current
        // ---------------------------------------------------------------------
        I(vdd, vss) <+ supply_rest_ratio * iref;
        I(vdd, vss) <+ 0.5 * switch_charge_cap * supply * rate;
    end
endmodule
