// ==============================================================================
// lna.va    Small-signal and weak-nonlinearity model of the LNA core
// ==============================================================================
// A signal model: every node sits at 0 V and the bias is not modelled. Each
// admittance is a conductance g and a capacitance c taken from the extracted
// core at one corner; names give the row and column of the core's
// admittance matrix (c_sg: current into the source from the gate voltage).
// The weak nonlinearity is a cubic in each channel current (k, m, n, kf)
// and in the charges on the inner gate, D1, LD and the follower (q).
// Noise sources are densities from the held ports of the same core: n_ in
// A^2/Hz, white, and q_ in C^2/Hz, a current density of omega^2 q_.

`include "disciplines.vams"

module lna_core_model(rfin, ln1, x2, vbg, gate, src, ld, lr, rfout);
    inout rfin, ln1, x2, vbg, gate, src, ld, lr, rfout;
    electrical rfin, ln1, x2, vbg, gate, src, ld, lr, rfout;
    electrical gi, d1, fg, fs;
    electrical channel_noise, gate_noise, c1_noise, out_noise;
    electrical rfin_noise, ln1_noise, x2_noise, vbg_noise, gate_port_noise, src_noise;
    electrical d1_noise, ld_noise, lr_noise, rfout_noise, fg_noise, fs_noise;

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

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    // M1's drain noise runs from D1 to the source. Its gate noise has a share
    // q_gate_corr driven by the same unit source as the drain, which gives
    // the imaginary correlation of a MOS channel. C1 and Cout carry the
    // noise of their plates' resistance from one terminal to the other, and
    // every port keeps the rest as a source to ground.

    parameter real n_drain     = 0 from [0:inf);
    parameter real n_cascode   = 0 from [0:inf);
    parameter real q_gate_corr = 0;
    parameter real q_gate_free = 0 from [0:inf);
    parameter real q_c1        = 0 from [0:inf);
    parameter real q_out       = 0 from [0:inf);
    parameter real n_rfin      = 0 from [0:inf);
    parameter real q_rfin      = 0 from [0:inf);
    parameter real n_ln1       = 0 from [0:inf);
    parameter real q_ln1       = 0 from [0:inf);
    parameter real n_x2        = 0 from [0:inf);
    parameter real q_x2        = 0 from [0:inf);
    parameter real n_vbg       = 0 from [0:inf);
    parameter real q_vbg       = 0 from [0:inf);
    parameter real n_gate      = 0 from [0:inf);
    parameter real q_gate      = 0 from [0:inf);
    parameter real n_src       = 0 from [0:inf);
    parameter real q_src       = 0 from [0:inf);
    parameter real n_d1        = 0 from [0:inf);
    parameter real q_d1        = 0 from [0:inf);
    parameter real n_ld        = 0 from [0:inf);
    parameter real q_ld        = 0 from [0:inf);
    parameter real n_lr        = 0 from [0:inf);
    parameter real q_lr        = 0 from [0:inf);
    parameter real n_rfout     = 0 from [0:inf);
    parameter real q_rfout     = 0 from [0:inf);
    parameter real n_fg        = 0 from [0:inf);
    parameter real q_fg        = 0 from [0:inf);
    parameter real n_fs        = 0 from [0:inf);
    parameter real q_fs        = 0 from [0:inf);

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

        // Unit noise voltages. OpenVAF and ngspice drop the noise of a ddt()
        // of a node held by a resistor, but keep it for a voltage branch.
        V(channel_noise)   <+ white_noise(1, "channel");
        V(gate_noise)      <+ white_noise(1, "gate");
        V(c1_noise)        <+ white_noise(1, "c1");
        V(out_noise)       <+ white_noise(1, "out");
        V(rfin_noise)      <+ white_noise(1, "rfin");
        V(ln1_noise)       <+ white_noise(1, "ln1");
        V(x2_noise)        <+ white_noise(1, "x2");
        V(vbg_noise)       <+ white_noise(1, "vbg");
        V(gate_port_noise) <+ white_noise(1, "gate_port");
        V(src_noise)       <+ white_noise(1, "src");
        V(d1_noise)        <+ white_noise(1, "d1");
        V(ld_noise)        <+ white_noise(1, "ld");
        V(lr_noise)        <+ white_noise(1, "lr");
        V(rfout_noise)     <+ white_noise(1, "rfout");
        V(fg_noise)        <+ white_noise(1, "fg");
        V(fs_noise)        <+ white_noise(1, "fs");

        // device and branch noise
        I(d1, src)   <+ sqrt(n_drain) * V(channel_noise);
        I(gi, src)   <+ ddt(q_gate_corr * V(channel_noise) + q_gate_free * V(gate_noise));
        I(ld, d1)    <+ white_noise(n_cascode, "cascode");
        I(rfin, ln1) <+ ddt(sqrt(q_c1) * V(c1_noise));
        I(fs, rfout) <+ ddt(sqrt(q_out) * V(out_noise));

        // rest at each port
        I(rfin)  <+ white_noise(n_rfin, "rfin_white")   + ddt(sqrt(q_rfin) * V(rfin_noise));
        I(ln1)   <+ white_noise(n_ln1, "ln1_white")     + ddt(sqrt(q_ln1) * V(ln1_noise));
        I(x2)    <+ white_noise(n_x2, "x2_white")       + ddt(sqrt(q_x2) * V(x2_noise));
        I(vbg)   <+ white_noise(n_vbg, "vbg_white")     + ddt(sqrt(q_vbg) * V(vbg_noise));
        I(gate)  <+ white_noise(n_gate, "gate_white")   + ddt(sqrt(q_gate) * V(gate_port_noise));
        I(src)   <+ white_noise(n_src, "src_white")     + ddt(sqrt(q_src) * V(src_noise));
        I(d1)    <+ white_noise(n_d1, "d1_white")       + ddt(sqrt(q_d1) * V(d1_noise));
        I(ld)    <+ white_noise(n_ld, "ld_white")       + ddt(sqrt(q_ld) * V(ld_noise));
        I(lr)    <+ white_noise(n_lr, "lr_white")       + ddt(sqrt(q_lr) * V(lr_noise));
        I(rfout) <+ white_noise(n_rfout, "rfout_white") + ddt(sqrt(q_rfout) * V(rfout_noise));
        I(fg)    <+ white_noise(n_fg, "fg_white")       + ddt(sqrt(q_fg) * V(fg_noise));
        I(fs)    <+ white_noise(n_fs, "fs_white")       + ddt(sqrt(q_fs) * V(fs_noise));
    end
endmodule
