# Residue amplifier at the crossings

The amplifier's shortest benches were run at crossings of the specification's
supply, temperature and process ranges that are not corners of the locked
configuration. Fast devices at 1.08 V and 85 C run from signoff/meadow.toml
with vdd and temp set on the ff_1v32_0 corner. The two crossings of passives
against transistors are corners of crossings/crossings.toml. The runs are
recorded here and gate nothing in CI.

The following table gives every figure that each bench printed.

| Bench | Figure | ff_1v08_85 | ss_1v08_85_bcs | ff_1v32_0_wcs |
|---|---|---|---|---|
| ra_gain | cm_error_mv | -2.2368 | -3.4243 | 2.5361 |
| ra_gain | lock_error_pct | 0.73462 | 0.017121 | 5.4201 |
| ra_gain | vcmi_v | 0.43616 | 0.5565 | 0.40529 |
| ra_gain | vcas_v | 0.65101 | 0.74841 | 0.58466 |
| ra_gain | out_transistor_pct | 6.917 | 7.1751 | 4.4911 |
| ra_gain | f3db | 5.5278e+07 | 6.0186e+07 | 4.3859e+07 |
| ra_gain | tau_ns | 2.8792 | 2.6444 | 3.6288 |
| ra_gain | gain | 10.667 | 10.559 | 11.022 |
| ra_gain | a1 | 10.759 | 10.635 | 11.026 |
| ra_gain | a3_rel | -20.838 | -17.521 | -4.8776 |
| ra_gain | edge_error_pct | -4.745 | -4.096 | -1.012 |
| ra_gain | hd3_poly_dbc | -42.85 | -44.16 | -55.89 |
| stage_gain | alpha | 0.698 | 0.7067 | 0.7689 |
| stage_gain | stage_gain | 7.353 | 7.3268 | 8.5558 |
| stage_gain | amp_gain | 10.534 | 10.368 | 11.128 |
| stage_gain | stage_offset_mv | 1.4 | 2.15 | -0.14 |
| stage_gain | stage_nonlinearity_mv | 14.78 | 17.78 | 4.61 |
| stage_gain | settling_loss_pct | 1.954 | 2.23 | 0.296 |
| stage_gain | tau_ns | 11.567 | 14.029 | 4.238 |
| stage_gain | flash_count_error | 1 | 1 | 1 |
| ra_hd3 | vcmi_v | 0.43616 | 0.5565 | 0.40529 |
| ra_hd3 | ac_gain | 10.668 | 10.56 | 11.023 |
| ra_hd3 | hd3_dbc | -44.5 | -45.6 | -55.9 |
| ra_hd3 | hd3_record_dbc | -41.85 | -43.96 | -47.95 |
| ra_hd3 | swing_p_v | 0.3928 | 0.3936 | 0.3989 |
| ra_hd3 | swing_n_v | 0.3927 | 0.3935 | 0.3989 |
| ra_hd3 | margin_mv | -50.5 | -39 | -18.1 |
| ra_hd3 | margin_pair_mv | 63 | 47.9 | -18.1 |
| ra_hd3 | margin_casc_mv | -50.5 | -39 | 49 |
| ra_hd3 | margin_bleed_mv | 388.8 | 406.2 | 767.4 |

The crossings are the following.

| Crossing | Conditions |
|---|---|
| ff_1v08_85 | ff devices, bcs passives, 1.08 V, 85 C |
| ss_1v08_85_bcs | ss devices, bcs passives, 1.08 V, 85 C |
| ff_1v32_0_wcs | ff devices, wcs passives, 1.32 V, 0 C |
