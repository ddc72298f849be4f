`include "disciplines.vams"
`include "constants.vams"

// behavioural model of lna_top, parameters fitted by lna/model_fit.py

module lna(rf_in, out_a, out_b, det_out, en_a, en_b, test_en, det_sel, vdd, vss);
    inout rf_in, out_a, out_b, det_out;
    input en_a, en_b, test_en, det_sel;
    inout vdd, vss;
    electrical rf_in, out_a, out_b, det_out, en_a, en_b, test_en, det_sel, vdd, vss;

    // input match
    (*desc="input resistance at rf_in", units="Ohm"*)
    parameter real rin = 50 from (1:1e4);
    (*desc="input capacitance at rf_in, pad excluded", units="F"*)
    parameter real cin = 1.5e-12 from [0:1e-10];

    // gain and poles of each path, from rf_in to its output
    (*desc="mid-band voltage gain of path a, rf_in to out_a", units="V/V"*)
    parameter real gain_a = 7.0 from (0:1e3);
    (*desc="mid-band voltage gain of path b, rf_in to out_b", units="V/V"*)
    parameter real gain_b = 7.0 from (0:1e3);
    (*desc="low-frequency corner of path a, second order", units="Hz"*)
    parameter real flow_a = 30e6 from (0:inf);
    (*desc="low-frequency corner of path b, second order", units="Hz"*)
    parameter real flow_b = 30e6 from (0:inf);
    (*desc="first pole of path a", units="Hz"*)
    parameter real fp1_a = 2e9 from (0:inf);
    (*desc="second pole of path a", units="Hz"*)
    parameter real fp2_a = 5e9 from (0:inf);
    (*desc="zero of path a", units="Hz"*)
    parameter real fz_a = 1e10 from (0:inf);
    (*desc="zero of path b", units="Hz"*)
    parameter real fz_b = 1e10 from (0:inf);
    (*desc="first pole of path b", units="Hz"*)
    parameter real fp1_b = 2e9 from (0:inf);
    (*desc="second pole of path b", units="Hz"*)
    parameter real fp2_b = 5e9 from (0:inf);

    // third-order term of each path, y = x + c3 x^3 referred to rf_in
    (*desc="cubic coefficient of path a referred to rf_in, negative when compressive", units="1/V^2"*)
    parameter real c3_a = -10.0 from [-1e6:1e6];
    (*desc="cubic coefficient of path b referred to rf_in, negative when compressive", units="1/V^2"*)
    parameter real c3_b = -10.0 from [-1e6:1e6];

    // outputs
    (*desc="dc level of out_a when enabled", units="V"*)
    parameter real vout_a = 0.0 from [-2:2];
    (*desc="dc level of out_b when enabled", units="V"*)
    parameter real vout_b = 0.0 from [-2:2];
    (*desc="dc level of an output when disabled", units="V"*)
    parameter real vout_off = 0.0 from [-2:2];
    (*desc="attenuation of a disabled output against its enabled gain at 1 GHz", units="dB"*)
    parameter real isolation_db = 40 from [0:200];
    (*desc="gain change of each output with both enabled, against one alone", units="dB"*)
    parameter real dual_db = 0 from [-20:20];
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
    (*desc="supply current of bias, stage 1 and both second stages", units="A"*)
    parameter real idd_core = 10e-3 from [0:1];
    (*desc="supply current of one enabled output follower", units="A"*)
    parameter real idd_path = 1e-3 from [0:1];
    (*desc="supply current of the detector in test mode", units="A"*)
    parameter real idd_det = 10e-6 from [0:1];

    // mode pins switch at half the supply
    (*desc="width of the mode pin transition", units="V"*)
    parameter real vlogic_width = 0.02 from (0:1);

    electrical low_a, low_b, low2_a, low2_b, zero_a, zero_b, poly_a, poly_b, pole1_a, pole1_b, pole2_a, pole2_b, hold;

    real supply, on_a, on_b, test, pick_b, x_a, x_b, y_a, y_b, scale_a, scale_b;
    real leak, dual, sense, vt;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);
        on_a = level(V(en_a, vss), supply / 2, vlogic_width);
        on_b = level(V(en_b, vss), supply / 2, vlogic_width);
        test = level(V(test_en, vss), supply / 2, vlogic_width);
        pick_b = level(V(det_sel, vss), supply / 2, vlogic_width);
        leak = pow(10, -isolation_db / 20);
        dual = 1 + on_a * on_b * (pow(10, dual_db / 20) - 1);
        vt = $vt;

        // input match
        I(rf_in, vss) <+ V(rf_in, vss) / rin + cin * ddt(V(rf_in, vss));

        // low-frequency corner: two high-passes, each its input minus its low-pass
        I(low_a) <+ V(low_a) - V(rf_in, vss);
        I(low_a) <+ ddt(V(low_a)) / (`M_TWO_PI * flow_a);
        I(low2_a) <+ V(low2_a) - (V(rf_in, vss) - V(low_a));
        I(low2_a) <+ ddt(V(low2_a)) / (`M_TWO_PI * flow_a);
        x_a = V(rf_in, vss) - V(low_a) - V(low2_a);
        I(low_b) <+ V(low_b) - V(rf_in, vss);
        I(low_b) <+ ddt(V(low_b)) / (`M_TWO_PI * flow_b);
        I(low2_b) <+ V(low2_b) - (V(rf_in, vss) - V(low_b));
        I(low2_b) <+ ddt(V(low2_b)) / (`M_TWO_PI * flow_b);
        x_b = V(rf_in, vss) - V(low_b) - V(low2_b);

        // third-order polynomial, held at its turning point beyond it
        if (c3_a < 0 && x_a * x_a > -1 / (3 * c3_a))
            y_a = (x_a > 0 ? 1 : -1) * (2.0 / 3) * sqrt(-1 / (3 * c3_a));
        else
            y_a = x_a + c3_a * x_a * x_a * x_a;
        if (c3_b < 0 && x_b * x_b > -1 / (3 * c3_b))
            y_b = (x_b > 0 ? 1 : -1) * (2.0 / 3) * sqrt(-1 / (3 * c3_b));
        else
            y_b = x_b + c3_b * x_b * x_b * x_b;
        I(poly_a) <+ V(poly_a) - y_a;
        I(poly_b) <+ V(poly_b) - y_b;

        // two poles and a zero a path
        I(pole1_a) <+ V(pole1_a) - V(poly_a);
        I(pole1_a) <+ ddt(V(pole1_a)) / (`M_TWO_PI * fp1_a);
        I(zero_a) <+ V(zero_a) - V(pole1_a) - ddt(V(pole1_a)) / (`M_TWO_PI * fz_a);
        I(pole2_a) <+ V(pole2_a) - V(zero_a);
        I(pole2_a) <+ ddt(V(pole2_a)) / (`M_TWO_PI * fp2_a);
        I(pole1_b) <+ V(pole1_b) - V(poly_b);
        I(pole1_b) <+ ddt(V(pole1_b)) / (`M_TWO_PI * fp1_b);
        I(zero_b) <+ V(zero_b) - V(pole1_b) - ddt(V(pole1_b)) / (`M_TWO_PI * fz_b);
        I(pole2_b) <+ V(pole2_b) - V(zero_b);
        I(pole2_b) <+ ddt(V(pole2_b)) / (`M_TWO_PI * fp2_b);

        // outputs, a disabled one attenuated by the isolation, both together
        // loading stage 1 a little more
        scale_a = gain_a * dual * (on_a + (1 - on_a) * leak);
        scale_b = gain_b * dual * (on_b + (1 - on_b) * leak);
        I(out_a, vss) <+ (V(out_a, vss) - on_a * vout_a - (1 - on_a) * vout_off
                          - scale_a * V(pole2_a)) / rout;
        I(out_b, vss) <+ (V(out_b, vss) - on_b * vout_b - (1 - on_b) * vout_off
                          - scale_b * V(pole2_b)) / rout;

        // detector: the hold settles where <exp(v/(k vt))> exp(-hold/vt) = 1,
        // which is hold = vt ln I0(A/(k vt)) for a tone of amplitude A
        sense = (1 - pick_b) * scale_a * V(pole2_a) + pick_b * scale_b * V(pole2_b);
        I(hold) <+ -(exp(sense / (det_k * vt) - V(hold) / vt) - 1) * vt / det_tau;
        I(hold) <+ ddt(V(hold));
        I(det_out, vss) <+ test * (V(det_out, vss) - det_off - V(hold)) / det_rout;

        // high impedance outside test mode, with a leak so that the pin is never floating
        I(det_out, vss) <+ 1e-12 * V(det_out, vss);

        // supply current
        I(vdd, vss) <+ idd_core + idd_path * (on_a + on_b) + idd_det * test;
    end
endmodule
