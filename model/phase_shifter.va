// ==============================================================================
// phase_shifter.va   behavioural model of the 24 GHz phase shifter
// ==============================================================================
// Quadrature all-pass filter after Koh and Rebeiz, "0.13-um CMOS Phase Shifters
// for X-, Ku-, and K-Band Phased Arrays", Section III.A and Fig. 3(d), then two
// weighted cells summed into the output loads. OpenVAF has no laplace filters,
// so every reactance is a ddt() on a node or branch of this module.

`include "disciplines.vams"
`include "constants.vams"

module phase_shifter(rfin_p, rfin_n, rfout_p, rfout_n, vss);
    inout rfin_p, rfin_n, rfout_p, rfout_n, vss;
    electrical rfin_p, rfin_n, rfout_p, rfout_n, vss;
    electrical ap, an, ip, in, qp, qn, slope_i, slope_q;
    electrical low_ip, low_in, low_qp, low_qn;

    branch (ap, ip) coil_p;
    branch (an, in) coil_n;

    // --------------------------------------------------------------------------
    // State, from the code table
    // --------------------------------------------------------------------------
    (*type="instance"*) parameter integer steer  = 7 from [0:7];
    (*type="instance"*) parameter integer sign_i = 0 from [0:1];
    (*type="instance"*) parameter integer sign_q = 0 from [0:1];

    // --------------------------------------------------------------------------
    // Filter and its loads
    // --------------------------------------------------------------------------
    parameter real cpin      = 15e-15  from [0:inf);
    parameter real cin       = 0.6e-12 from (0:inf);
    parameter real rbias     = 2.1e3   from (0:inf);
    parameter real lind      = 792e-12 from (0:inf);
    parameter real rind      = 8.0     from [0:inf);
    parameter real cwind     = 3e-15   from [0:inf);
    parameter real rshunt    = 354     from (0:inf);
    parameter real rbranch   = 180     from (0:inf);
    parameter real cbranch   = 170e-15 from (0:inf);
    parameter real cfollow   = 10e-15  from [0:inf);
    parameter real gfollow   = 0       from (-inf:inf);
    parameter real fcorner   = 2e9     from (0:inf);

    // --------------------------------------------------------------------------
    // Tail shares of the three DAC groups, steered to the I cell by steer bits
    // --------------------------------------------------------------------------
    parameter real group0    = 0.175   from [0:1];
    parameter real group1    = 0.325   from [0:1];
    parameter real group2    = 0.5     from [0:1];

    // --------------------------------------------------------------------------
    // Cell law 1/w(x) = a/x + b + c x + d/x^2, in ohms, x the cell's tail
    // share. d/x^2 is the emitter node's capacitance charged through the
    // emitter resistance, which turns the weight's phase at low share.
    // --------------------------------------------------------------------------
    parameter real frequency = 24e9    from (0:inf);
    parameter real ia_re     = 20      from (-inf:inf);
    parameter real ia_im     = 0       from (-inf:inf);
    parameter real ib_re     = 50      from (-inf:inf);
    parameter real ib_im     = 0       from (-inf:inf);
    parameter real ic_re     = 0       from (-inf:inf);
    parameter real ic_im     = 0       from (-inf:inf);
    parameter real id_re     = 0       from (-inf:inf);
    parameter real id_im     = 0       from (-inf:inf);
    parameter real qa_re     = 20      from (-inf:inf);
    parameter real qa_im     = 0       from (-inf:inf);
    parameter real qb_re     = 50      from (-inf:inf);
    parameter real qb_im     = 0       from (-inf:inf);
    parameter real qc_re     = 0       from (-inf:inf);
    parameter real qc_im     = 0       from (-inf:inf);
    parameter real qd_re     = 0       from (-inf:inf);
    parameter real qd_im     = 0       from (-inf:inf);

    // --------------------------------------------------------------------------
    // Compression and output pole
    // --------------------------------------------------------------------------
    parameter real vlim      = 0.2     from (0:inf);
    parameter real plim      = 0       from [-2:2];
    parameter real rload     = 100     from (0:inf);
    parameter real cout      = 20e-15  from [0:inf);

    real share_i, share_q, tau, tau_low;
    real den_re, den_im, den_sq, wi_re, wi_im, wq_re, wq_im;
    real full_i, full_q, mag_i, mag_q;
    real isat_i, isat_q, drive_i, drive_q, cell_i, cell_q;

    analog begin
        // ----------------------------------------------------------------------
        // Shares and weights
        // ----------------------------------------------------------------------
        share_i = group0 * (steer % 2) + group1 * ((steer / 2) % 2) + group2 * ((steer / 4) % 2);
        share_q = group0 + group1 + group2 - share_i;
        tau = 1.0 / (2.0 * `M_PI * frequency);
        tau_low = 1.0 / (2.0 * `M_PI * fcorner);

        wi_re = 0.0;
        wi_im = 0.0;
        if (share_i > 0.0) begin
            den_re = ia_re / share_i + ib_re + ic_re * share_i + id_re / (share_i * share_i);
            den_im = ia_im / share_i + ib_im + ic_im * share_i + id_im / (share_i * share_i);
            den_sq = den_re * den_re + den_im * den_im;
            wi_re = den_re / den_sq;
            wi_im = -den_im / den_sq;
        end
        wq_re = 0.0;
        wq_im = 0.0;
        if (share_q > 0.0) begin
            den_re = qa_re / share_q + qb_re + qc_re * share_q + qd_re / (share_q * share_q);
            den_im = qa_im / share_q + qb_im + qc_im * share_q + qd_im / (share_q * share_q);
            den_sq = den_re * den_re + den_im * den_im;
            wq_re = den_re / den_sq;
            wq_im = -den_im / den_sq;
        end

        // A cell limits at the input level vlim at full share. At a share x its
        // input limit scales as (x w(1) / w(x))^plim: plim = 1 where the tail
        // current sets the limit, 0 where the cell's input does.
        full_i = 1.0 / sqrt((ia_re + ib_re + ic_re + id_re) * (ia_re + ib_re + ic_re + id_re)
                          + (ia_im + ib_im + ic_im + id_im) * (ia_im + ib_im + ic_im + id_im));
        full_q = 1.0 / sqrt((qa_re + qb_re + qc_re + qd_re) * (qa_re + qb_re + qc_re + qd_re)
                          + (qa_im + qb_im + qc_im + qd_im) * (qa_im + qb_im + qc_im + qd_im));
        mag_i = sqrt(wi_re * wi_re + wi_im * wi_im);
        mag_q = sqrt(wq_re * wq_re + wq_im * wq_im);
        isat_i = 0.0;
        isat_q = 0.0;
        if (mag_i > 0.0)
            isat_i = vlim * mag_i * pow(share_i * full_i / mag_i, plim);
        if (mag_q > 0.0)
            isat_q = vlim * mag_q * pow(share_q * full_q / mag_q, plim);

        // ----------------------------------------------------------------------
        // Input pins and coupling
        // ----------------------------------------------------------------------
        I(rfin_p, vss) <+ cpin * ddt(V(rfin_p, vss));
        I(rfin_n, vss) <+ cpin * ddt(V(rfin_n, vss));
        I(rfin_p, ap)  <+ cin * ddt(V(rfin_p, ap));
        I(rfin_n, an)  <+ cin * ddt(V(rfin_n, an));
        I(ap, vss)     <+ V(ap, vss) / rbias;
        I(an, vss)     <+ V(an, vss) / rbias;

        // ----------------------------------------------------------------------
        // All-pass branches: ap-L-ip-R-qp-C-an and an-L-in-R-qn-C-ap, each coil
        // with its winding capacitance and the balancing resistor across it
        // ----------------------------------------------------------------------
        V(coil_p)  <+ rind * I(coil_p) + lind * ddt(I(coil_p));
        V(coil_n)  <+ rind * I(coil_n) + lind * ddt(I(coil_n));
        I(ap, ip)  <+ cwind * ddt(V(ap, ip)) + V(ap, ip) / rshunt;
        I(an, in)  <+ cwind * ddt(V(an, in)) + V(an, in) / rshunt;
        I(ip, qp)  <+ V(ip, qp) / rbranch;
        I(in, qn)  <+ V(in, qn) / rbranch;
        I(qp, an)  <+ cbranch * ddt(V(qp, an));
        I(qn, ap)  <+ cbranch * ddt(V(qn, ap));

        // ----------------------------------------------------------------------
        // Follower loading
        // ----------------------------------------------------------------------
        // gfollow is negative at RF. It acts on each base less its own
        // low-passed copy, so it vanishes below fcorner and leaves DC stable.
        I(low_ip, vss) <+ V(low_ip, vss) - V(ip, vss) + tau_low * ddt(V(low_ip, vss));
        I(low_in, vss) <+ V(low_in, vss) - V(in, vss) + tau_low * ddt(V(low_in, vss));
        I(low_qp, vss) <+ V(low_qp, vss) - V(qp, vss) + tau_low * ddt(V(low_qp, vss));
        I(low_qn, vss) <+ V(low_qn, vss) - V(qn, vss) + tau_low * ddt(V(low_qn, vss));
        I(ip, vss) <+ gfollow * V(ip, low_ip) + cfollow * ddt(V(ip, vss));
        I(in, vss) <+ gfollow * V(in, low_in) + cfollow * ddt(V(in, vss));
        I(qp, vss) <+ gfollow * V(qp, low_qp) + cfollow * ddt(V(qp, vss));
        I(qn, vss) <+ gfollow * V(qn, low_qn) + cfollow * ddt(V(qn, vss));

        // ----------------------------------------------------------------------
        // Quadrature parts of the drives
        // ----------------------------------------------------------------------
        // V(slope) is the input's time derivative over the carrier's radian
        // frequency, so it equals j V(input) at the carrier.
        I(slope_i, vss) <+ V(slope_i, vss) - tau * ddt(V(ip, in));
        I(slope_q, vss) <+ V(slope_q, vss) - tau * ddt(V(qp, qn));

        // ----------------------------------------------------------------------
        // Weighted adder with soft limiting
        // ----------------------------------------------------------------------
        drive_i = (1 - 2 * sign_i) * (wi_re * V(ip, in) + wi_im * V(slope_i, vss));
        drive_q = (1 - 2 * sign_q) * (wq_re * V(qp, qn) + wq_im * V(slope_q, vss));
        cell_i = 0.0;
        cell_q = 0.0;
        if (isat_i > 0.0)
            cell_i = isat_i * tanh(drive_i / isat_i);
        if (isat_q > 0.0)
            cell_q = isat_q * tanh(drive_q / isat_q);
        I(rfout_n, rfout_p) <+ cell_i + cell_q;

        // ----------------------------------------------------------------------
        // Output pole
        // ----------------------------------------------------------------------
        I(rfout_p, vss) <+ V(rfout_p, vss) / rload + cout * ddt(V(rfout_p, vss));
        I(rfout_n, vss) <+ V(rfout_n, vss) / rload + cout * ddt(V(rfout_n, vss));
    end
endmodule
