// kenrail behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kenrail(VIN, VOUT, VREF, EN, VSS);
    inout VIN, VOUT, VREF, EN, VSS;
    electrical VIN, VOUT, VREF, EN, VSS;

    // circuit nodes
    electrical N1, N1M, NG, SI, SO, ND, FB, VBI, VBO;

    // enable states (filter, EN_I, core), dimensionless 0 to 1, and the bias excess
    electrical ENF, ENI, CORE, BX;

    // enable chain
    parameter real ven_th = 0.9 from (0:inf);
    parameter real t_en = 65e-9 from (0:inf);
    parameter real t_off = 20e-9 from (0:inf);
    parameter real g_clamp = 3e-3 from (0:inf);
    parameter real t_core = 0.45e-6 from (0:inf);

    // stage 1 and mirror
    parameter real itail = 5.3e-6 from (0:inf);
    parameter real gm1 = 30e-6 from (0:inf);
    parameter real g1 = 0.5e-6 from [0:inf);
    parameter real c1 = 0.5e-12 from [0:inf);
    parameter real cm = 0.5e-12 from [0:inf);
    parameter real gmm = 50e-6 from (0:inf);
    parameter real vmq = 0.73 from (-inf:inf);

    // stage 2
    parameter real i2q = 32e-6 from (0:inf);
    parameter real i2max = 72e-6 from (0:inf);
    parameter real gm2 = 270e-6 from (0:inf);
    parameter real v1q = 0.81 from (-inf:inf);
    parameter real g2 = 2e-6 from [0:inf);
    parameter real c2 = 0.15e-12 from [0:inf);

    // current buffers and damper
    parameter real ibuf = 33e-6 from (0:inf);
    parameter real gmi = 0.14e-3 from (0:inf);
    parameter real gmo = 0.8e-3 from (0:inf);
    parameter real iexcess = 2e-6 from [0:inf);
    parameter real vsiq = 0.45 from (-inf:inf);
    parameter real vsoq = 0.48 from (-inf:inf);
    parameter real ci = 1.33e-12 from [0:inf);
    parameter real co = 1.87e-12 from [0:inf);
    parameter real rd = 10e3 from (0:inf);
    parameter real cd = 0.98e-12 from [0:inf);

    // buffer gate lines
    parameter real vbiq = 1.24 from (-inf:inf);
    parameter real vboq = 1.18 from (-inf:inf);
    parameter real ibi = 2e-6 from (0:inf);
    parameter real ibo = 2e-6 from (0:inf);
    parameter real gbi = 3.2e-6 from (0:inf);
    parameter real gbo = 3.3e-6 from (0:inf);
    parameter real cbi = 0.1e-12 from [0:inf);
    parameter real cbo = 0.18e-12 from [0:inf);
    parameter real cgi = 0 from [0:inf);
    parameter real cgo = 0.1e-12 from [0:inf);

    // pass device and divider
    parameter real kp = 0.07 from (0:inf);
    parameter real vtp = 0.98 from (-inf:inf);
    parameter real np = 1.94 from (0:inf);
    parameter real lambda = 0.1 from [0:inf);
    parameter real cgs = 1.4e-12 from [0:inf);
    parameter real cgd = 0.2e-12 from [0:inf);
    parameter real rdiv = 300e3 from (0:inf);
    parameter real kdiv = 0.5 from (0:1);
    parameter real cout = 100e-12 from [0:inf);

    // bias excess after the core start
    parameter real tau_b = 0.4e-6 from (0:inf);
    parameter real kng = 0.2 from [0:inf);
    parameter real kon = 0.3 from [0:inf);

    // supply
    parameter real iq = 112e-6 from [0:inf);
    parameter real ipd = 1e-9 from [0:inf);

    // The state nodes carry currents of cstate times a rate, so that their residuals are of
    // the same order as the circuit's own.
    real cstate, wlogic, vknee, gpark, gleak, tfilt, tmin;

    real kb, ut, s_en, th_f, en_i, on;
    real tau_fr, tau_g, tau_kr, rate_f, rate_k;
    real vd, i_p1, im, am, i_m;
    real sq, vs2, v0, i_pd;
    real ai, ao, i_ci, i_co;
    real vsg, vsd, nut, x, vdsat, id;

    analog function real softplus;
        input arg;
        real arg;
        begin
            if (arg > 30.0)
                softplus = arg + ln(1.0 + exp(-arg));
            else
                softplus = ln(1.0 + exp(arg));
        end
    endfunction

    // Current a gate line takes at v: a diode of slope gline above its knee, fed by iline, so
    // that it takes nothing at vq.
    analog function real line;
        input v, vq, iline, gline;
        real v, vq, iline, gline;
        real knee, vk;
        begin
            knee = 0.05;
            vk = vq - knee * ln(exp(min(max(iline / (gline * knee), 1e-6), 80.0)) - 1.0);
            line = gline * knee * softplus((v - vk) / knee) - iline;
        end
    endfunction

    analog function real step;
        input arg, width;
        real arg, width;
        begin
            step = 0.5 * (1.0 + tanh(arg / width));
        end
    endfunction

    analog begin
        cstate = 1e-12;
        wlogic = 0.02;
        vknee = 0.1;
        gpark = 1e-3;
        gleak = 1e-12;
        tmin = 1e-9;
        ut = $vt;

        // Empty the EN filter within about 1 ns and recharge it slowly, as kenrail_pd does, so
        // that a short low pulse still parks the core in part.
        tfilt = 1e-9;
        tau_g = max(t_off, tmin) / ln(2.0);
        tau_fr = max(t_en - t_off, tmin) / ln(2.0);
        tau_kr = max(t_core - t_en - 0.15 * (c1 + cd) / (itail + iexcess), tmin) / ln(2.0);

        // enable input
        s_en = step(V(EN, VSS) - ven_th, 0.02);

        // filter
        rate_f = s_en / tau_fr + (1.0 - s_en) / tfilt;
        I(ENF, VSS) <+ cstate * rate_f * (V(ENF, VSS) - s_en) + ddt(cstate * V(ENF, VSS));
        th_f = step(V(ENF, VSS) - 0.5, wlogic);

        // EN_I, the NG clamp release
        I(ENI, VSS) <+ cstate * (V(ENI, VSS) - th_f) / tau_g + ddt(cstate * V(ENI, VSS));
        en_i = step(V(ENI, VSS) - 0.5, wlogic);

        // core start after EN_I
        rate_k = en_i / tau_kr + (1.0 - en_i) / tau_g;
        I(CORE, VSS) <+ cstate * rate_k * (V(CORE, VSS) - en_i) + ddt(cstate * V(CORE, VSS));
        on = step(V(CORE, VSS) - 0.5, 0.5 * wlogic);

        // The bias lines are kicked when the core starts and when NG falls, and recover slowly,
        // so every current fed from PB or NB is scaled by 1 + excess.
        I(BX, VSS) <+ cstate * V(BX, VSS) / tau_b + ddt(cstate * V(BX, VSS))
            + ddt(cstate * (kng * V(NG, VSS) - kon * on));
        // Keep the scale above 5 %, because a power-down from dropout (NG near VSS) can kick
        // the excess below -1, and a negative feed has no solution in the gate lines.
        kb = 0.05 + 0.05 * softplus((0.95 + V(BX, VSS)) / 0.05);

        // NG clamp and parked lines
        I(VIN, NG) <+ g_clamp * (1.0 - en_i) * V(VIN, NG);
        I(N1, VSS) <+ gpark * (1.0 - en_i) * V(N1, VSS);
        I(N1M, VSS) <+ gpark * (1.0 - en_i) * V(N1M, VSS);
        I(SI, VSS) <+ gpark * (1.0 - en_i) * V(SI, VSS);
        I(SO, VSS) <+ gpark * (1.0 - en_i) * V(SO, VSS);
        I(VBI, VSS) <+ gpark * (1.0 - en_i) * V(VBI, VSS);
        I(VBO, VSS) <+ gpark * (1.0 - en_i) * V(VBO, VSS);

        // buffer gate lines
        I(VBI, VSS) <+ en_i * line(V(VBI, VSS), vbiq, kb * ibi, gbi) + ddt(cbi * V(VBI, VSS));
        I(VBI, SI) <+ ddt(cgi * V(VBI, SI));
        I(VBO, VSS) <+ en_i * line(V(VBO, VSS), vboq, kb * ibo, gbo) + ddt(cbo * V(VBO, VSS));
        I(VBO, SO) <+ ddt(cgo * V(VBO, SO));

        // stage 1
        vd = V(VREF, VSS) - V(FB, VSS);
        i_p1 = on * kb * itail * step(vd, itail / gm1);
        I(VIN, N1) <+ i_p1 * tanh(V(VIN, N1) / vknee);
        I(VIN, N1M) <+ (on * kb * itail - i_p1) * tanh(V(VIN, N1M) / vknee);
        I(N1, VSS) <+ on * g1 * (V(N1, VSS) - v1q);
        I(N1, VSS) <+ ddt(c1 * V(N1, VSS));

        // mirror, diode side at N1M
        im = kb * (0.5 * itail + iexcess);
        am = gmm * ln(2.0) / im;
        i_m = im * pow(softplus(am * (V(N1M, VSS) - vmq)) / ln(2.0), 2);
        I(N1M, VSS) <+ i_m + ddt(cm * V(N1M, VSS));
        I(N1, VSS) <+ i_m * tanh(V(N1, VSS) / vknee);

        // stage 2
        sq = i2q / i2max;
        vs2 = i2q * (1.0 - sq) / gm2;
        v0 = v1q - vs2 * ln(sq / (1.0 - sq));
        i_pd = on * kb * i2max * step(V(N1, VSS) - v0, 2.0 * vs2);
        I(NG, VSS) <+ i_pd * tanh(V(NG, VSS) / vknee);
        I(VIN, NG) <+ on * kb * i2q * tanh(V(VIN, NG) / vknee);
        I(NG, VSS) <+ on * g2 * (V(NG, VSS) - 0.5 * V(VIN, VSS));
        I(NG, VSS) <+ ddt(c2 * V(NG, VSS));

        // inner buffer, source SI
        ai = 2.0 * ln(2.0) * gmi / ibuf;
        i_ci = on * kb * ibuf / ln(2.0) * softplus(ai * (V(VBI, SI) - vbiq + vsiq));
        I(VIN, N1) <+ on * kb * (ibuf + iexcess) * tanh(V(VIN, N1) / vknee);
        I(N1, SI) <+ i_ci * tanh(V(N1, SI) / vknee);
        I(SI, VSS) <+ on * kb * ibuf * tanh(V(SI, VSS) / vknee);
        I(NG, SI) <+ ddt(ci * V(NG, SI));

        // outer buffer, source SO
        ao = 2.0 * ln(2.0) * gmo / ibuf;
        i_co = on * kb * ibuf / ln(2.0) * softplus(ao * (V(VBO, SO) - vboq + vsoq));
        I(VIN, N1M) <+ on * kb * (ibuf + iexcess) * tanh(V(VIN, N1M) / vknee);
        I(N1M, SO) <+ i_co * tanh(V(N1M, SO) / vknee);
        I(SO, VSS) <+ on * kb * ibuf * tanh(V(SO, VSS) / vknee);
        I(VOUT, SO) <+ ddt(co * V(VOUT, SO));

        // damper
        I(N1, ND) <+ ddt(cd * V(N1, ND));
        I(ND, VSS) <+ V(ND, VSS) / rd;

        // pass device
        vsg = V(VIN, NG);
        vsd = V(VIN, VOUT);
        nut = 2.0 * np * ut;
        x = softplus((vsg - vtp) / nut);
        vdsat = nut * x;
        id = kp * nut * nut * x * x * tanh(vsd / (vdsat + 0.05)) * (1.0 + lambda * vsd);
        I(VIN, VOUT) <+ id;
        I(VIN, NG) <+ ddt(cgs * V(VIN, NG));
        I(NG, VOUT) <+ ddt(cgd * V(NG, VOUT));

        // divider and output capacitor
        I(VOUT, FB) <+ V(VOUT, FB) / (rdiv * (1.0 - kdiv));
        I(FB, VSS) <+ V(FB, VSS) / (rdiv * kdiv);
        I(VOUT, VSS) <+ ddt(cout * V(VOUT, VSS));

        // Charge the core's remaining supply current to VIN directly, so that the ground
        // current equals iq whatever the split between the stages.
        I(VIN, VSS) <+ on * (iq - itail - 2.0 * (ibuf + iexcess) - i2q) + (1.0 - en_i) * ipd;

        // leakage on the inner nodes
        I(N1, VSS) <+ gleak * V(N1, VSS);
        I(N1M, VSS) <+ gleak * V(N1M, VSS);
        I(NG, VSS) <+ gleak * V(NG, VSS);
        I(SI, VSS) <+ gleak * V(SI, VSS);
        I(SO, VSS) <+ gleak * V(SO, VSS);
        I(VBI, VSS) <+ gleak * V(VBI, VSS);
        I(VBO, VSS) <+ gleak * V(VBO, VSS);
    end
endmodule
