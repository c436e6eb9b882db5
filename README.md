meadow-twostep
==============

meadow-twostep is an 8-bit, 20 MS/s two-step ADC hard macro on IHP SG13G2
for the receive channel of a portable ultrasound chip. It runs on sg13_lv
devices from 1.08 to 1.32 V over 0 to 85 C, takes a 1 Vppd differential
full scale between bench references of 0.85 V and 0.35 V, and powers down
between transmit events. Its output is D = 16 C + F with a data-valid flag
DV.

## 1. Block diagram

The input is sampled on a bottom-plate cap_cmim DAC. At the same instant
14 coarse comparators compare it with an rppd ladder. The DAC then takes
the coarse estimate from the held sample, and the open-loop residue
amplifier (gain 8, degenerated NMOS pair, rppd loads, PMOS bleeders from a
constant-gm bias) drives 31 fine comparators. The logic adds both results
with half a bit of redundancy and sequences wake-up.

```
            +------------+  TOPP/TOPN  +-------------+  OUTP/OUTN  +--------------+
 INP/INN -->| sampler_dac|------------>| residue_amp |------------>| 31 x         |
      |     | 2 x 16 x   |             | gain 8      |             | fine_compar. |
      |     | 16 fF      |             +-------------+             +--------------+
      |     +------------+                   ^ VBN VBP VCMI              ^  | F[30:0]
      |          ^ C[13:0]                   |                           |  |
      |          |                     +-----------+             +------------+
      +---->+--------------+           | ra_bias   |             | fine_ladder|
            | 14 x coarse_ |           +-----------+             +------------+
 VREFP ---->| comparator   |<--- coarse_ladder                         |
 VREFN      +--------------+                                           v
                 | C[13:0]                                      +-------------+
                 +--------------------------------------------->| meadow_ctrl |--> D[7:0], DV
 CLK ---> phase_gen (PH1, PH1E, PH2, CLKC, CLKF)      PD ------>|             |--> pd_analog
                                                                +-------------+
```

The leaf blocks are hand-written SPICE subcircuits in cells/. The top level
cells/meadow_adc.spice and the two ladders are typed out by
scripts/gen_netlists.py, which is committed beside them. The logic is
SystemVerilog in rtl/.

| Block | File | Purpose |
|---|---|---|
| phase_gen | cells/phase_gen.spice | non-overlapping phases from CLK, kit std cells |
| sampler_dac | cells/sampler_dac.spice | 2 x 16 units of 16 fF, transmission gates, unit drivers |
| coarse_ladder | cells/coarse_ladder.spice | 32-segment rppd string, decoupled taps, power-down switches |
| coarse_comparator | cells/coarse_comparator.spice | 4-input StrongARM, kickback compensation, SR latch |
| residue_amp | cells/residue_amp.spice | degenerated pair, rppd loads, bleeders, Cgd neutralisation, replica loop |
| ra_bias | cells/ra_bias.spice | constant-gm core in rppd, start-up, VCMI replica |
| fine_ladder | cells/fine_ladder.spice | 32-segment rppd string, decoupled taps, power-down switches |
| fine_comparator | cells/fine_comparator.spice | 4-input StrongARM, kickback compensation, SR latch |
| meadow_ctrl | rtl/meadow_ctrl.sv | capture, D = 16 C + F, wake counter, DV, pd_analog |

## 2. Results

The table gives every row of signoff/meadow.toml with its worst figure over
the corners that the row names and where that figure was taken. Every
figure comes from the schematic, in the `signoff run signoff/meadow.toml`
of one `.ci/run` on a clean clone (35 min on eight cores, SIGNOFF OPEN). No
block is drawn yet, and the error-and-noise model is not built yet.

| Row | Limit | Worst figure | Where | Other corners | Met |
|---|---|---|---|---|---|
| convert_typ, SNDR at -1 dBFS, 29/64 fs | at least 46 dB | 46.12 dB | tt_1v20_27 | | yes |
| convert, the same at every corner | at least 46 dB | 37.26 dB | ss_1v08_0 | 44.55 ss_1v08_85, 44.78 ff_1v32_0 | no |
| transfer_error, 64-point ramp | at most 1 LSB | 1.328 LSB | ff_1v32_0 | 0.791 tt, 0.909 ss_1v08_85, 1.105 ss_1v08_0 | no |
| wake_up, release to DV and settled codes | at most 1000 ns | no value | ss_1v08_0, operating point fails | 818.1 ns at tt, ss_1v08_85 and ff_1v32_0 | no |
| wake_flagged, codes flagged valid but off by more than 1 LSB (project row) | 0 | no value | ss_1v08_0, operating point fails | 1 at ss_1v08_85, 0 at tt and ff_1v32_0 | no |
| active_power | at most 1.6 mW | 0.820 mW | tt_1v20_27 | | yes |
| standby_current | at most 2000 nA | 1577 nA | ff_1v32_0, 85 C | | yes |
| ra_hd3, 0.8 Vppd, 1 MHz | at most -48 dBc | -41.32 dBc | ss_1v08_85 | -47.06 tt, -44.48 ss_1v08_0, -49.43 ff_1v32_0 | no |
| fine_offset, sigma of 40 samples | at most 6 mV | no value | tt_1v20_27, 3 samples stop in the clock buffer | 4.99 mV over the 37 that run | no |
| bias_start | at most 1000 ns | 748.5 ns | ss_1v08_0 | 532.5 tt, 670.5 ss_1v08_85, 414.5 ff_1v32_0 | yes |
| cm_loop_margin | at least 60 deg | 90.75 deg | ff_1v32_0 | 92.3 tt, 92.4 ss_1v08_85, 94.0 ss_1v08_0 | yes |
| stage_gain, alpha A (project row) | 7.76 to 8.24 | 7.536 | ss_1v08_85 | 7.981 tt, 8.382 ss_1v08_0, 8.041 ff_1v32_0 | no |
| flash_count (project row) | at most 1 | 1 | tt_1v20_27 | 1 ss_1v08_85, 0 ss_1v08_0, 1 ff_1v32_0 | yes |
| ra_range, gain at 1.0 Vppd (project row) | -3 to 3 % | -6.33 % | ss_1v08_85 | -2.65 tt, -3.72 ss_1v08_0, -1.90 ff_1v32_0 | no |
| sndr_model | at least 46 dB | not built | | | no |
| model_agreement | at most 0.3 LSB | not built | | | no |
| logic_bench failures, logic_reset unknown outputs | 0, 0 | 0, 0 | Icarus | | yes |
| logic_setup_slack, logic_hold_slack | at least 0 | 9.061 ns, 0.141 ns | the flow's slow and fast corners | | yes |
| logic_route | 0 | 0 | | | yes |

The residue amplifier's small-signal gain from its DC sweep (ra_gain) is
10.86 at tt_1v20_27, 10.06 at ss_1v08_85, 11.13 at ss_1v08_0 and 11.26 at
ff_1v32_0. Its spread is wider than the rppd ratio alone allows, because
the output resistance of pair and bleeders lies in parallel with RL.

The CPU cost of one conversion, from the cost bench (four conversions of the
whole converter, `signoff sim signoff/meadow.toml cost --corner CORNER`,
schematic), is 10.85 s of one core at tt_1v20_27 and 11.89 s at
ss_1v08_85, against a budget of 20 s. These ran with no other simulation on the
machine but each other; with ten simulations sharing its eight cores the
same deck took 18.3 s and 16.8 s.

## 3. Set-up and use

The project needs the machine's tools on PATH: ngspice 45, Icarus Verilog,
OpenROAD and Yosys, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off
command `signoff`, which judges every row of the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss stands in signoff/pending with its reason.

The checkout's path must be lower case, because ngspice folds the path of
the co-simulated logic to lower case. On a fresh machine two commands do
the whole set-up and run:

```
make typ      # converts a -1 dBFS sine at tt_1v20_27 on transistors, prints SNDR and the codes
make check    # builds from source, runs the tests, then signoff run on every configuration
```

.ci/run installs what these need and calls `make check`. Other targets:

| Target | Does |
|---|---|
| make tables | gm/ID and FO4 delay tables of sg13_lv at the four corners, in build/tables |
| make netlist | types out the top level, the ladders and the fine flash include |
| make rtl | compiles the logic for co-simulation |
| make logic-bench | runs the logic's self-checking testbench in Icarus |
| make logic-flow | takes the logic through the kit's OpenROAD flow |
| make test | the project's pytest tests |

## 4. Open items

What is not met or not built yet is listed in signoff/pending, which CI
prints. Rows under keys with no colon are parts of the specification not
built yet. The design's failures on the way are in doc/failures.rst, and
the design review's findings with the runs that cover them in
doc/design_review.rst.
