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
| ra_gain | cm_error_mv | -4.1693 | -5.3655 | 3.2733 |
| ra_gain | lock_error_pct | 1.408 | 0.40742 | 3.1524 |
| ra_gain | vcmi_v | 0.4237 | 0.54452 | 0.39589 |
| ra_gain | vcas_v | 0.63881 | 0.73679 | 0.57535 |
| ra_gain | out_transistor_pct | 6.8099 | 7.0629 | 4.3839 |
| ra_gain | f3db | 5.3265e+07 | 5.794e+07 | 4.2246e+07 |
| ra_gain | tau_ns | 2.988 | 2.7469 | 3.7673 |
| ra_gain | gain | 10.594 | 10.446 | 10.798 |
| ra_gain | a1 | 10.655 | 10.494 | 10.801 |
| ra_gain | a3_rel | -13.264 | -11.101 | -4.4266 |
| ra_gain | edge_error_pct | -2.968 | -2.568 | -0.956 |
| ra_gain | hd3_poly_dbc | -46.61 | -47.89 | -56.38 |
| stage_gain | alpha | 0.7092 | 0.7165 | 0.7735 |
| stage_gain | stage_gain | 7.5214 | 7.4725 | 8.4414 |
| stage_gain | amp_gain | 10.605 | 10.429 | 10.913 |
| stage_gain | stage_offset_mv | 1.63 | 2.29 | -0.2 |
| stage_gain | stage_nonlinearity_mv | 12.38 | 14.8 | 3.46 |
| stage_gain | settling_loss_pct | 1.129 | 1.111 | 0.293 |
| stage_gain | tau_ns | 8.955 | 9.558 | 4.063 |
| stage_gain | flash_count_error | 1 | 1 | 1 |
| stage_gain | decision_cm_mv | -47.84 | -63.2 | -38.42 |
| stage_gain | decision_cm_low_mv | -51.25 | -73.06 | -56.09 |
| ra_hd3 | vcmi_v | 0.4237 | 0.54452 | 0.39589 |
| ra_hd3 | ac_gain | 10.595 | 10.447 | 10.799 |
| ra_hd3 | hd3_dbc | -48.85 | -49.77 | -56.34 |
| ra_hd3 | hd3_record_dbc | -45.36 | -47.92 | -50.37 |
| ra_hd3 | swing_p_v | 0.3958 | 0.3962 | 0.399 |
| ra_hd3 | swing_n_v | 0.3958 | 0.3961 | 0.399 |
| ra_hd3 | margin_mv | -35.5 | -24.5 | -30.9 |
| ra_hd3 | margin_pair_mv | 50.3 | 35.9 | -30.9 |
| ra_hd3 | margin_casc_mv | -35.5 | -24.5 | 65.5 |
| ra_hd3 | margin_bleed_mv | 419.1 | 435.4 | 788.6 |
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
