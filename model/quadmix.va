// quadmix behavioural model: conversion gain, I/Q gain and phase error, compression and the IF polyphase filter
`include "disciplines.vams"
`include "constants.vams"

module quadmix_model(rf_p, rf_n, lo_p, lo_n, if_p, if_n, i_if, q_if);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, i_if, q_if;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, i_if, q_if;

    // MIXER CORE
    parameter real gain = 1.0 from (0:inf);            // I path, RF pins to quad outputs at f_if, V/V
    parameter real g = 1.0 from (0:inf);               // Q amplitude over I
    parameter real phi = 0.0 from [-90:90];            // degrees, Q lags I by 90 - phi
    parameter real rf_sat = 1.0 from (0:inf);          // V peak differential at the RF pins
    parameter real f_lo = 5.17e9 from (0:inf);
    parameter real f_if = 30e6 from (0:inf);
    parameter real f_load = 200e6 from (0:inf);        // quad collector pole

    // IF FILTER AND OUTPUT
    parameter real f_stage1 = 20e6 from (0:inf);       // image nulls
    parameter real f_stage2 = 28e6 from (0:inf);
    parameter real f_stage3 = 40e6 from (0:inf);
    parameter real filter_gain = 0.73 from (0:inf);    // wanted sequence at f_if, quad outputs to filter outputs
    parameter real buffer_gain = 0.89 from (0:inf);    // filter outputs to if_p, if_n, loaded by the next stage
    parameter real v_cm = 1.25;

    // PIN TERMINATIONS
    parameter real r_rf = 100.0 from (0:inf);
    parameter real r_lo = 200.0 from (0:inf);

    real tau_lo, tau_load, tau1, tau2, tau3, x1, x2, x3, load_norm, filter_norm;
    real v_c, lo_i, lo_q, lo_mag, c_i, c_q, s_q, mix_i, mix_q;
    real lp_i, lp_q, a_i, a_q, b_i, b_q, out;

    analog begin
        tau_lo = 1 / (2 * `M_PI * f_lo);
        tau_load = 1 / (2 * `M_PI * f_load);
        tau1 = 1 / (2 * `M_PI * f_stage1);
        tau2 = 1 / (2 * `M_PI * f_stage2);
        tau3 = 1 / (2 * `M_PI * f_stage3);

        // The collector pole and the ideal stages' wanted gain are divided out at f_if, so that
        // the quad outputs have exactly gain there and the IF output gain * filter_gain * buffer_gain.
        load_norm = sqrt(1 + pow(f_if / f_load, 2));
        x1 = f_if / f_stage1;
        x2 = f_if / f_stage2;
        x3 = f_if / f_stage3;
        filter_norm = sqrt(1 + x1 * x1) / (1 + x1) * sqrt(1 + x2 * x2) / (1 + x2) * sqrt(1 + x3 * x3) / (1 + x3);

        // PIN LOADS
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / r_rf;
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / r_lo;

        // COMPRESSION
        v_c = rf_sat * tanh(V(rf_p, rf_n) / rf_sat);

        // LO QUADRATURE
        // An RC-CR pair at f_lo gives equal amplitudes exactly 90 degrees apart. Dividing by their
        // root sum of squares leaves unit sinusoids that follow the LO phase and not its level,
        // as hard-switched quads do.
        lo_i = laplace_nd(V(lo_p, lo_n), {1.0}, {1.0, tau_lo});
        lo_q = V(lo_p, lo_n) - lo_i;
        lo_mag = sqrt(lo_i * lo_i + lo_q * lo_q + 1e-12);
        c_i = lo_i / lo_mag;
        c_q = lo_q / lo_mag;
        s_q = c_q * cos(phi * `M_PI / 180) + c_i * sin(phi * `M_PI / 180);

        // I AND Q MIXERS
        mix_i = laplace_nd(2 * gain * load_norm * v_c * c_i, {1.0}, {1.0, tau_load});
        mix_q = laplace_nd(2 * gain * load_norm * g * v_c * s_q, {1.0}, {1.0, tau_load});
        V(i_if) <+ mix_i;
        V(q_if) <+ mix_q;

        // IF POLYPHASE FILTER
        // Each stage gives (x + s tau rot(x)) / (1 + s tau), where rot takes Q into I and -I into Q,
        // which nulls the image sequence at 1 / (2 pi tau). A high-pass is written as x less its
        // low-pass, because OpenVAF's laplace_nd returns zero for a numerator that starts with 0.
        lp_i = laplace_nd(mix_i, {1.0}, {1.0, tau1});
        lp_q = laplace_nd(mix_q, {1.0}, {1.0, tau1});
        a_i = lp_i + mix_q - lp_q;
        a_q = lp_q - mix_i + lp_i;
        lp_i = laplace_nd(a_i, {1.0}, {1.0, tau2});
        lp_q = laplace_nd(a_q, {1.0}, {1.0, tau2});
        b_i = lp_i + a_q - lp_q;
        b_q = lp_q - a_i + lp_i;
        out = laplace_nd(b_i, {1.0}, {1.0, tau3}) + b_q - laplace_nd(b_q, {1.0}, {1.0, tau3});

        // OUTPUT FOLLOWERS
        V(if_p) <+ v_cm + 0.5 * filter_norm * filter_gain * buffer_gain * out;
        V(if_n) <+ v_cm - 0.5 * filter_norm * filter_gain * buffer_gain * out;
    end
endmodule
