// kaycolumn readout behavioural model

`include "constants.vams"
`include "disciplines.vams"

module readout_model(vdd, vss, inp, inn, sfp, sfn, gain0, gain1, trim0, trim1, trim2, trim3, boost);
    inout vdd, vss, inp, inn, sfp, sfn;
    input gain0, gain1, trim0, trim1, trim2, trim3, boost;
    electrical vdd, vss, inp, inn, sfp, sfn, gain0, gain1, trim0, trim1, trim2, trim3, boost;

    // differential states: cell outputs and their scaled slopes, averager, integrator plate
    electrical a, b, c, ad, bd, cd, av, vc;

    // input_cell
    // each cell is a second-order low pass of natural frequency fn and quality factor q
    parameter real a1 = 10.0 from (0:inf);
    parameter real fn1 = 8e6 from (0:inf);
    parameter real q1 = 0.6 from (0:inf);

    // gain_cell at 20 dB and 0 dB, and its transresistance from the selected tap
    parameter real a2_hi = 10.0 from (0:inf);
    parameter real a2_lo = 1.0 from (0:inf);
    parameter real fn2_hi = 12e6 from (0:inf);
    parameter real fn2_lo = 8e6 from (0:inf);
    parameter real q2_hi = 0.6 from (0:inf);
    parameter real q2_lo = 0.6 from (0:inf);
    parameter real rt_hi = 100e3 from (0:inf);
    parameter real rt_lo = 55e3 from (0:inf);

    // trim_cell at 20 dB and code 8, its relative step of R_in a code, and 0 dB
    parameter real a3_hi = 10.21 from (0:inf);
    parameter real a3_lo = 1.021 from (0:inf);
    parameter real trim_step = 0.0053 from [0:0.05);
    parameter real fn3_hi = 10e6 from (0:inf);
    parameter real fn3_lo = 8e6 from (0:inf);
    parameter real q3_hi = 0.6 from (0:inf);
    parameter real q3_lo = 0.6 from (0:inf);

    // follower
    parameter real asf = 0.979 from (0:inf);
    parameter real vout_cm = 0.45;
    parameter real rout = 150 from (0:inf);

    // offset servo: gm1's tail and transconductance at each gain code, normal mode and boost
    parameter real tau_av = 20e-6 from (0:inf);
    parameter real itail_11 = 0.7e-9 from (0:inf);
    parameter real itail_10 = 1.3e-9 from (0:inf);
    parameter real itail_01 = 7e-9 from (0:inf);
    parameter real itail_00 = 13e-9 from (0:inf);
    parameter real itailb_11 = 2.5e-9 from (0:inf);
    parameter real itailb_10 = 4.5e-9 from (0:inf);
    parameter real itailb_01 = 25e-9 from (0:inf);
    parameter real itailb_00 = 45e-9 from (0:inf);
    parameter real gm1_11 = 10e-9 from (0:inf);
    parameter real gm1_10 = 18e-9 from (0:inf);
    parameter real gm1_01 = 90e-9 from (0:inf);
    parameter real gm1_00 = 160e-9 from (0:inf);
    parameter real gm1b_11 = 32e-9 from (0:inf);
    parameter real gm1b_10 = 56e-9 from (0:inf);
    parameter real gm1b_01 = 290e-9 from (0:inf);
    parameter real gm1b_00 = 520e-9 from (0:inf);
    parameter real c_int = 60e-12 from (0:inf);
    parameter real rz = 333e3 from [0:inf);
    parameter real gm2 = 28e-6 from (0:inf);
    parameter real irange = 24e-6 from (0:inf);
    parameter real boost_av = 0.5 from (0:inf);
    parameter real aid_max = 100e-9 from [0:inf);
    parameter real aid_vth = 0.07 from [0:inf);
    parameter real aid_vs = 0.09 from (0:inf);
    parameter real aid_vw = 0.005 from (0:inf);
    parameter real gleak = 1e-15 from [0:inf);
    // gm1's output offset current, as from a mismatch of its loads
    parameter real ioff1 = 0.0;

    // input-referred offset and white noise
    parameter real vos = 0.0;
    parameter real en = 14e-9 from [0:inf);

    // time scale of the cells' state equations
    localparam real wref = `M_TWO_PI * 10e6;

    // logic threshold width of the pins
    parameter real vlogic = 0.05 from (0:inf);

    real half, g0, g1, bst, code, vin;
    real ga2, gw2, gq2, grt, ga3, gw3, gq3, w1;
    real i1, vint, i2, gm1_code, tail_code;
    real excess_p, excess_n, iaid;

    analog begin
        // decode the pins as smooth levels
        half = V(vdd, vss) / 2;
        g0 = 0.5 * (1 + tanh((V(gain0, vss) - half) / vlogic));
        g1 = 0.5 * (1 + tanh((V(gain1, vss) - half) / vlogic));
        bst = 0.5 * (1 + tanh((V(boost, vss) - half) / vlogic));
        code = 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic))
             + 1.0 * (1 + tanh((V(trim1, vss) - half) / vlogic))
             + 2.0 * (1 + tanh((V(trim2, vss) - half) / vlogic))
             + 4.0 * (1 + tanh((V(trim3, vss) - half) / vlogic));

        // select each cell's gain, pole and tap
        ga2 = g0 * a2_hi + (1 - g0) * a2_lo;
        gw2 = `M_TWO_PI * (g0 * fn2_hi + (1 - g0) * fn2_lo);
        gq2 = g0 * q2_hi + (1 - g0) * q2_lo;
        grt = g0 * rt_hi + (1 - g0) * rt_lo;
        // The trim moves R_in alone, so the 20 dB gain goes as 1 / R_in.
        ga3 = g1 * a3_hi / (1 - (code - 8) * trim_step) + (1 - g1) * a3_lo;
        gw3 = `M_TWO_PI * (g1 * fn3_hi + (1 - g1) * fn3_lo);
        gq3 = g1 * q3_hi + (1 - g1) * q3_lo;
        w1 = `M_TWO_PI * fn1;

        // input_cell
        vin = V(inp, inn) + vos;
        // x + x' / (q w) + x'' / w^2 = a vin as two integrators, with V(ad) = x' / w. Every ddt
        // has the constant 1 / wref, because a ddt scaled by a varying term needs an implicit
        // equation, which failed to converge at a full-scale chop edge.
        I(a) <+ ddt(V(a)) / wref - w1 / wref * V(ad);
        I(ad) <+ ddt(V(ad)) / wref + w1 / wref * (V(ad) / q1 + V(a) - a1 * vin);
        // white_noise acts in .noise alone and is silent in a transient, so long records add
        // their seeded noise at the input from a file
        I(ad) <+ white_noise(pow(w1 / wref * a1 * en, 2), "input");

        // offset servo: averager, gm1 into R_z and C_int, gm2
        // gm1's tail follows the gain code so that K gm1, and the high-pass corner, stay put; the
        // model takes each code's tail and gm1 as the servo's own bench measures them.
        // boost shortens the averager by raising its conductance against a fixed tau_av
        I(av) <+ (V(av) - V(sfp, sfn)) * (1 + bst * (1 / boost_av - 1));
        I(av) <+ tau_av * ddt(V(av));
        tail_code = (1 - bst) * (g0 * g1 * itail_11 + (1 - g0) * g1 * itail_10 + g0 * (1 - g1) * itail_01
                                 + (1 - g0) * (1 - g1) * itail_00)
                    + bst * (g0 * g1 * itailb_11 + (1 - g0) * g1 * itailb_10 + g0 * (1 - g1) * itailb_01
                             + (1 - g0) * (1 - g1) * itailb_00);
        gm1_code = (1 - bst) * (g0 * g1 * gm1_11 + (1 - g0) * g1 * gm1_10 + g0 * (1 - g1) * gm1_01
                                + (1 - g0) * (1 - g1) * gm1_00)
                   + bst * (g0 * g1 * gm1b_11 + (1 - g0) * g1 * gm1b_10 + g0 * (1 - g1) * gm1b_01
                            + (1 - g0) * (1 - g1) * gm1b_00);
        i1 = tail_code * tanh(gm1_code * V(av) / tail_code);

        // boost's slew aid: no current inside +/- aid_vth, then up to aid_max
        excess_p = V(av) - aid_vth;
        excess_n = -V(av) - aid_vth;
        excess_p = max(excess_p, 0) + aid_vw * ln(1 + exp(-abs(excess_p) / aid_vw));
        excess_n = max(excess_n, 0) + aid_vw * ln(1 + exp(-abs(excess_n) / aid_vw));
        iaid = bst * aid_max * (tanh(excess_p / aid_vs) - tanh(excess_n / aid_vs));

        I(vc) <+ ddt(c_int * V(vc)) - i1 - iaid - ioff1 + gleak * V(vc);
        vint = V(vc) + rz * (i1 + iaid + ioff1);
        i2 = irange * tanh(gm2 * vint / irange);

        // gain_cell, with the servo current through its transresistance
        I(b) <+ ddt(V(b)) / wref - gw2 / wref * V(bd);
        I(bd) <+ ddt(V(bd)) / wref + gw2 / wref * (V(bd) / gq2 + V(b) - (ga2 * V(a) - grt * i2));

        // trim_cell
        I(c) <+ ddt(V(c)) / wref - gw3 / wref * V(cd);
        I(cd) <+ ddt(V(cd)) / wref + gw3 / wref * (V(cd) / gq3 + V(c) - ga3 * V(b));

        // follower outputs
        I(sfp, vss) <+ (V(sfp, vss) - (vout_cm + asf * V(c) / 2)) / rout;
        I(sfn, vss) <+ (V(sfn, vss) - (vout_cm - asf * V(c) / 2)) / rout;
    end
endmodule

// sampling switch and its hold pedestal, one side
module readout_sampler(clk, vss, sf, out);
    inout clk, vss, sf, out;
    electrical clk, vss, sf, out;

    parameter real ron = 150 from (0:inf);
    parameter real vth = 0.9 from (0:inf);
    // pedestal a + b V of the held level, as vdd/2 (pedestal_a + pedestal_b V) through cinj
    parameter real pedestal_a = 0.0;
    parameter real pedestal_b = 0.0;
    parameter real cinj = 1e-15 from (0:inf);
    parameter real goff = 1e-12 from [0:inf);

    real closed, coupled;

    analog begin
        // conductance stepping over 10 mV about vth, closed while clk is high
        closed = 0.5 * (1 + tanh((V(clk, vss) - vth) / 0.01));
        I(sf, out) <+ V(sf, out) * (closed / ron + goff);

        // the pedestal's source steps as clk crosses vth / 2, where the switch is already open
        coupled = 0.5 * (1 + tanh((V(clk, vss) - vth / 2) / 0.02)) * vth * (pedestal_a + pedestal_b * V(sf, vss));
        I(out, vss) <+ ddt(cinj * (V(out, vss) - coupled));
    end
endmodule
