`include "disciplines.vams"
`include "constants.vams"

// behavioural model of lna_top, parameters fitted by lna/model_fit.py

module lna(rf_in, out_a, out_b, out_c, det_out, en_a, en_b, en_c, test_en, det_sel0, det_sel1,
           vdd, vss);
    inout rf_in, out_a, out_b, out_c, det_out;
    input en_a, en_b, en_c, test_en, det_sel0, det_sel1;
    inout vdd, vss;
    electrical rf_in, out_a, out_b, out_c, det_out, en_a, en_b, en_c, test_en, det_sel0,
               det_sel1, vdd, vss;

    // input match
    (*desc="input resistance at rf_in", units="Ohm"*)
    parameter real rin = 50 from (1:1e4);
    (*desc="input capacitance at rf_in, pad excluded", units="F"*)
    parameter real cin = 1.5e-12 from [0:1e-10];

    // rf_in to out1
    (*desc="voltage gain from rf_in to out1 between the low corner and the stage-1 pole", units="V/V"*)
    parameter real gain1 = 12.0 from (0:1e3);
    (*desc="second-order low corner of the coupling capacitors", units="Hz"*)
    parameter real fcorner = 50e6 from (0:inf);
    (*desc="quality factor of the low corner", units=""*)
    parameter real corner_q = 0.7 from (0:100);
    (*desc="stage-1 pole at out1", units="Hz"*)
    parameter real fp1 = 1.3e9 from (0:inf);

    // loading of out1 by each follower on beyond the first
    (*desc="gain change at out1 with two outputs enabled, at the centre of the dip", units="dB"*)
    parameter real dual_db = 0 from [-20:20];
    (*desc="centre frequency of the dual-mode dip", units="Hz"*)
    parameter real dual_f = 1e9 from (0:inf);
    (*desc="quality factor of the dual-mode dip", units=""*)
    parameter real dual_q = 0.7 from (0:100);

    // third-order term of each path at out1, y = u + c3 u^3
    (*desc="cubic coefficient of path a referred to out1, negative when compressive", units="1/V^2"*)
    parameter real c3_a = -1.0 from [-1e6:1e6];
    (*desc="cubic coefficient of path b referred to out1, negative when compressive", units="1/V^2"*)
    parameter real c3_b = -1.0 from [-1e6:1e6];
    (*desc="cubic coefficient of path c referred to out1, negative when compressive", units="1/V^2"*)
    parameter real c3_c = -1.0 from [-1e6:1e6];

    // out1 to each output
    (*desc="voltage gain from out1 to out_a below the output pole", units="V/V"*)
    parameter real gain_a = 0.9 from (0:1e3);
    (*desc="voltage gain from out1 to out_b below the output pole", units="V/V"*)
    parameter real gain_b = 0.9 from (0:1e3);
    (*desc="voltage gain from out1 to out_c below the output pole", units="V/V"*)
    parameter real gain_c = 0.9 from (0:1e3);
    (*desc="output pole of path a", units="Hz"*)
    parameter real fp2_a = 3e9 from (0:inf);
    (*desc="output pole of path b", units="Hz"*)
    parameter real fp2_b = 3e9 from (0:inf);
    (*desc="output pole of path c", units="Hz"*)
    parameter real fp2_c = 3e9 from (0:inf);
    (*desc="output zero of path a", units="Hz"*)
    parameter real fz_a = 1e10 from (0:inf);
    (*desc="output zero of path b", units="Hz"*)
    parameter real fz_b = 1e10 from (0:inf);
    (*desc="output zero of path c", units="Hz"*)
    parameter real fz_c = 1e10 from (0:inf);

    // second follower on out2b, paths b and c both enabled
    (*desc="low-frequency gain change of paths b and c with both enabled", units="dB"*)
    parameter real shared_db = 0 from [-20:20];
    (*desc="zero of the shared-node shelf", units="Hz"*)
    parameter real shared_fz = 1e10 from (0:inf);
    (*desc="pole of the shared-node shelf", units="Hz"*)
    parameter real shared_fp = 1e10 from (0:inf);

    // outputs
    (*desc="dc level of out_a when enabled", units="V"*)
    parameter real vout_a = 0.0 from [-2:2];
    (*desc="dc level of out_b when enabled", units="V"*)
    parameter real vout_b = 0.0 from [-2:2];
    (*desc="dc level of out_c when enabled", units="V"*)
    parameter real vout_c = 0.0 from [-2:2];
    (*desc="dc level of an output when disabled", units="V"*)
    parameter real vout_off = 0.0 from [-2:2];
    (*desc="attenuation of a disabled output against its enabled gain at 1 GHz", units="dB"*)
    parameter real isolation_db = 40 from [0:200];
    (*desc="output resistance of each path", units="Ohm"*)
    parameter real rout = 1 from (0:1e6);

    // detector
    (*desc="detector law constant k = n/r of step = vt ln I0(A/(k vt))", units=""*)
    parameter real det_k = 1.7 from (0:100);
    (*desc="det_out in test mode with no tone", units="V"*)
    parameter real det_off = 0.5 from [-2:2];
    (*desc="time constant of the detector hold", units="s"*)
    parameter real det_tau = 30e-9 from (0:1e-3);
    (*desc="output resistance of det_out in test mode", units="Ohm"*)
    parameter real det_rout = 5e3 from (0:1e9);

    // supply
    (*desc="supply current of bias, stage 1, both second stages and the idle detector", units="A"*)
    parameter real idd_core = 10e-3 from [0:1];
    (*desc="supply current of one enabled output follower", units="A"*)
    parameter real idd_path = 1e-3 from [0:1];
    (*desc="supply current of the detector in test mode", units="A"*)
    parameter real idd_det = 10e-6 from [0:1];

    // mode pins switch at half the supply
    (*desc="width of the mode pin transition", units="V"*)
    parameter real vlogic_width = 0.02 from (0:1);

    electrical low, low_rate, pole1, dip, dip_rate, pole2_a, pole2_b, pole2_c, shelf_b, shelf_c;
    electrical hold;

    real supply, on_a, on_b, on_c, test, bit0, bit1, pick_a, pick_b, pick_c, picked;
    real extra, pair, leak, vt, w_low, w_pole1, w_dip, w_shelf_z, w_shelf_p, shelf;
    real high, u, y_a, y_b, y_c, x_a, x_b, x_c, scale_a, scale_b, scale_c, sense;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // third-order polynomial, held at its turning point beyond it
    analog function real compress;
        input x, c3;
        real x, c3;
        if (c3 < 0 && x * x > -1 / (3 * c3))
            compress = (x > 0 ? 1 : -1) * (2.0 / 3) * sqrt(-1 / (3 * c3));
        else
            compress = x + c3 * x * x * x;
    endfunction

    analog begin
        supply = V(vdd, vss);
        on_a = level(V(en_a, vss), supply / 2, vlogic_width);
        on_b = level(V(en_b, vss), supply / 2, vlogic_width);
        on_c = level(V(en_c, vss), supply / 2, vlogic_width);
        test = level(V(test_en, vss), supply / 2, vlogic_width);
        bit0 = level(V(det_sel0, vss), supply / 2, vlogic_width);
        bit1 = level(V(det_sel1, vss), supply / 2, vlogic_width);
        extra = max(on_a + on_b + on_c - 1, 0);
        pair = on_b * on_c;
        leak = pow(10, -isolation_db / 20);
        vt = $vt;
        w_low = `M_TWO_PI * fcorner;
        w_pole1 = `M_TWO_PI * fp1;
        w_dip = `M_TWO_PI * dual_f;
        w_shelf_z = `M_TWO_PI * shared_fz;
        w_shelf_p = `M_TWO_PI * shared_fp;
        shelf = pow(10, shared_db / 20);

        // input match
        I(rf_in, vss) <+ V(rf_in, vss) / rin + cin * ddt(V(rf_in, vss));

        // low corner: a state-variable section, its high-pass output
        // h = x - low - low_rate / q for H = (s/w)^2 / (1 + s/(q w) + (s/w)^2)
        I(low) <+ ddt(V(low)) / w_low - V(low_rate);
        I(low_rate) <+ ddt(V(low_rate)) / w_low - (V(rf_in, vss) - V(low) - V(low_rate) / corner_q);
        high = V(rf_in, vss) - V(low) - V(low_rate) / corner_q;

        // stage-1 pole, out1 = gain1 pole1
        I(pole1) <+ V(pole1) - high + ddt(V(pole1)) / w_pole1;

        // out1 less a band-pass share dip_rate / q of itself for each follower on
        // beyond the first
        I(dip) <+ ddt(V(dip)) / w_dip - V(dip_rate);
        I(dip_rate) <+ ddt(V(dip_rate)) / w_dip - (gain1 * V(pole1) - V(dip) - V(dip_rate) / dual_q);
        u = gain1 * V(pole1) - extra * (1 - pow(10, dual_db / 20)) * V(dip_rate) / dual_q;

        // compression at out2 and the follower of each path
        y_a = compress(u, c3_a);
        y_b = compress(u, c3_b);
        y_c = compress(u, c3_c);

        // output pole and zero
        I(pole2_a) <+ V(pole2_a) - y_a + ddt(V(pole2_a)) / (`M_TWO_PI * fp2_a);
        I(pole2_b) <+ V(pole2_b) - y_b + ddt(V(pole2_b)) / (`M_TWO_PI * fp2_b);
        I(pole2_c) <+ V(pole2_c) - y_c + ddt(V(pole2_c)) / (`M_TWO_PI * fp2_c);
        x_a = V(pole2_a) + ddt(V(pole2_a)) / (`M_TWO_PI * fz_a);
        x_b = V(pole2_b) + ddt(V(pole2_b)) / (`M_TWO_PI * fz_b);
        x_c = V(pole2_c) + ddt(V(pole2_c)) / (`M_TWO_PI * fz_c);

        // shelf of paths b and c with both followers on out2b
        I(shelf_b) <+ V(shelf_b) - x_b + ddt(V(shelf_b)) / w_shelf_p;
        I(shelf_c) <+ V(shelf_c) - x_c + ddt(V(shelf_c)) / w_shelf_p;
        x_b = (1 - pair) * x_b + pair * shelf * (V(shelf_b) + ddt(V(shelf_b)) / w_shelf_z);
        x_c = (1 - pair) * x_c + pair * shelf * (V(shelf_c) + ddt(V(shelf_c)) / w_shelf_z);

        // outputs, a disabled one attenuated by the isolation
        scale_a = gain_a * (on_a + (1 - on_a) * leak);
        scale_b = gain_b * (on_b + (1 - on_b) * leak);
        scale_c = gain_c * (on_c + (1 - on_c) * leak);
        I(out_a, vss) <+ (V(out_a, vss) - on_a * vout_a - (1 - on_a) * vout_off
                          - scale_a * x_a) / rout;
        I(out_b, vss) <+ (V(out_b, vss) - on_b * vout_b - (1 - on_b) * vout_off
                          - scale_b * x_b) / rout;
        I(out_c, vss) <+ (V(out_c, vss) - on_c * vout_c - (1 - on_c) * vout_off
                          - scale_c * x_c) / rout;

        // detector selection {det_sel1, det_sel0}: 00 a, 01 b, 10 c, 11 none
        pick_a = (1 - bit1) * (1 - bit0);
        pick_b = (1 - bit1) * bit0;
        pick_c = bit1 * (1 - bit0);
        picked = pick_a + pick_b + pick_c;

        // detector: the hold settles where <exp(v/(k vt))> exp(-hold/vt) = 1,
        // which is hold = vt ln I0(A/(k vt)) for a tone of amplitude A; with no
        // follower biased det_out reads low
        sense = pick_a * scale_a * x_a + pick_b * scale_b * x_b + pick_c * scale_c * x_c;
        I(hold) <+ -(exp(sense / (det_k * vt) - V(hold) / vt) - 1) * vt / det_tau;
        I(hold) <+ ddt(V(hold));
        I(det_out, vss) <+ test * (V(det_out, vss) - picked * (det_off + V(hold))) / det_rout;

        // high impedance outside test mode, with a leak so that the pin is never floating
        I(det_out, vss) <+ 1e-12 * V(det_out, vss);

        // supply current
        I(vdd, vss) <+ idd_core + idd_path * (on_a + on_b + on_c) + idd_det * test * picked;
    end
endmodule
