// ----------------------------------------------------------------------------
// models/ekv_fit.va
// EKV-style charge-based transistor fitted by dacorner
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module ekv_fit(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    // ------------------------------------------------------------------------
    // Instance and model parameters, as in dacorner/fit/model.py
    // ------------------------------------------------------------------------

    (*type="instance"*) parameter real w      = 1e-6    from (0:inf);
    (*type="instance"*) parameter real l      = 1.3e-7  from (0:inf);
    (*type="instance"*) parameter real ng     = 1       from [1:inf);
    (*type="instance"*) parameter real ad     = 0       from [0:inf);
    (*type="instance"*) parameter real as     = 0       from [0:inf);
    (*type="instance"*) parameter real pd     = 0       from [0:inf);
    (*type="instance"*) parameter real ps     = 0       from [0:inf);
    (*type="instance"*) parameter real mult   = 1       from (0:inf);
    parameter integer type   = 1       from [-1:1] exclude 0;

    parameter real    vto    = 0.4;
    parameter real    gamma  = 0.5     from (0:inf);
    parameter real    phi    = 0.8     from (0:inf);
    parameter real    kp     = 3e-4    from (0:inf);
    parameter real    theta  = 0.5     from [0:inf);
    parameter real    ucrit  = 5e6     from (0:inf);
    parameter real    theta2 = 0.0     from [0:inf);
    parameter real    thetab = 0.0     from [0:inf);
    parameter real    clm    = 0.1     from [0:inf);
    parameter real    vclm   = 0.3     from (0:inf);
    parameter real    lclm   = 1.0;
    parameter real    sigma  = 0.05;
    parameter real    roll   = 0.0;
    parameter real    eta    = 0.0;
    parameter real    vdibl  = 0.5     from (0:inf);
    parameter real    spread = 1.0     from (0:inf);
    parameter real    sharp  = 4.0     from (0:inf);
    parameter real    dl     = 0.0;
    parameter real    dw     = 0.0;
    parameter real    cox    = 1e-2    from [0:inf);
    parameter real    cgo    = 3e-10   from [0:inf);
    parameter real    cgf    = 0       from [0:inf);
    parameter real    cgl    = 0       from [0:inf);
    parameter real    vov    = 0.5;
    parameter real    wov    = 0.2     from (0:inf);
    parameter real    cj     = 1e-3    from [0:inf);
    parameter real    cjsw   = 1e-10   from [0:inf);
    parameter real    pb     = 0.8     from (0:inf);
    parameter real    mj     = 0.4     from (0:1);
    parameter real    mjsw   = 0.3     from (0:1);
    parameter real    cdf    = 0       from [0:inf);
    parameter real    dlc    = 0.0;

    real ut, width, vgb, vdb, vsb, low, high, vds, weff, leff, short, threshold, shifted, vp, slope;
    real pinch, depletion_source, i_f, i_r, vdsat, specific, knee, vdeff, mobility, velocity, modulation, ids;
    real q_f, q_r, shares, share_low, share_high, scale, inversion_low, inversion_high, inversion_drain;
    real inversion_source, area, depletion, vgs, vgd, overlap_source, overlap_drain;
    real drain_junction, source_junction, qg, qd, qs, qb;
    integer swapped;

    // depletion charge of one junction, linear below half the built-in potential
    analog function real junction;
        input v, size, density, grading, builtin;
        real v, size, density, grading, builtin, corner, clipped;
        begin
            corner  = -0.5 * builtin;
            clipped = max(v, corner);
            junction = density * size * (builtin / (1 - grading)
                       * (pow(1 + clipped / builtin, 1 - grading) - 1)
                       + (v - clipped) * pow(0.5, -grading));
        end
    endfunction

    // normalised inversion charge from 2 q + ln q = drive, four Newton steps
    analog function real charge;
        input drive;
        real drive, clipped, start, step;
        integer k;
        begin
            clipped = max(drive, -600);
            // ln(1 + x) rounds to zero below x = 1e-16, and a zero charge
            // makes the Newton step below not a number, so the tail takes x.
            if (abs(clipped / 2) > 30)
                start = max(clipped / 2, 0) + exp(-abs(clipped / 2));
            else
                start = max(clipped / 2, 0) + ln(1 + exp(-abs(clipped / 2)));
            start   = start * start;
            charge  = start / (0.5 + sqrt(0.25 + start));
            for (k = 0; k < 4; k = k + 1) begin
                step   = (2 * charge + ln(charge) - clipped) / (2 + 1 / charge);
                charge = max(charge - step, charge / 10);
            end
        end
    endfunction

    // gate charge over one edge of the channel, with the accumulating overlap
    analog function real overlap;
        input v, weff, cgo, cgf, cgl, vov, wov;
        real v, weff, cgo, cgf, cgl, vov, wov;
        begin
            overlap = (cgo * weff + cgf / 2) * v
                      + cgl * weff * wov * (max(v - vov, 0) / wov + ln(1 + exp(-abs(v - vov) / wov)));
        end
    endfunction

    analog begin
        ut = $vt;

        // normalised frame, the lower of drain and source taken as source
        vgb = type * V(g, b);
        vdb = type * V(d, b);
        vsb = type * V(s, b);
        // Taken by branches, not min and max, so that at equal drain and
        // source each end keeps its own derivative. With min and max both
        // follow one terminal there and the conductance at VDS = 0 vanishes.
        swapped = vdb < vsb;
        if (swapped) begin
            low  = vdb;
            high = vsb;
        end else begin
            low  = vsb;
            high = vdb;
        end
        vds  = high - low;
        weff = w - ng * dw;
        leff = l - dl;

        // pinch-off voltage and slope factor, with roll-off and DIBL on the threshold
        short     = 1e-7 / leff;
        threshold = vto - (roll + sigma * vdibl * (1 - exp(-vds / vdibl))) * short;
        shifted   = vgb - threshold + phi + gamma * sqrt(phi);
        if (shifted > 0)
            vp = shifted - phi - gamma * (sqrt(shifted + gamma * gamma / 4) - gamma / 2);
        else
            vp = -phi;
        slope = 1 + gamma / (2 * sqrt(phi + vp + 4 * ut));

        // forward and reverse normalised currents on a spread thermal voltage
        width   = spread * ut;
        // pinch-off moved with the source potential by a fitted share
        pinch = vp - eta * low;
        q_f   = charge((pinch - low) / width);
        q_r   = charge((pinch - high) / width);
        i_f   = q_f * q_f + q_f;
        i_r   = q_r * q_r + q_r;
        vdsat = 2 * width * sqrt(i_f);

        // drain current with velocity saturation, mobility and length modulation
        specific   = 2 * slope * kp * weff / leff * width * width;
        knee       = vdsat + 4 * width;
        vdeff      = vds / pow(1 + pow(vds / knee, sharp), 1 / sharp);
        // mobility by inversion and source depletion charge, logarithmic length modulation
        depletion_source = sqrt(phi + max(low, -phi / 2)) - sqrt(phi);
        mobility   = 1 + (theta + theta2 * vdsat) * vdsat + thetab * depletion_source;
        velocity   = 1 + vdeff / (ucrit * leff);
        modulation = 1 + clm * pow(short, lclm) * vclm * ln(1 + (vds - vdeff) / vclm);
        ids = specific * (i_f - i_r) * modulation / (mobility * velocity);
        if (swapped)
            ids = -ids;

        // charges: inversion split by Ward-Dutton, depletion, overlap and junctions
        shares     = 15 * (q_f + q_r) * (q_f + q_r) + 1e-30;
        share_low  = (6 * q_f * q_f * q_f + 12 * q_f * q_f * q_r + 8 * q_f * q_r * q_r + 4 * q_r * q_r * q_r) / shares;
        share_high = (6 * q_r * q_r * q_r + 12 * q_r * q_r * q_f + 8 * q_r * q_f * q_f + 4 * q_f * q_f * q_f) / shares;
        area  = cox * weff * (l - dlc);
        scale = -area * 2 * slope * width;
        inversion_low  = scale * share_low;
        inversion_high = scale * share_high;
        if (swapped) begin
            inversion_drain  = inversion_low;
            inversion_source = inversion_high;
        end else begin
            inversion_drain  = inversion_high;
            inversion_source = inversion_low;
        end
        depletion = -area * gamma * (sqrt(phi + vp + 4 * ut) - 2 * sqrt(ut));
        vgs = vgb - vsb;
        vgd = vgb - vdb;
        overlap_source = overlap(vgs, weff, cgo, cgf, cgl, vov, wov);
        overlap_drain  = overlap(vgd, weff, cgo, cgf, cgl, vov, wov);
        drain_junction  = junction(vdb, ad, cj, mj, pb) + junction(vdb, pd, cjsw, mjsw, pb) + cdf * vdb;
        source_junction = junction(vsb, as, cj, mj, pb) + junction(vsb, ps, cjsw, mjsw, pb) + cdf * vsb;
        qg = -(inversion_drain + inversion_source + depletion) + overlap_source + overlap_drain;
        qd = inversion_drain - overlap_drain + drain_junction;
        qs = inversion_source - overlap_source + source_junction;
        qb = depletion - drain_junction - source_junction;

        // A leak of 1 pS from each junction keeps a node between two off devices from floating.
        I(d, s) <+ mult * type * ids;
        I(d, b) <+ mult * 1e-12 * V(d, b);
        I(s, b) <+ mult * 1e-12 * V(s, b);
        I(g, b) <+ mult * type * ddt(qg);
        I(d, b) <+ mult * type * ddt(qd);
        I(s, b) <+ mult * type * ddt(qs);
    end
endmodule
