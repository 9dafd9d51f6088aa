// ==============================================================================
// lna.va    Small-signal and weak-nonlinearity model of the LNA core
// ==============================================================================
// A signal model: every node sits at 0 V and the bias is not modelled. Each
// admittance is a conductance g and a capacitance c taken from the extracted
// core at one corner; names give the row and column of the core's
// admittance matrix (c_sg: current into the source from the gate voltage).

`include "disciplines.vams"

module lna_core_model(rfin, ln1, x2, vbg, gate, src, ld, lr, rfout);
    inout rfin, ln1, x2, vbg, gate, src, ld, lr, rfout;
    electrical rfin, ln1, x2, vbg, gate, src, ld, lr, rfout;
    electrical gi, fg, fs, pole_g, pole_s;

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
    // The drain current at LD lags through the cascode node. Its part from
    // the gate and its part from the source (gm + gmb) have poles of their own.

    parameter real r_gate  = 5     from [0:inf);
    parameter real g_gg    = 0;
    parameter real c_gg    = 0.6e-12;
    parameter real g_gs    = 0;
    parameter real c_gs    = -0.5e-12;
    parameter real g_gd    = 0;
    parameter real c_gd    = -10e-15;
    parameter real g_sg    = -0.06;
    parameter real c_sg    = 0;
    parameter real g_ss    = 0.07;
    parameter real c_ss    = 0;
    parameter real g_sd    = 0;
    parameter real c_sd    = 0;
    parameter real gm_dg   = 0.06;
    parameter real tau_dg  = 10e-12 from [0:inf);
    parameter real gm_ds   = -0.07;
    parameter real tau_ds  = 10e-12 from [0:inf);
    parameter real g_dd    = 0;
    parameter real c_dd    = 0;
    parameter real k2      = 0;
    parameter real k3      = 0;

    // ------------------------------------------------------------------------
    // Follower
    // ------------------------------------------------------------------------

    parameter real g_cc    = 0;
    parameter real c_cc    = 1.4e-12;
    parameter real g_ff    = 0;
    parameter real c_ff    = 0.1e-12;
    parameter real g_fs    = 0;
    parameter real c_fs    = 0;
    parameter real g_sf    = -0.03;
    parameter real c_sf    = 0;
    parameter real g_so    = 0.04;
    parameter real c_so    = 0;
    parameter real g_out   = 0;
    parameter real c_out   = 5e-12;
    parameter real g_rfout = 0;
    parameter real c_rfout = 0;
    parameter real kf2     = 0;
    parameter real kf3     = 0;

    real vgs, vgsf, channel, follower;

    analog begin
        vgs  = V(gi) - V(src);
        vgsf = V(fg) - V(fs);
        channel  = k2 * vgs * vgs + k3 * vgs * vgs * vgs;
        follower = kf2 * vgsf * vgsf + kf3 * vgsf * vgsf * vgsf;

        // ladder and load
        I(rfin, ln1) <+ g_c1 * V(rfin, ln1) + c_c1 * ddt(V(rfin, ln1));
        I(rfin) <+ g_rfin * V(rfin) + c_rfin * ddt(V(rfin));
        I(ln1)  <+ g_ln1 * V(ln1) + c_ln1 * ddt(V(ln1));
        I(x2)   <+ g_x2 * V(x2) + c_x2 * ddt(V(x2));
        I(vbg)  <+ g_vbg * V(vbg) + c_vbg * ddt(V(vbg));
        I(lr)   <+ g_lr * V(lr) + c_lr * ddt(V(lr));

        // input device
        I(gate, gi) <+ V(gate, gi) / r_gate;
        I(gi)  <+ g_gg * V(gi) + g_gs * V(src) + g_gd * V(ld)
                  + ddt(c_gg * V(gi) + c_gs * V(src) + c_gd * V(ld));
        I(src) <+ g_sg * V(gi) + g_ss * V(src) + g_sd * V(ld)
                  + ddt(c_sg * V(gi) + c_ss * V(src) + c_sd * V(ld)) - channel;

        // drain current, one pole each, in 1 ohm units
        I(pole_g) <+ V(pole_g) - gm_dg * V(gi) - channel + tau_dg * ddt(V(pole_g));
        I(pole_s) <+ V(pole_s) - gm_ds * V(src) + tau_ds * ddt(V(pole_s));
        I(ld)  <+ V(pole_g) + V(pole_s) + g_dd * V(ld) + c_dd * ddt(V(ld));

        // follower
        I(ld, fg)    <+ g_cc * V(ld, fg) + c_cc * ddt(V(ld, fg));
        I(fg)        <+ g_ff * V(fg) + g_fs * V(fs) + ddt(c_ff * V(fg) + c_fs * V(fs));
        I(fs)        <+ g_sf * V(fg) + g_so * V(fs) + ddt(c_sf * V(fg) + c_so * V(fs)) - follower;
        I(fs, rfout) <+ g_out * V(fs, rfout) + c_out * ddt(V(fs, rfout));
        I(rfout)     <+ g_rfout * V(rfout) + c_rfout * ddt(V(rfout));
    end
endmodule
