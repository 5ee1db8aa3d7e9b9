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
    parameter real    clm    = 0.1     from [0:inf);
    parameter real    sigma  = 0.05;
    parameter real    roll   = 0.0;
    parameter real    vdibl  = 0.5     from (0:inf);
    parameter real    spread = 1.0     from (0:inf);
    parameter real    sharp  = 4.0     from (0:inf);
    parameter real    dl     = 0.0;
    parameter real    dw     = 0.0;
    parameter real    cox    = 1e-2    from [0:inf);
    parameter real    cgo    = 3e-10   from [0:inf);
    parameter real    cgf    = 0       from [0:inf);
    parameter real    cj     = 1e-3    from [0:inf);
    parameter real    cjsw   = 1e-10   from [0:inf);
    parameter real    pb     = 0.8     from (0:inf);
    parameter real    mj     = 0.4     from (0:1);
    parameter real    mjsw   = 0.3     from (0:1);
    parameter real    cdf    = 0       from [0:inf);

    real ut, width, vgb, vdb, vsb, low, high, vds, weff, leff, short, threshold, shifted, vp, slope;
    real forward, reverse, i_f, i_r, vdsat, specific, knee, vdeff, mobility, velocity, modulation, ids;
    real q_f, q_r, profile, area, inversion, depletion, vgs, vgd, overlap;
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

    analog begin
        ut = $vt;

        // normalised frame, the lower of drain and source taken as source
        vgb = type * V(g, b);
        vdb = type * V(d, b);
        vsb = type * V(s, b);
        swapped = vdb < vsb;
        low  = min(vsb, vdb);
        high = max(vsb, vdb);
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
        forward = ln(1 + limexp((vp - low) / (2 * width)));
        reverse = ln(1 + limexp((vp - high) / (2 * width)));
        i_f   = forward * forward;
        i_r   = reverse * reverse;
        vdsat = 2 * width * forward;

        // drain current with velocity saturation, mobility and length modulation
        specific   = 2 * slope * kp * weff / leff * width * width;
        knee       = vdsat + 4 * width;
        vdeff      = vds / pow(1 + pow(vds / knee, sharp), 1 / sharp);
        mobility   = 1 + theta * vdsat;
        velocity   = 1 + vdeff / (ucrit * leff);
        modulation = 1 + clm * (vds - vdeff);
        ids = specific * (i_f - i_r) * modulation / (mobility * velocity);
        if (swapped)
            ids = -ids;

        // charges: inversion split evenly, depletion, overlap and junctions
        q_f = sqrt(0.25 + i_f) - 0.5;
        q_r = sqrt(0.25 + i_r) - 0.5;
        profile   = 2.0 / 3.0 * (q_f * q_f + q_f * q_r + q_r * q_r) / (q_f + q_r + 1e-30);
        area      = cox * weff * leff;
        inversion = -area * 2 * slope * width * profile;
        depletion = -area * gamma * (sqrt(phi + vp + 4 * ut) - 2 * sqrt(ut));
        vgs = vgb - vsb;
        vgd = vgb - vdb;
        overlap = cgo * weff + cgf / 2;
        drain_junction  = junction(vdb, ad, cj, mj, pb) + junction(vdb, pd, cjsw, mjsw, pb) + cdf * vdb;
        source_junction = junction(vsb, as, cj, mj, pb) + junction(vsb, ps, cjsw, mjsw, pb) + cdf * vsb;
        qg = -(inversion + depletion) + overlap * (vgs + vgd);
        qd = inversion / 2 - overlap * vgd + drain_junction;
        qs = inversion / 2 - overlap * vgs + source_junction;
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
