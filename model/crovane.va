// Crovane envelope model: the drive amplitude, VCTRL and Cint's state of the
// whole oscillator loop in continuous time. The resonator's envelope grows or
// decays with the in-phase loop gain over 2Q / w0, the detector turns the
// amplitude into HOLD - REPL, and the gm-C integrator moves VCTRL, which sets
// the triode's Rf and so the loop gain. Every block value is a parameter,
// fitted from block simulations at the corner in use (meas.model).

`include "constants.vams"
`include "disciplines.vams"

module crovane_envelope(amp, vctrl, z, pull);
    inout amp, vctrl, z, pull;
    electrical amp, vctrl, z, pull;

    // resonator and range
    parameter real q = 200 from (0:inf);
    parameter real rm = 40e3 from (0:inf);
    parameter real fs = 1.00116e6 from (0:inf);
    parameter integer range = 0 from [0:1];

    // TIA feedback: rppd bound, triode conductance, lag
    parameter real rppd = 50e3 from (0:inf);
    parameter real ktri = 4e-4 from (0:inf);
    parameter real vedge = 1.4;
    parameter real vsmooth = 0.05 from (0:inf);
    parameter real ceff = 3.5e-12 from (0:inf);
    parameter real phi0 = -0.24;

    // driver, series load on the motional branch, C0 cancellation residual, compression
    parameter real ad0 = 5.0 from (0:inf);
    parameter real rload = 10e3 from [0:inf);
    parameter real yft_re = 0;
    parameter real yft_im = 0;
    parameter real comp = 0;
    parameter real comp_span = 0.6 from (0:inf);
    parameter real amax = 1.3 from (0:inf);

    // detector, HOLD - REPL against the amplitude, one set a range
    parameter real det_zero_150 = 0.155 from (0:inf);
    parameter real det_slope_150 = 0.6 from (0:inf);
    parameter real det_curv_150 = 0;
    parameter real det_low_150 = 0.13 from (0:inf);
    parameter real det_high_150 = 0.18 from (0:inf);
    parameter real det_zero_500 = 0.51 from (0:inf);
    parameter real det_slope_500 = 0.8 from (0:inf);
    parameter real det_curv_500 = 0;
    parameter real det_low_500 = 0.44 from (0:inf);
    parameter real det_high_500 = 0.58 from (0:inf);

    // integrator
    parameter real gm_150 = 4e-7 from (0:inf);
    parameter real gm_500 = 1.2e-7 from (0:inf);
    parameter real vos_150 = 0;
    parameter real vos_500 = 0;
    parameter real itail = 4e-8 from (0:inf);
    parameter real cint = 15e-12 from (0:inf);
    parameter real rz = 6e6 from (0:inf);
    parameter real cvctrl = 2.3e-12 from (0:inf);

    // VCTRL clamp, Cint's limit and the low rail
    parameter real vhigh = 1.48;
    parameter real zhigh = 1.32;
    parameter real ilimit = 2e-8 from (0:inf);
    parameter real vlow = 0;
    parameter real vslope = 0.04 from (0:inf);

    // The amplitude node carries 1 nF, so its currents sit in the solver's usual range
    parameter real cnorm = 1e-9 from (0:inf);

    real w0, a, x, soft, rf, wrc, zmag, zph, pre, pim, dre, dim, den;
    real gre, gim, gain, held, zero, slope, curv, low, high, da, hold_repl;
    real gm, vos, iota;

    analog begin
        w0 = 2 * `M_PI * fs;
        a = max(V(amp), 0);

        // triode conductance, a softplus about the turn-on edge
        x = (vedge - V(vctrl)) / vsmooth;
        soft = (x > 30) ? x : ln(1 + exp(x));
        rf = rppd / (1 + rppd * ktri * vsmooth * soft);

        // transimpedance Rf / (1 + j w Rf Ceff) after a fixed lag
        wrc = w0 * rf * ceff;
        zmag = rf / sqrt(1 + wrc * wrc);
        zph = phi0 - atan(wrc);

        // loop gain seen by the motional branch, P / (1 - P Yft) / (Rm + Rload) with P = A0 Z
        pre = ad0 * zmag * cos(zph);
        pim = ad0 * zmag * sin(zph);
        dre = 1 - (pre * yft_re - pim * yft_im);
        dim = -(pre * yft_im + pim * yft_re);
        den = (rm + rload) * (dre * dre + dim * dim);
        gre = (pre * dre + pim * dim) / den;
        gim = (pim * dre - pre * dim) / den;

        // compression as fitted, held at the largest amplitude fitted, then the
        // driver clipping at ground, amax below DRIVE's DC
        held = min(a, comp_span);
        gain = gre * (1 - comp * held * held) / pow(1 + pow(a / amax, 4), 0.25);

        // envelope, dA/dt = (G - 1) A w0 / 2Q, with Q loaded by Rload
        I(amp) <+ cnorm * ddt(V(amp));
        I(amp) <+ -cnorm * (gain - 1) * a * w0 * (rm + rload) / (2 * q * rm);

        // detector, quadratic over the fitted span and straight beyond it
        if (range == 0) begin
            zero = det_zero_150; slope = det_slope_150; curv = det_curv_150;
            low = det_low_150; high = det_high_150;
            gm = gm_150; vos = vos_150;
        end else begin
            zero = det_zero_500; slope = det_slope_500; curv = det_curv_500;
            low = det_low_500; high = det_high_500;
            gm = gm_500; vos = vos_500;
        end
        da = min(max(a, low), high) - zero;
        hold_repl = slope * da + curv * da * da + (slope + 2 * curv * da) * (a - min(max(a, low), high));

        // integrator OTA, INP on REPL and INN on HOLD
        iota = itail * tanh(gm * (vos - hold_repl) / itail);

        // VCTRL: OTA, clamp, rail, Rz to Cint and the triode gate's load
        I(vctrl) <+ -iota;
        I(vctrl) <+ itail * limexp((V(vctrl) - vhigh) / vslope);
        I(vctrl) <+ -itail * limexp((vlow - V(vctrl)) / vslope);
        I(vctrl) <+ (V(vctrl) - V(z)) / rz;
        I(vctrl) <+ cvctrl * ddt(V(vctrl));

        // Cint, returned to EDGE, with its state limit
        I(z) <+ (V(z) - V(vctrl)) / rz;
        I(z) <+ ilimit * limexp((V(z) - zhigh) / vslope);
        I(z) <+ cint * ddt(V(z));

        // frequency pull in ppm, tan(loop phase) / 2Q with Q loaded by Rload
        V(pull) <+ 1e6 * gim * (rm + rload) / (max(gre, 1e-3) * 2 * q * rm);
    end
endmodule
