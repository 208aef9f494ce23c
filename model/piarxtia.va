// piarxtia behavioural model

`include "constants.vams"
`include "disciplines.vams"

module piarxtia(in, outp, outn, ibias, trim3, trim2, trim1, trim0, dcoc_en, vdd, vss);
    inout in, outp, outn, ibias, trim3, trim2, trim1, trim0, dcoc_en, vdd, vss;
    electrical in, outp, outn, ibias, trim3, trim2, trim1, trim0, dcoc_en, vdd, vss;

    // signal path states, in volts
    electrical sense, vcg, vcgslope, amp, slope, stages;

    // input impedance states, in volts
    electrical zdc, zpeak, zslope;

    // offset loop correction, in volts of outp - outn
    electrical correction;

    // transimpedance at the fitted code, and the code at which the trimmed load would vanish
    parameter real tz0 = 1e3 from (0:inf);
    parameter integer code_fit = 8 from [0:15];
    parameter real code_span = 30 from (15:inf);

    // shape of the differential transimpedance: the zero across the degeneration (negative for a
    // right-half-plane zero), the pair of the vcg pole and the degenerated pair's pole, and the pair of
    // the post-amplifier output and the followers; a pair with q below 0.5 is two real poles
    parameter real fz_deg = 1e10 exclude 0;
    parameter real f0_vcg = 2e9 from (0:inf);
    parameter real q_vcg = 0.6 from (0:inf);
    parameter real f0_amp = 6e9 from (0:inf);
    parameter real q_amp = 1 from (0:inf);

    // input impedance: 1/gm of the input stage at DC, then one zero and a pole pair
    parameter real rin = 90 from (0:inf);
    parameter real fz_in = 2e9 from (0:inf);
    parameter real f0_in = 4e9 from (0:inf);
    parameter real q_in = 0.5 from (0:inf);

    // DC levels at zero photocurrent, with the output offset of the DC-coupled mode
    parameter real vin0 = 0.42;
    parameter real vocm = 0.77;
    parameter real voff = 0;
    parameter real rbias = 35e3 from (0:inf);
    parameter real idd = 4e-3 from [0:inf);

    // input-referred noise: white and flicker current, and the voltage whose
    // current through the photodiode capacitance makes the rise with frequency
    parameter real in_white = 1e-22 from [0:inf);
    parameter real in_flicker = 0 from [0:inf);
    parameter real en_white = 0 from [0:inf);
    parameter real flicker_exponent = 1 from (0:2);

    // differential output noise of the stages after the poles
    parameter real eo_white = 0 from [0:inf);

    // receiver mode: corner of the first-order high-pass that the offset loop makes of outp - outn
    parameter real fc_loop = 19e3 from (0:inf);

    // trim switches are pfets with their sources on vdd, open with the pin within about vsg_switch of vdd
    parameter real vsg_switch = 0.93 from (0:inf);
    parameter real switch_width = 0.07 from (0:inf);

    // the mode inverter releases the loop with dcoc_en above enable_ratio of the supply
    parameter real enable_ratio = 0.475 from (0:1);
    parameter real enable_width = 3e-3 from (0:inf);

    branch (in, vss) pin;

    real wz, wv, w0, wzi, w0i, wl, code, tz, ipin, vopen, leak, raw;

    analog begin
        wz = `M_TWO_PI * fz_deg;
        wv = `M_TWO_PI * f0_vcg;
        w0 = `M_TWO_PI * f0_amp;
        wzi = `M_TWO_PI * fz_in;
        w0i = `M_TWO_PI * f0_in;
        wl = `M_TWO_PI * fc_loop;

        // trim code from the static pins, each switch a logistic step, written with tanh so that it cannot overflow
        vopen = V(vdd, vss) - vsg_switch;
        code = 4 * (1 + tanh((V(trim3, vss) - vopen) / (2 * switch_width)))
             + 2 * (1 + tanh((V(trim2, vss) - vopen) / (2 * switch_width)))
             + 1 * (1 + tanh((V(trim1, vss) - vopen) / (2 * switch_width)))
             + 0.5 * (1 + tanh((V(trim0, vss) - vopen) / (2 * switch_width)));

        // load conductance falls by 1/code_span of its code-0 value a step
        tz = tz0 * (1 - code_fit / code_span) / (1 - code / code_span);

        // input: vin0 + Zin(s) i_in, with the voltage noise in series
        ipin = I(pin);
        I(zdc) <+ V(zdc) - rin * ipin;
        I(zpeak) <+ ddt(V(zpeak)) / w0i - V(zslope);
        I(zslope) <+ ddt(V(zslope)) / w0i + V(zslope) / q_in + V(zpeak)
                     - V(zdc) - ddt(V(zdc)) / wzi;
        V(pin) <+ vin0 + V(zpeak) + white_noise(en_white, "input voltage");

        // sensed current, with the input-referred noise current added
        I(sense) <+ V(sense) - tz * ipin;
        I(sense) <+ white_noise(tz * tz * in_white, "input current");
        I(sense) <+ flicker_noise(tz * tz * in_flicker, flicker_exponent, "input flicker");

        // degeneration zero and the vcg pair
        I(vcg) <+ ddt(V(vcg)) / wv - V(vcgslope);
        I(vcgslope) <+ ddt(V(vcgslope)) / wv + V(vcgslope) / q_vcg + V(vcg)
                       - V(sense) - ddt(V(sense)) / wz;

        // post-amplifier output and follower pair
        I(amp) <+ ddt(V(amp)) / w0 - V(slope);
        I(slope) <+ ddt(V(slope)) / w0 + V(slope) / q_amp + V(amp) - V(vcg);

        // output stage noise
        I(stages) <+ V(stages);
        I(stages) <+ white_noise(eo_white, "output stages");

        // hold switch across the integrator, in units of the loop's gain: at most 1e4 with dcoc_en low, and
        // 1 where the loop removes half the DC, so that this share follows a logistic step
        leak = 1 / (1e-4 + exp(min((V(dcoc_en, vss) - enable_ratio * V(vdd, vss)) / enable_width, 80)));

        // offset loop, which starts from zero correction when released, so the output does not jump
        raw = voff + V(amp) + V(stages);
        I(correction) <+ ddt(V(correction)) / wl - (raw - V(correction)) + leak * V(correction);

        // outputs about their common mode
        V(outp, vss) <+ vocm + (raw - V(correction)) / 2;
        V(outn, vss) <+ vocm - (raw - V(correction)) / 2;

        // bias input and supply current
        I(ibias, vss) <+ V(ibias, vss) / rbias;
        I(vdd, vss) <+ idd;
    end
endmodule
