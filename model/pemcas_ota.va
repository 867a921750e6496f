// =============================================================================
// pemcas_ota.va  Behavioural model of the Pemcas OTA
// =============================================================================

`include "disciplines.vams"

module pemcas_ota(VDD, VSS, INP, INN, OUTP, OUTN, IREF, MODE, VICM);
    inout VDD, VSS, INP, INN, OUTP, OUTN, IREF, MODE, VICM;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, IREF, MODE, VICM;

    // lagged output current (second pole) and lagged CM error (CM loop)
    electrical XD, XC;

    // -------------------------------------------------------------------------
    // One set for each mode
    // -------------------------------------------------------------------------
    // gm: differential transconductance, so that the DC gain is gm*rout
    // isr: largest current that one side delivers, the slew current
    // rout, cout: output resistance and capacitance of one side
    // tau2: second pole of the transconductance
    // cin: input capacitance of one side to VSS
    // gcm, taucm: CM loop transconductance and its pole, toward vocm
    // vhi, vlo, vclip: output levels where the gain has fallen to 55 dB,
    //   and the softness of the clip beyond them
    parameter real gm_fast    = 1.4m   from (0:inf);
    parameter real gm_slow    = 0.7m   from (0:inf);
    parameter real isr_fast   = 110u   from (0:inf);
    parameter real isr_slow   = 30u    from (0:inf);
    parameter real rout_fast  = 3M     from (0:inf);
    parameter real rout_slow  = 10M    from (0:inf);
    parameter real cout_fast  = 150f   from [0:inf);
    parameter real cout_slow  = 150f   from [0:inf);
    parameter real tau2_fast  = 0.5n   from [0:inf);
    parameter real tau2_slow  = 1n     from [0:inf);
    parameter real cin_fast   = 100f   from [0:inf);
    parameter real cin_slow   = 100f   from [0:inf);
    parameter real gcm_fast   = 1m     from [0:inf);
    parameter real gcm_slow   = 0.3m   from [0:inf);
    parameter real taucm_fast = 2n     from [0:inf);
    parameter real taucm_slow = 6n     from [0:inf);
    parameter real vocm_fast  = 0.6;
    parameter real vocm_slow  = 0.6;
    parameter real vicm_fast  = 0.45;
    parameter real vicm_slow  = 0.45;
    parameter real vhi_fast   = 0.85;
    parameter real vhi_slow   = 0.85;
    parameter real vlo_fast   = 0.35;
    parameter real vlo_slow   = 0.35;
    parameter real vclip_fast = 20m    from (0:inf);
    parameter real vclip_slow = 20m    from (0:inf);
    parameter real idd_fast   = 0.5m   from [0:inf);
    parameter real idd_slow   = 0.15m  from [0:inf);

    // -------------------------------------------------------------------------
    // Pins and mode select
    // -------------------------------------------------------------------------
    parameter real rvicm      = 10k    from (0:inf);
    parameter real riref      = 55k    from (0:inf);
    parameter real rmode      = 1M     from (0:inf);
    parameter real vmode_band = 20m    from (0:inf);
    parameter real vdd_on     = 0.9;
    parameter real vdd_band   = 30m    from (0:inf);
    parameter real a_clip     = 562.34 from (1:inf);

    real vdd, fast, on;
    real gm, isr, rout, cout, tau2, cin, gcm, taucm;
    real vocm, vicm, vhi, vlo, vclip, idd, gclip;
    real vid, idm, vcm, vp, vn, clipp, clipn;

    analog function real blend;
        input slow, fast, select;
        real slow, fast, select;
        blend = slow + select * (fast - slow);
    endfunction

    analog begin
        vdd  = V(VDD, VSS);
        fast = 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * vdd) / vmode_band));
        on   = 0.5 * (1 + tanh((vdd - vdd_on) / vdd_band));

        gm    = blend(gm_slow,    gm_fast,    fast);
        isr   = blend(isr_slow,   isr_fast,   fast);
        rout  = blend(rout_slow,  rout_fast,  fast);
        cout  = blend(cout_slow,  cout_fast,  fast);
        tau2  = blend(tau2_slow,  tau2_fast,  fast);
        cin   = blend(cin_slow,   cin_fast,   fast);
        gcm   = blend(gcm_slow,   gcm_fast,   fast);
        taucm = blend(taucm_slow, taucm_fast, fast);
        vocm  = blend(vocm_slow,  vocm_fast,  fast);
        vicm  = blend(vicm_slow,  vicm_fast,  fast);
        vhi   = blend(vhi_slow,   vhi_fast,   fast);
        vlo   = blend(vlo_slow,   vlo_fast,   fast);
        vclip = blend(vclip_slow, vclip_fast, fast);
        idd   = blend(idd_slow,   idd_fast,   fast);

        // The clip conductance at vhi or vlo brings the gain to a_clip, with
        // the other side at rest.
        gclip = max(2 * gm / a_clip - 2 / rout, 0);

        // Input pair
        // small-signal current gm*vid/2 a side, never more than isr
        vid = V(INP, INN);
        idm = on * isr * tanh(gm * vid / (2 * isr));
        I(INP, VSS) <+ ddt(cin * V(INP, VSS));
        I(INN, VSS) <+ ddt(cin * V(INN, VSS));

        // Second pole
        // V(XD) carries the current in mA, so that its tolerance is a voltage's
        I(XD) <+ V(XD) - 1e3 * idm;
        I(XD) <+ ddt(tau2 * V(XD));

        // CM loop
        vp  = V(OUTP, VSS);
        vn  = V(OUTN, VSS);
        vcm = 0.5 * (vp + vn);
        I(XC) <+ V(XC) - (vcm - vocm);
        I(XC) <+ ddt(taucm * V(XC));

        // Output clip
        // a conductance that rises exponentially beyond vhi and below vlo
        clipp = gclip * vclip * (limexp((vp - vhi) / vclip) - limexp((vlo - vp) / vclip));
        clipn = gclip * vclip * (limexp((vn - vhi) / vclip) - limexp((vlo - vn) / vclip));

        // Outputs
        I(OUTP, VSS) <+ -1e-3 * V(XD) + gcm * V(XC) + (vp - vocm) / rout
                        + clipp + ddt(cout * vp);
        I(OUTN, VSS) <+  1e-3 * V(XD) + gcm * V(XC) + (vn - vocm) / rout
                        + clipn + ddt(cout * vn);

        // Pins and supply
        I(VICM, VSS) <+ (V(VICM, VSS) - on * vicm) / rvicm;
        I(IREF, VSS) <+ V(IREF, VSS) / riref;
        I(MODE, VSS) <+ V(MODE, VSS) / rmode;
        I(VDD, VSS)  <+ on * idd;
    end
endmodule
