// ALLUR behavioural model: the same ports as the allur subcircuit, continuous-time only
`include "constants.vams"
`include "disciplines.vams"

module allur(rf, gnd, gnds, vout, vload, pg, range18, vref, ibias);
    inout rf, gnd, gnds, vout, vload, pg, range18, vref, ibias;
    electrical rf, gnd, gnds, vout, vload, pg, range18, vref, ibias;
    electrical amp, state;

    // rf pin
    parameter real freq = 900e6 from (0:inf);
    parameter real tau_env = 5e-9 from (0:inf);
    parameter real amp_ref = 0.7 from (0:inf);
    parameter real g0_ref = 2e-4 from [0:inf);
    parameter real g0_slope = 0.0;
    parameter real nload = 8.0 from [0:inf);
    parameter real cin_ref = 0.35e-12 from [0:inf);
    parameter real cin_slope = 0.0;

    // Dickson chain
    parameter real voc_amp1 = 0.66 from (0:inf);
    parameter real voc_amp2 = 0.72 from (0:inf);
    parameter real voc1 = 1.4;
    parameter real voc_slope1 = 2.5 from (0:inf);
    parameter real voc_slope2 = 3.5 from (0:inf);
    parameter real voc_round = 5e-3 from (0:inf);
    parameter real rout_ref = 30e3 from (0:inf);
    parameter real rout_decay = 0.2 from (0:inf);
    parameter real vsoft = 0.02 from (0:inf);
    parameter real cout = 60e-15 from [0:inf);

    // clamp, level as a multiple of vref
    parameter real clamp12 = 2.125 from (0:inf);
    parameter real clamp18 = 3.0 from (0:inf);
    parameter real ishunt_ref = 10e-6 from (0:inf);
    parameter real vslope12 = 5e-3 from (0:inf);
    parameter real vslope18 = 5e-3 from (0:inf);
    parameter real gq = 1e-6 from [0:inf);

    // power-good thresholds, as multiples of vref
    parameter real rise = 1.55 from (0:inf);
    parameter real fall = 1.42 from (0:inf);
    parameter real vwidth = 2e-3 from (0:inf);
    parameter real tau_pg = 20e-9 from (0:inf);
    parameter real rpg = 10e3 from (0:inf);

    // load switch, its resistance at 1 V of vout and the vout where it would turn off
    parameter real ron = 400 from (0:inf);
    parameter real von = 0.6 from [0:1);
    parameter real goff = 1e-12 from [0:inf);

    // bias pin
    parameter real rbias = 10e6 from (0:inf);

    real a_inst, a, voc, rout, irect, gin, cin;
    real sel, level, vslope, ishunt;
    real threshold, target, s, gon;

    analog begin
        // pin amplitude
        a_inst = sqrt(V(rf, gnd) * V(rf, gnd) + pow(ddt(V(rf, gnd)) / (2 * `M_PI * freq), 2) + 1e-12);
        I(amp, gnd) <+ V(amp, gnd) - a_inst;
        I(amp, gnd) <+ ddt(tau_env * V(amp, gnd));
        a = max(V(amp, gnd), 1e-3);

        // chain as a Thevenin source
        voc = voc1 + voc_slope1 * (a - voc_amp1)
            + (voc_slope2 - voc_slope1) * voc_round * ln(1 + limexp((a - voc_amp2) / voc_round));
        rout = rout_ref * limexp(-(a - amp_ref) / rout_decay);
        irect = vsoft / rout * ln(1 + limexp((voc - V(vout, gnd)) / vsoft));
        I(gnd, vout) <+ irect;
        I(vout, gnd) <+ ddt(cout * V(vout, gnd));

        // pin: the chain's own loss, the power of the output current lifted through nload
        // stages of pin amplitude, and the capacitance
        gin = max(g0_ref + g0_slope * (a - amp_ref), 0) + 2 * nload * irect / a;
        cin = max(cin_ref + cin_slope * (a - amp_ref), 0);
        I(rf, gnd) <+ gin * V(rf, gnd) + ddt(cin * V(rf, gnd));

        // clamp
        sel = 0.5 * (1 + tanh((V(range18, gnd) - 0.5 * V(vout, gnd)) / 0.05));
        level = V(vref, gnd) * ((1 - sel) * clamp12 + sel * clamp18);
        vslope = (1 - sel) * vslope12 + sel * vslope18;
        ishunt = ishunt_ref * limexp((V(vout, gnd) - level) / vslope);
        I(vout, gnds) <+ ishunt;
        I(vout, gnd) <+ gq * V(vout, gnd);

        // power-good: a bistable state node, 0 or 1
        s = V(state, gnd);
        threshold = V(vref, gnd) * (rise - s * (rise - fall));
        target = 0.5 * (1 + tanh((V(vout, gnd) - threshold) / vwidth));
        I(state, gnd) <+ s - target;
        I(state, gnd) <+ ddt(tau_pg * V(state, gnd));
        I(pg, gnd) <+ (V(pg, gnd) - s * V(vout, gnd)) / rpg;

        // load switch
        gon = (V(vout, gnd) - von + vsoft * ln(1 + limexp(-(V(vout, gnd) - von) / vsoft))) / (ron * (1 - von));
        I(vout, vload) <+ V(vout, vload) * (s * gon + goff);

        // reference current
        I(ibias, gnd) <+ V(ibias, gnd) / rbias;
    end
endmodule
