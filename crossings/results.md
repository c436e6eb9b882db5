# Residue amplifier and fine comparators at the crossings

The amplifier's shortest benches and the fine comparators' threshold bench
were run at crossings of the specification's
supply, temperature and process ranges that are not corners of the locked
configuration. Fast devices at 1.08 V and 85 C run from signoff/meadow.toml
with vdd and temp set on the ff_1v32_0 corner. The two crossings of passives
against transistors are corners of crossings/crossings.toml. The runs are
recorded here and gate nothing in CI.

The following table gives every figure that each bench printed.

| Bench | Figure | ff_1v08_85 | ss_1v08_85_bcs | ff_1v32_0_wcs |
|---|---|---|---|---|
| ra_gain | cm_error_mv | -4.2053 | -5.5572 | 3.0867 |
| ra_gain | lock_error_pct | 1.5281 | 1.0051 | 3.9776 |
| ra_gain | vcmi_v | 0.42419 | 0.54702 | 0.3978 |
| ra_gain | vcas_v | 0.6393 | 0.73922 | 0.57724 |
| ra_gain | out_transistor_pct | 6.8271 | 7.1557 | 4.4254 |
| ra_gain | f3db | 5.3274e+07 | 5.7985e+07 | 4.2262e+07 |
| ra_gain | tau_ns | 2.9875 | 2.7448 | 3.766 |
| ra_gain | gain | 10.608 | 10.516 | 10.874 |
| ra_gain | a1 | 10.671 | 10.567 | 10.876 |
| ra_gain | a3_rel | -13.469 | -11.674 | -4.4239 |
| ra_gain | edge_error_pct | -2.998 | -2.695 | -0.943 |
| ra_gain | hd3_poly_dbc | -46.5 | -47.57 | -56.5 |
| stage_gain | gain_drift_pct | 0.004 | failed | 0.002 |
| stage_gain | alpha | 0.7197 | failed | 0.7756 |
| stage_gain | stage_gain | 7.4993 | failed | 8.3701 |
| stage_gain | stage_gain_wide | 7.3476 | failed | 8.3131 |
| stage_gain | amp_gain | 10.421 | failed | 10.792 |
| stage_gain | stage_offset_mv | -0.39 | failed | -0.45 |
| stage_gain | stage_nonlinearity_mv | 5.54 | failed | 2.02 |
| stage_gain | top_cm_mv | -0.6 | failed | -0.68 |
| stage_gain | settling_loss_pct | 0.333 | failed | 0.241 |
| stage_gain | tau_ns | 5.556 | failed | 3.784 |
| stage_gain | flash_count_error | 1 | failed | 2 |
| stage_gain | decision_cm_mv | -37.37 | failed | -33.89 |
| stage_gain | decision_cm_low_mv | -38.54 | failed | -38.17 |
| ra_hd3 | vcmi_v | 0.42419 | 0.54702 | 0.3978 |
| ra_hd3 | ac_gain | 10.609 | 10.517 | 10.874 |
| ra_hd3 | hd3_dbc | -48.53 | -49.44 | -56.47 |
| ra_hd3 | hd3_record_dbc | -45.64 | -47.9 | -51.21 |
| ra_hd3 | swing_p_v | 0.3958 | 0.3961 | 0.3993 |
| ra_hd3 | swing_n_v | 0.3958 | 0.3961 | 0.3993 |
| ra_hd3 | margin_mv | -38.5 | -28.5 | -30.5 |
| ra_hd3 | margin_pair_mv | 50 | 36.4 | -30.5 |
| ra_hd3 | margin_casc_mv | -38.5 | -28.5 | 61.1 |
| ra_hd3 | margin_bleed_mv | 419 | 433.6 | 787.6 |
| fine_cm | comp1_threshold_mv | -468.9 | -468.4 | -467.9 |
| fine_cm | comp1_shift_mv | 93 | 96 | 72 |
| fine_cm | comp1_shift_3sigma_mv | -23.6 | 23.6 | -20.6 |
| fine_cm | comp1_shift_pct | -19.84 | -20.48 | -15.36 |
| fine_cm | comp1_shift_3sigma_pct | 5.03 | -5.03 | 4.39 |
| fine_cm | comp8_threshold_mv | -250.65 | -250.15 | -250.15 |
| fine_cm | comp8_shift_mv | 56.7 | 71.7 | 33.2 |
| fine_cm | comp8_shift_3sigma_mv | -16.78 | -20.28 | -9.78 |
| fine_cm | comp8_shift_pct | -22.68 | -28.68 | -13.28 |
| fine_cm | comp8_shift_3sigma_pct | 6.71 | 8.11 | 3.91 |
| fine_cm | comp16_threshold_mv | -0.15 | -0.15 | -0.15 |
| fine_cm | comp16_shift_mv | 0 | 0 | 0 |
| fine_cm | comp16_shift_3sigma_mv | 0 | 0 | 0 |
| fine_cm | cm_shift_mv | 93 | 96 | 72 |
| fine_cm | cm_shift_3sigma_mv | 23.6 | 23.6 | 20.6 |
| fine_cm | cm_shift_pct | 22.68 | 28.68 | 15.36 |
| fine_cm | cm_shift_3sigma_pct | 6.71 | 8.11 | 4.39 |
| fine_cm | mixed_band_mv | 2.5 | 1.5 | 6.5 |

The crossings are the following.

| Crossing | Conditions |
|---|---|
| ff_1v08_85 | ff devices, bcs passives, 1.08 V, 85 C |
| ss_1v08_85_bcs | ss devices, bcs passives, 1.08 V, 85 C |
| ff_1v32_0_wcs | ff devices, wcs passives, 1.32 V, 0 C |

The following runs failed.

| Bench | Crossing | Reason |
|---|---|---|
| stage_gain | ss_1v08_85_bcs | the post of bench stage_gain exited with 1: stage_gain: read at 2009.8 ns: ratio 1.059 of successive steps is not between 0 and 1, so the output is no settling exponential; see build/crossings/stage_gain.ss_1v08_85_bcs/spec/stage_gain/ss_1v08_85_bcs/post.log (build/crossings/stage_gain.ss_1v08_85_bcs.log) |
