// ==============================================================================
// lna.va    Small-signal and weak-nonlinearity model of the LNA core
// ==============================================================================
// A signal model: every node sits at 0 V and the bias is not modelled. Each
// admittance is a conductance g and a capacitance c taken from the extracted
// core at one corner; names give the row and column of the core's
// admittance matrix (c_sg: current into the source from the gate voltage).
// The weak nonlinearity is a cubic in each channel current (k, m, n, kf)
// and in the charges on the inner gate, D1, LD and the follower (q).

`include "disciplines.vams"

module lna_core_model(rfin, ln1, x2, vbg, gate, src, ld, lr, rfout);
    inout rfin, ln1, x2, vbg, gate, src, ld, lr, rfout;
    electrical rfin, ln1, x2, vbg, gate, src, ld, lr, rfout;
    electrical gi, d1, fg, fs;

    // ------------------------------------------------------------------------
    // Ladder capacitors, pads and load resistor
    // ------------------------------------------------------------------------

    parameter real g_c1    = 0;
    parameter real c_c1    = 0.75e-12;
    parameter real g_rfin  = 0;
    parameter real c_rfin  = 0;
    parameter real g_ln1   = 0;
    parameter real c_ln1   = 0;
    parameter real g_x2    = 0;
    parameter real c_x2    = 0.46e-12;
    parameter real g_vbg   = 0;
    parameter real c_vbg   = 20e-12;
    parameter real g_lr    = 0.022;
    parameter real c_lr    = 0;

    // ------------------------------------------------------------------------
    // Cascode
    // ------------------------------------------------------------------------
    // Letters name the inner gate (g), the source (s), the cascode node D1
    // (x) and the drain LD (d). M1's channel runs from x to s, M2's from d
    // to x, and the pole of the drain current is D1's capacitance against
    // M2's transconductance. M2's current is a cubic in D1 (m) and in LD (n).

    parameter real r_gate  = 0     from [0:inf);
    parameter real g_gg    = 0;
    parameter real c_gg    = 0.4e-12;
    parameter real g_gs    = 0;
    parameter real c_gs    = -0.25e-12;
    parameter real g_gx    = 0;
    parameter real c_gx    = -0.15e-12;
    parameter real g_sg    = -0.066;
    parameter real c_sg    = 0;
    parameter real g_ss    = 0.08;
    parameter real c_ss    = 0;
    parameter real g_sx    = 0;
    parameter real c_sx    = 0;
    parameter real g_xg    = 0.066;
    parameter real c_xg    = 0;
    parameter real g_xs    = -0.08;
    parameter real c_xs    = 0;
    parameter real g_xx    = 0.05;
    parameter real c_xx    = 0.3e-12;
    parameter real g_xd    = 0;
    parameter real c_xd    = 0;
    parameter real g_dx    = -0.046;
    parameter real c_dx    = 0;
    parameter real g_dd    = 0;
    parameter real c_dd    = 0;
    parameter real k2      = 0;
    parameter real k3      = 0;
    parameter real m2      = 0;
    parameter real m3      = 0;
    parameter real n2      = 0;
    parameter real n3      = 0;
    parameter real qg2     = 0;
    parameter real qg3     = 0;
    parameter real qx2     = 0;
    parameter real qx3     = 0;
    parameter real qd2     = 0;
    parameter real qd3     = 0;

    // ------------------------------------------------------------------------
    // Follower
    // ------------------------------------------------------------------------
    // Letters name the follower's gate (f) and source (o).

    parameter real g_cc    = 0;
    parameter real c_cc    = 1.4e-12;
    parameter real g_ff    = 0;
    parameter real c_ff    = 0.1e-12;
    parameter real g_fo    = 0;
    parameter real c_fo    = 0;
    parameter real g_of    = -0.03;
    parameter real c_of    = 0;
    parameter real g_oo    = 0.04;
    parameter real c_oo    = 0;
    parameter real g_out   = 0;
    parameter real c_out   = 5e-12;
    parameter real g_rfout = 0;
    parameter real c_rfout = 0;
    parameter real kf2     = 0;
    parameter real kf3     = 0;
    parameter real qf2     = 0;
    parameter real qf3     = 0;

    real vgs, vgsf, vx, channel, cascode, follower;

    analog begin
        vgs  = V(gi) - V(src);
        vgsf = V(fg) - V(fs);
        vx   = V(d1);
        channel  = k2 * vgs * vgs + k3 * vgs * vgs * vgs;
        cascode  = m2 * vx * vx + m3 * vx * vx * vx
                   + n2 * V(ld) * V(ld) + n3 * V(ld) * V(ld) * V(ld);
        follower = kf2 * vgsf * vgsf + kf3 * vgsf * vgsf * vgsf;

        // ladder and load
        I(rfin, ln1) <+ g_c1 * V(rfin, ln1) + c_c1 * ddt(V(rfin, ln1));
        I(rfin) <+ g_rfin * V(rfin) + c_rfin * ddt(V(rfin));
        I(ln1)  <+ g_ln1 * V(ln1) + c_ln1 * ddt(V(ln1));
        I(x2)   <+ g_x2 * V(x2) + c_x2 * ddt(V(x2));
        I(vbg)  <+ g_vbg * V(vbg) + c_vbg * ddt(V(vbg));
        I(lr)   <+ g_lr * V(lr) + c_lr * ddt(V(lr));

        // input device and cascode
        if (r_gate > 0)
            I(gate, gi) <+ V(gate, gi) / r_gate;
        else
            V(gate, gi) <+ 0;
        I(gi, src)  <+ ddt(qg2 * vgs * vgs + qg3 * vgs * vgs * vgs);
        I(gi)  <+ g_gg * V(gi) + g_gs * V(src) + g_gx * vx
                  + ddt(c_gg * V(gi) + c_gs * V(src) + c_gx * vx);
        I(src) <+ g_sg * V(gi) + g_ss * V(src) + g_sx * vx
                  + ddt(c_sg * V(gi) + c_ss * V(src) + c_sx * vx) - channel;
        I(d1)  <+ g_xg * V(gi) + g_xs * V(src) + g_xx * vx + g_xd * V(ld)
                  + ddt(c_xg * V(gi) + c_xs * V(src) + c_xx * vx + c_xd * V(ld))
                  + ddt(qx2 * vx * vx + qx3 * vx * vx * vx) + channel - cascode;
        I(ld)  <+ g_dx * vx + g_dd * V(ld) + ddt(c_dx * vx + c_dd * V(ld))
                  + ddt(qd2 * V(ld) * V(ld) + qd3 * V(ld) * V(ld) * V(ld)) + cascode;

        // follower
        I(ld, fg)    <+ g_cc * V(ld, fg) + c_cc * ddt(V(ld, fg));
        I(fg)        <+ g_ff * V(fg) + g_fo * V(fs) + ddt(c_ff * V(fg) + c_fo * V(fs));
        I(fg, fs)    <+ ddt(qf2 * vgsf * vgsf + qf3 * vgsf * vgsf * vgsf);
        I(fs)        <+ g_of * V(fg) + g_oo * V(fs) + ddt(c_of * V(fg) + c_oo * V(fs)) - follower;
        I(fs, rfout) <+ g_out * V(fs, rfout) + c_out * ddt(V(fs, rfout));
        I(rfout)     <+ g_rfout * V(rfout) + c_rfout * ddt(V(rfout));
    end
endmodule
