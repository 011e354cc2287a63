// funask receiver: AGC loop, rectifier and comparator as equations, parameters from block runs
`include "disciplines.vams"
`include "constants.vams"

`define smax(a, b, w) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + (w) * (w))))
`define smin(a, b, w) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + (w) * (w))))
`define sigmoid(x) (0.5 * (1 + tanh(x)))
`define segment(k, from, to) (((to) - (from)) * `smin(`smax(position - k, 0, 0.02), 1, 0.02))

module funask_rx(INP, INN, TRIM3, TRIM2, TRIM1, TRIM0, OUT, VC, PK, VL, ENV, TP, DATA);
    inout INP, INN, TRIM3, TRIM2, TRIM1, TRIM0, OUT, VC, PK, VL, ENV, TP, DATA;
    electrical INP, INN, TRIM3, TRIM2, TRIM1, TRIM0, OUT, VC, PK, VL, ENV, TP, DATA;
    electrical tpa, state;

    // supply and references
    parameter real vdd = 1.2;
    parameter real refp = 0.8;
    parameter real refn = 0.4;

    // VGA law: gain in dB at VC = vc_lo + k vc_step, straight between the points, flat beyond
    parameter real vc_lo = 0.0;
    parameter real vc_step = 0.05;
    parameter real law0 = 8.0;
    parameter real law1 = 6.0;
    parameter real law2 = 4.0;
    parameter real law3 = 2.0;
    parameter real law4 = 0.0;
    parameter real law5 = -2.0;
    parameter real law6 = -4.0;
    parameter real law7 = -6.0;
    parameter real law8 = -8.0;
    parameter real law9 = -10.0;
    parameter real law10 = -12.0;
    parameter real law11 = -14.0;
    parameter real law12 = -16.0;
    parameter real law13 = -18.0;
    parameter real law14 = -20.0;
    parameter real law15 = -22.0;
    parameter real law16 = -24.0;
    parameter real law17 = -26.0;
    parameter real law18 = -28.0;
    parameter real law19 = -30.0;
    parameter real law20 = -32.0;
    parameter real law21 = -34.0;
    parameter real law22 = -36.0;

    // fixed-gain stage and its output swing
    parameter real fixed_gain_db = 12.0;
    parameter real swing = 0.67;

    // holds, in volts of amplitude and volts per second
    parameter real attack = 3e9;
    parameter real peak_bleed = 30e3;
    parameter real valley_bleed = 30e3;
    parameter real peak_release = 240e3;
    parameter real valley_release = 240e3;
    parameter real peak_clamp = 0.06;
    parameter real valley_clamp = 0.06;

    // loop: amplitude at the turn with code 1000, DDA rates on VC in volts per second, and
    // band, the proportional rate per volt of DDA error
    parameter real turn = 0.2;
    parameter real offset = 0.0;
    parameter real trim_units = 114;
    parameter real band = 4e6;
    parameter real up_rate = -1.5e3;
    parameter real down_rate = 10e3;
    parameter real fast_rate = 60e3;
    parameter real fast_error = 0.03;

    // rectifier, TP and comparator
    parameter real env_pole = 3.5e6;
    parameter real env_off = 0.3;
    parameter real env_slope = 0.5;
    parameter real vth = 0.35;
    parameter real tp_off = 0.2;
    parameter real tp_slope = 1.4;
    parameter real tp_dead = 0.027;
    parameter real tp_scale = 1.0;
    parameter real tp_tau = 0.6e-6;
    parameter real hysteresis_share = 0.1;
    parameter real comparator_tau = 10e-9;

    real vin, code, target, vc, position, gain_db, vod, rectified;
    real pk, vl, error, fast, charge_pk, charge_vl, drain_pk, drain_vl, vc_rate;
    real envelope, hysteresis, decision, trip;

    analog begin
        // trim code and the loop target
        code = 8 * `sigmoid((V(TRIM3) - vdd / 2) / 0.02) + 4 * `sigmoid((V(TRIM2) - vdd / 2) / 0.02)
             + 2 * `sigmoid((V(TRIM1) - vdd / 2) / 0.02) + `sigmoid((V(TRIM0) - vdd / 2) / 0.02);
        target = turn + (8 - code) * (refp - refn) / trim_units + offset;

        // VGA and fixed-gain stage
        vin = V(INP, INN);
        vc = V(VC);
        position = (vc - vc_lo) / vc_step;
        gain_db = fixed_gain_db + law0 +
            `segment(0, law0, law1) + `segment(1, law1, law2) + `segment(2, law2, law3) +
             `segment(3, law3, law4) + `segment(4, law4, law5) + `segment(5, law5, law6) +
             `segment(6, law6, law7) + `segment(7, law7, law8) + `segment(8, law8, law9) +
             `segment(9, law9, law10) + `segment(10, law10, law11) + `segment(11, law11, law12) +
             `segment(12, law12, law13) + `segment(13, law13, law14) + `segment(14, law14, law15) +
             `segment(15, law15, law16) + `segment(16, law16, law17) + `segment(17, law17, law18) +
             `segment(18, law18, law19) + `segment(19, law19, law20) + `segment(20, law20, law21) +
             `segment(21, law21, law22);
        vod = swing * tanh(pow(10, gain_db / 20) * vin / swing);
        V(OUT) <+ vod;

        // peak and valley holds: attack, clamp, bleed and fast release
        // Each state is a node voltage on a 1 pF scale, so that its current stays far above
        // ngspice's current tolerance and the node can take an .ic.
        pk = V(PK);
        vl = V(VL);
        error = pk + vl - 2 * target;
        fast = `sigmoid((error - fast_error) / 2e-3);
        charge_pk = attack * `smax(vod - pk, 0, 2e-4) * (1 - `sigmoid((pk - target - peak_clamp) / 2e-3));
        charge_vl = attack * `smax(-vod - vl, 0, 2e-4) * (1 - `sigmoid((vl - target - valley_clamp) / 2e-3));
        drain_pk = (peak_bleed + peak_release * fast) * `sigmoid((pk + refp) / 0.02);
        drain_vl = (valley_bleed + valley_release * fast) * `sigmoid((vl + vdd - refn) / 0.02);
        I(PK) <+ 1e-12 * (ddt(pk) - charge_pk + drain_pk);
        I(VL) <+ 1e-12 * (ddt(vl) - charge_vl + drain_vl);

        // DDA into VC: proportional near balance, limited at the slow rates, fast down
        vc_rate = `smin(`smax(band * error, up_rate, 0.2 * up_rate), down_rate, 0.2 * down_rate)
                + fast_rate * fast;
        // VC stays between the rails
        vc_rate = vc_rate * (vc_rate > 0 ? `sigmoid((vdd - vc) / 0.01) : `sigmoid(vc / 0.01));
        I(VC) <+ 1e-12 * (ddt(vc) - vc_rate);

        // rectifier, envelope filter and TP
        rectified = 0.5 * `M_PI * sqrt(vod * vod + 1e-8);
        envelope = V(ENV) - env_off;
        I(ENV) <+ 1e-12 * (ddt(V(ENV)) - 2 * `M_PI * env_pole * (env_slope * rectified - envelope));
        I(tpa) <+ 1e-12 * (ddt(V(tpa)) - (rectified - V(tpa)) / tp_tau);
        V(TP) <+ tp_off + tp_scale * tp_slope * `smax(V(tpa) - tp_dead, 0, 2e-3);

        // comparator: the decision state shifts its own trip point
        hysteresis = hysteresis_share * env_slope * target;
        decision = V(state);
        trip = V(ENV) - vth + hysteresis * (decision - 0.5);
        I(state) <+ 1e-12 * (ddt(decision) - (`sigmoid(trip / 1e-3) - decision) / comparator_tau);
        V(DATA) <+ vdd * decision;
    end
endmodule
