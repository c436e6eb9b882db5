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
| ra_gain | cm_error_mv | 3.8807 | 1.6525 | 2.8741 |
| ra_gain | gain | 9.7171 | 9.8639 | 11.417 |
| ra_gain | a1 | 9.7851 | 9.9302 | 11.426 |
| ra_gain | a3_rel | -30.308 | -27.714 | -7.8905 |
| ra_gain | edge_error_pct | -9.512 | -8.179 | -1.529 |
| ra_gain | hd3_poly_dbc | -37.95 | -38.98 | -52.33 |
| stage_gain | alpha | 0.7509 | 0.7589 | 0.7953 |
| stage_gain | stage_gain | 6.8506 | 7.0652 | 8.4657 |
| stage_gain | amp_gain | 9.1229 | 9.3102 | 10.645 |
| stage_gain | stage_offset_mv | -0.67 | -1.2 | -1.48 |
| stage_gain | stage_nonlinearity_mv | 7.29 | 6.66 | 6.27 |
| stage_gain | settling_loss_pct | 0.739 | 0.854 | 3.546 |
| stage_gain | tau_ns | 4.4 | 4.175 | 6.98 |
| stage_gain | flash_count_error | 1 | 1 | 1 |
| ra_hd3 | (none) | failed | failed | failed |

The crossings are the following.

| Crossing | Conditions |
|---|---|
| ff_1v08_85 | ff devices, bcs passives, 1.08 V, 85 C |
| ss_1v08_85_bcs | ss devices, bcs passives, 1.08 V, 85 C |
| ff_1v32_0_wcs | ff devices, wcs passives, 1.32 V, 0 C |

The following runs failed.

| Bench | Crossing | Reason |
|---|---|---|
| ra_hd3 | ff_1v08_85 | the post of bench ra_hd3 exited with 1: ra_hd3: build/crossings/ra_hd3.ff_1v08_85/spec/ra_hd3/ff_1v32_0_temp_85.0_vdd_1.08/ra_hd3.dat: column outp missing, found ['time', 'vod', 'clock', 'vds1', 'vds2']; see build/crossings/ra_hd3.ff_1v08_85/spec/ra_hd3/ff_1v32_0_temp_85.0_vdd_1.08/post.log (build/crossings/ra_hd3.ff_1v08_85.log) |
| ra_hd3 | ss_1v08_85_bcs | the post of bench ra_hd3 exited with 1: ra_hd3: build/crossings/ra_hd3.ss_1v08_85_bcs/spec/ra_hd3/ss_1v08_85_bcs/ra_hd3.dat: column outp missing, found ['time', 'vod', 'clock', 'vds1', 'vds2']; see build/crossings/ra_hd3.ss_1v08_85_bcs/spec/ra_hd3/ss_1v08_85_bcs/post.log (build/crossings/ra_hd3.ss_1v08_85_bcs.log) |
| ra_hd3 | ff_1v32_0_wcs | the post of bench ra_hd3 exited with 1: ra_hd3: build/crossings/ra_hd3.ff_1v32_0_wcs/spec/ra_hd3/ff_1v32_0_wcs/ra_hd3.dat: column outp missing, found ['time', 'vod', 'clock', 'vds1', 'vds2']; see build/crossings/ra_hd3.ff_1v32_0_wcs/spec/ra_hd3/ff_1v32_0_wcs/post.log (build/crossings/ra_hd3.ff_1v32_0_wcs.log) |
