# quadmix Verilog-A model

model/quadmix.va is a continuous-time model of the whole converter for OpenVAF. It takes the RF and LO pin voltages and drives the IF pins, and it is meant for records that are too long for the transistors in CI: full linearity, long spectra and trim calibration. `make model` compiles it into build/model/quadmix.osdi, which a deck loads with `pre_osdi` in .control, or through the osdi key of signoff/quadmix.toml.

The RF pin voltage passes a compression law, v_c = rf_sat · tanh(v_rf / rf_sat). An RC-CR pair at f_lo splits the LO into I and Q, and both are scaled to unit amplitude, so the mixers follow the LO phase and not its level, as hard-switched quads do. Q is turned by phi and scaled by g. Each mixer output has the collector pole f_load, and together they give the quad outputs exactly `gain` on the I side at f_if. Three ideal polyphase stages with image nulls at f_stage1 to f_stage3 then combine I and Q, scaled so that the wanted sequence sees filter_gain at f_if, and the output followers add buffer_gain around the common mode v_cm.

## Ports

| Port | Function |
|---|---|
| rf_p, rf_n | RF input, r_rf differential |
| lo_p, lo_n | LO input, r_lo differential |
| if_p, if_n | IF output, ideal voltages |
| i_if, q_if | I and Q quad outputs, differential voltage to ground, for trim and monitoring |

## Parameters

| Parameter | Meaning | From, in the model bench |
|---|---|---|
| gain | I quad output over the RF pins at f_if, V/V | whole-converter run at -30 dBm, quad outputs |
| g, phi | Q amplitude over I, and the phase error in degrees (Q lags I by 90 - phi) | the same run |
| rf_sat | compression, V peak differential at the pins | the same run, stepped to -7 dBm |
| f_stage1 to f_stage3 | image nulls of the IF filter | AC of qm_ppf behind the 750 ohm quad loads, loaded by qm_ifbuf |
| filter_gain | wanted-sequence gain of the IF filter at f_if | the same AC |
| buffer_gain | qm_ifbuf gain into the next stage at f_if | the same AC |
| v_cm | output common mode | whole-converter run |
| f_lo, f_if, f_load, r_rf, r_lo | 5.17 GHz, 30 MHz, 200 MHz, 100 ohm, 200 ohm | fixed |

g and phi follow the convention of quad_errors in quadmix/trim.py, so a reading of the model's i_if and q_if gives back the parameters. The model has no trim codes. To run a trim on it, its g and phi are stepped by the trim steps that the trimstep bench measures.

## Model bench

benches/model.py is the command bench `model`. At each corner it runs:
- one whole-converter transient of 334 ns at a 5 ps step, about 300 CPU s at typical and 430 CPU s at slow,
- a 300 ns transient at 30 MHz and an AC sweep of qm_ppf and qm_ifbuf with qm_bias, about 2 CPU s together,
- three model transients at a 1 ps step (wanted, image and the stepped amplitude of the p1db bench), about 40 CPU s together.

It prints the model's gain_db, the transistors' transistor_gain_db and gain_err_db, which the model_gain row holds to 1 dB, and the model's irr_db and p1db_dbm beside the extracted parameters.

## Results

Schematic, nominal devices, codes 8 and 8, each column from `signoff sim signoff/quadmix.toml model --corner CORNER --samples 0`.

| Figure | typ | slow | fast |
|---|---|---|---|
| model gain_db | 3.590 dB | 3.031 dB | 4.014 dB |
| transistor_gain_db | 3.598 dB | 3.049 dB | 4.022 dB |
| gain_err_db (model_gain, at most 1 dB) | 0.007 dB | 0.018 dB | 0.008 dB |
| model irr_db | 49.2 dB | 37.9 dB | 45.6 dB |
| model p1db_dbm | -6.9 dBm | -11.4 dBm | -2.7 dBm |
| gain (core_gain_db) | 6.41 dB | 5.98 dB | 6.70 dB |
| g, phi | 1.0087, -0.06 degrees | 1.0053, -1.46 degrees | 1.0062, +0.25 degrees |
| rf_sat | 0.287 V | 0.169 V | 0.466 V |
| filter_gain, buffer_gain | -1.72 dB, -1.14 dB | -1.67 dB, -1.29 dB | -1.70 dB, -1.01 dB |
| f_stage1 to f_stage3 | 20.0, 28.0, 40.0 MHz | 16.7, 23.4, 33.4 MHz | 24.5, 34.2, 48.8 MHz |

At typical the mix bench read 3.598 dB of gain and 49.2 dB of image rejection on the same circuit, against the model's 3.590 dB and 49.2 dB. The p1db bench's -7.4 dBm at typical is the only transistor P1dB on record, so the model's compression at slow and fast, fitted at -7 dBm, is not checked against the transistors. With the planted fault tests/faults/ppf_stage2_width.patch the model at typical reads 2.914 dB and 31.3 dB, and the mix bench 31.3 dB of image rejection.
