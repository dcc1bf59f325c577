// Behavioural model of the didtia front end, in the blocks' small-signal terms.
`include "constants.vams"
`include "disciplines.vams"

module didtia(vdd, vss, inp, outp, outn, code0, code1, code2, dac_on, hold, itest, range);
    inout vdd, vss, inp, outp, outn, itest;
    input code0, code1, code2, dac_on, hold, range;
    electrical vdd, vss, inp, outp, outn, code0, code1, code2, dac_on, hold, itest, range;
    electrical shelf, aux, dsig, pair, sense, corr, dacbias;

    // INPUT STAGE
    parameter real vx = 0.4326 from (0:inf);        // operating voltage of inp
    parameter real rs = 431.6 from (0:inf);         // shunt from inp to vss (RS and the DAC)
    parameter real x = 6.37 from (0:inf);           // gm1 rs, the loop of M1 below the couplings
    parameter real rin = 17.67 from (0:inf);        // input resistance above the couplings
    parameter real cin = 123.9e-15 from [0:inf);    // capacitance at inp
    parameter real fc = 12.41e6 from (0:inf);       // coupling shelf
    parameter real faux = 0.8546e9 from (0:inf);    // auxiliary pole
    parameter real rd = 256.0 from (0:inf);         // drain resistance of the signal half
    parameter real cd = 245.5e-15 from (0:inf);     // drain capacitance with the post-amplifier's input

    // INPUT STAGE IN RANGE HIGH
    parameter real rin_high = 17.67 from (0:inf);
    parameter real cin_high = 123.9e-15 from [0:inf);
    parameter real fc_high = 12.41e6 from (0:inf);
    parameter real faux_high = 0.8546e9 from (0:inf);

    // POST-AMPLIFIER
    parameter real apost = 3.314 from (0:inf);      // differential gain, outputs open
    parameter real rout = 268.6 from (0:inf);       // output resistance of each side
    parameter real cout = 182.8e-15 from [0:inf);   // output capacitance of each side
    parameter real gx = 3.402e-3 from [0:inf);      // negative conductance of the cross-coupled pair
    parameter real fx = 2.979e9 from (0:inf);       // corner of the cross-coupled pair's source capacitor
    parameter real vcm = 0.9088 from (0:inf);       // output common mode

    // OFFSET LOOP
    parameter real steer = 0.5939 from (0:inf);     // output offset per volt of corr - cref, outputs open
    parameter real fota = 324.1e3 from (0:inf);     // unity gain of corr - cref over outp - outn
    parameter real aota = 1532 from (1:inf);        // its DC gain
    parameter real fsense = 687.3e3 from (0:inf);   // sense filter and OTA poles, lumped
    parameter real thold = 1.0 from (0:inf);        // decay of corr - cref in hold

    // TEST DAC
    parameter real iunit = 8.454e-6 from [0:inf);   // current per code
    parameter real tdac = 127.1e-9 from (0:inf);    // settling of the gated bias after dac_on rises
    parameter real vcomply = 0.05 from (0:inf);     // output compliance of the sinks

    // NOISE AND SUPPLY
    parameter real inoise = 17.19e-12 from [0:inf); // input-referred noise density, A/rtHz
    parameter real idd = 8.743e-3 from [0:inf);     // supply current in normal mode
    parameter real inoise_high = 17.19e-12 from [0:inf); // range high, at its largest photodiode
    parameter real idd_high = 8.743e-3 from [0:inf);
    parameter real vlogic = 0.03 from (0:inf);      // width of the digital inputs' transition

    real vth, held, on, code, high, rin_now, cin_now, fc_now, faux_now, v, gm1, aaux, im1, gpost, gsteer, idac, vod;

    analog begin
        // DIGITAL INPUTS
        vth = V(vdd, vss) / 2;
        held = 0.5 * (1 + tanh((V(hold, vss) - vth) / vlogic));
        on = 0.5 * (1 + tanh((V(dac_on, vss) - vth) / vlogic));
        code = 0.5 * (1 + tanh((V(code0, vss) - vth) / vlogic))
             + 1.0 * (1 + tanh((V(code1, vss) - vth) / vlogic))
             + 2.0 * (1 + tanh((V(code2, vss) - vth) / vlogic));

        // RANGE
        // The range units add gm to the auxiliary amplifier, which moves the input stage's figures.
        high = 0.5 * (1 + tanh((V(range, vss) - vth) / vlogic));
        rin_now = rin + high * (rin_high - rin);
        cin_now = cin + high * (cin_high - cin);
        fc_now = fc + high * (fc_high - fc);
        faux_now = faux + high * (faux_high - faux);

        // INPUT STAGE
        // M1 alone below the couplings; MB multiplies its gm by 1 + aaux above them.
        gm1 = x / rs;
        aaux = (1 / rin_now - 1 / rs) / gm1 - 1;
        v = V(inp, vss) - vx;
        I(shelf) <+ 1e-3 * (V(shelf) - v + ddt(V(shelf)) / (`M_TWO_PI * fc_now));
        I(aux) <+ 1e-3 * (V(aux) - (v - V(shelf)) + ddt(V(aux)) / (`M_TWO_PI * faux_now));
        im1 = gm1 * (v + aaux * V(aux));
        I(inp, vss) <+ v / rs + im1 + cin_now * ddt(V(inp, vss));
        I(inp, vss) <+ white_noise(inoise * inoise + high * (inoise_high * inoise_high - inoise * inoise), "input");

        // DRAIN
        // V(dsig) is d_sig less d_ref, and falls with light.
        I(dsig) <+ V(dsig) / rd + cd * ddt(V(dsig)) - im1;

        // POST-AMPLIFIER
        gpost = apost / (2 * rout);
        gsteer = steer / (2 * rout);
        vod = V(outp, outn);
        I(pair) <+ 1e-3 * (V(pair) - vod / 2 + ddt(V(pair)) / (`M_TWO_PI * fx));
        I(outp, vss) <+ (V(outp, vss) - vcm) / rout + cout * ddt(V(outp, vss))
                        + gpost * V(dsig) + gsteer * V(corr) - gx * (vod / 2 - V(pair));
        I(outn, vss) <+ (V(outn, vss) - vcm) / rout + cout * ddt(V(outn, vss))
                        - gpost * V(dsig) - gsteer * V(corr) + gx * (vod / 2 - V(pair));

        // OFFSET LOOP
        // corr - cref integrates the sensed output while hold is low, and decays slowly in hold.
        I(sense) <+ 1e-3 * (V(sense) - vod + ddt(V(sense)) / (`M_TWO_PI * fsense));
        I(corr) <+ 1e-3 * (ddt(V(corr)) / (`M_TWO_PI * fota) - (1 - held) * (V(sense) - V(corr) / aota)
                           + V(corr) / (`M_TWO_PI * fota * thold));

        // TEST DAC
        // The output switch follows dac_on at once; the gated bias settles over tdac.
        I(dacbias) <+ 1e-3 * (V(dacbias) - on + tdac * ddt(V(dacbias)));
        idac = iunit * code * on * V(dacbias);
        I(inp, vss) <+ idac * tanh(V(inp, vss) / vcomply);
        I(itest, vss) <+ idac * tanh(V(itest, vss) / vcomply);

        // SUPPLY
        I(vdd, vss) <+ (idd + high * (idd_high - idd)) * tanh(V(vdd, vss) / 0.1);
    end
endmodule
