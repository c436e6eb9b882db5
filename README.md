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

The leaf blocks are SPICE subcircuits in cells/. The top level
cells/meadow_adc.spice and the two ladders are typed out by
scripts/gen_netlists.py, and the residue amplifier, whose long rppd strings
are regular, by scripts/gen_residue_amp.py; both scripts are committed beside
their outputs. The other cells are written by hand. The logic is
SystemVerilog in rtl/.

| Block | File | Purpose |
|---|---|---|
| phase_gen | cells/phase_gen.spice | non-overlapping phases from CLK, kit std cells |
| sampler_dac | cells/sampler_dac.spice | 2 x 16 units of 16 fF, transmission gates, unit drivers |
| coarse_ladder | cells/coarse_ladder.spice | 32-segment rppd string, decoupled taps, power-down switches |
| coarse_comparator | cells/coarse_comparator.spice | 4-input StrongARM, kickback compensation, SR latch |
| residue_amp | cells/residue_amp.spice | cascoded degenerated pair, rppd loads and tails, bleeders, gain lock, output common-mode loop |
| ra_bias | cells/ra_bias.spice | constant-gm core in rppd, start-up, VCMI, cascode and bleeder references |
| fine_ladder | cells/fine_ladder.spice | 32-segment rppd string, decoupled taps, power-down switches |
| fine_comparator | cells/fine_comparator.spice | 4-input StrongARM, kickback compensation, SR latch |
| meadow_ctrl | rtl/meadow_ctrl.sv | capture, D = 16 C + F, wake counter, DV, pd_analog, freeze and step of the sampled gain lock |

## 2. Results

The table gives every row of signoff/meadow.toml with its worst figure over
the corners that the row names and where that figure was taken. Every
figure comes from the schematic, in the CI run of 57fb074 on a clean clone
(`.ci/run` with an empty HOME, 57.0 min on eight cores, SIGNOFF OPEN with
20 of 27 items passed, every miss on the pending list). The schematic
carries no estimated wire loads between blocks yet. The sine and the ramp
start in power-down and record from the 21st conversion, after DV; in
that run the sine and wake decks reached their operating point only
through ngspice's transient fallback at some corner, as signoff notes. No
block is drawn yet.

| Row | Limit | Worst figure | Where | Other corners | Met |
|---|---|---|---|---|---|
| convert_typ, SNDR at -1 dBFS, 29/64 fs | at least 46 dB | 46.57 dB | tt_1v20_27 | | yes |
| convert, the same at every corner | at least 46 dB | 37.05 dB | ss_1v08_0 | 46.82 ss_1v08_85, 43.86 ff_1v32_0 | no |
| transfer_error, 64-point ramp | at most 1 LSB | 1.153 LSB | ff_1v32_0 | 0 tt, 0 ss_1v08_85, 1.146 ss_1v08_0 | no |
| wake_up, release to DV and codes within 1 LSB of the input's code | at most 1000 ns | 868 ns | every corner | | yes |
| wake_flagged, codes flagged valid but more than 1 LSB from the input's code (project row) | 0 | 0 | every corner | | yes |
| wake_steps, release to DV and codes within 1 LSB of each level's settled code, four-level staircase after a supply ramp (project row) | at most 1000 ns | 835.0 ns (time to DV) | ff_1v32_0 | 834.9 tt, ss_1v08_85 and ss_1v08_0 | yes |
| wake_steps_flagged, codes flagged valid more than 1 LSB from settled on that staircase (project row) | 0 | 0 | every corner | | yes |
| active_power | at most 1.6 mW | 0.743 mW | tt_1v20_27 | | yes |
| standby_current | at most 2000 nA | 1516 nA | ff_1v32_0, 85 C | | yes |
| ra_hd3, 0.8 Vppd, 1 MHz | at most -48 dBc | -51.29 dBc | ss_1v08_85 | -56.01 tt, -51.69 ss_1v08_0, -57.53 ff_1v32_0 | yes |
| fine_offset, sigma of 40 samples at comparator 1 | at most 6 mV | 10.26 mV | tt_1v20_27 | | no |
| fine_ph2_margin, latest fine decision to PH2 falling (project row) | at least 0 | -2.913 ns | ss_1v08_0 | 0.008 tt, -1.089 ss_1v08_85, 0.212 ff_1v32_0 | no |
| fine_ph1e_margin, latest fine decision to PH1E rising (project row) | at least 0 | -2.511 ns | ss_1v08_0 | 0.306 tt, -0.629 ss_1v08_85, 0.430 ff_1v32_0 | no |
| bias_start | at most 1000 ns | 878.5 ns | ss_1v08_85 | 508.5 tt, 599.5 ss_1v08_0, 407.5 ff_1v32_0 | yes |
| cm_loop_margin, output common-mode loop | at least 60 deg | 62.95 deg | ss_1v08_0 | 64.0 tt, 67.8 ss_1v08_85, 68.5 ff_1v32_0 | yes |
| lock_margin, gain lock (project row) | at least 60 deg | 62.34 deg | ss_1v08_0 | 67.9 tt, 97.6 ss_1v08_85, 68.3 ff_1v32_0 | yes |
| lock_start, gain lock within 0.5% after a cold start (project row) | at most 700 ns | 1044.5 ns | ss_1v08_85 | 610.5 tt, 734.5 ss_1v08_0, 537.5 ff_1v32_0 | no |
| stage_gain, alpha A over +/-31.25 mV after 1.8 us of conversions (project row) | 7.76 to 8.24 | 8.222 | ss_1v08_0 | 8.045 tt, 8.160 ss_1v08_85, 7.874 ff_1v32_0 | yes |
| flash_count (project row) | at most 1 | 1 | every corner | | yes |
| ra_range, gain at 1.0 Vppd (project row) | -3 to 3 % | -1.886 % | ss_1v08_0 | -1.176 tt, -1.833 ss_1v08_85, -0.975 ff_1v32_0 | yes |
| sndr_model, from the model on each corner's schematic figures, fine offsets drawn at 6 mV sigma | at least 46 dB | 39.06 dB | ss_1v08_0 | 46.34 tt, 41.25 ss_1v08_85, 40.76 ff_1v32_0 | no |
| model_agreement, model's ramp error against the transistors' | at most 0.3 LSB | 0.109 LSB | ss_1v08_0 | 0 tt, 0 ss_1v08_85, 0.026 ff_1v32_0 | yes |
| logic_bench failures, logic_reset unknown outputs | 0, 0 | 0, 0 | Icarus | | yes |
| logic_setup_slack, logic_hold_slack | at least 0 | 9.085 ns, 0.161 ns | the flow's slow and fast corners | | yes |
| logic_route | 0 | 0 | | | yes |

lock_start misses 700 ns at ss_1v08_0 as well as at ss_1v08_85. After a
supply ramp at ss_1v08_0 the master's output overshoots by 25 to 27% and
then undershoots by about half a percent, at the edge of the row's 0.5%
band, so the figure there moves by one swing of the lock, about 100 ns,
with small changes to the bias (failure note 67).

The wake bench converts the centre of code 252, whose residue of 12.5 LSB
sits on the outermost coarse level, so a stage gain 4% off moves the code
by one. It releases once from the power-down the record starts in and once
after 92 ns of power-down, and compares every code with the code that the
input calls for. With a wake count of 14 the continuous lock's overshoot
left one code flagged valid 2 LSB off at ss_1v08_0, so DV now rises 15
counts after the synchroniser. Its wake_ns is the time to DV wherever the
codes settle before it.

The wake_steps bench starts with the supplies ramping from 0 V in 20 ns
with PD high, the references behind 10 Ohm and VCM behind 100 Ohm with
2 pF on each pin, and releases PD at 110 ns. It converts a repeating staircase of +0.400,
-0.280, +0.090 and -0.460 V, one level a conversion, whose residues lie
near the ends of the fine range, where the outer fine comparators decide
against thresholds that follow the amplifier's output common mode. Each
code is compared with its level's settled code, the median of that
level's codes over the last 650 ns of the 2.72 us run, as the
specification counts the wake.

### 2.1 Residue amplifier

The amplifier is a 24 um by 0.3 um NMOS pair with NMOS cascodes, rppd tails
and degeneration, rppd loads of seven units, and PMOS bleeders that feed the
cascode sources. A quarter-size master with the same unit ratios, driven
from the references by a 19.75 to 1 rppd string around VCMI, is held by a
two-stage error amplifier at sixteen fine segments, and the pair current
follows it through the VCMI replica in ra_bias. The top-plate switches
lift the top plates 6.6 to 8.3 mV when they open, and ra_bias resets them
3.0 to 5.0 mV below the master's input common mode, so they amplify a few
mV above it (stage_gain top_cm_mv). Resetting them the whole lift lower
put the stage gain nearer the middle of its window but slowed the output
common mode's settling after a release past the wake budget at
ss_1v08_0 (failure note 67). A second loop senses the
outputs through two strings of long rppd units and trims the cascode-source
currents until the output common mode equals the fine ladder's centre tap.
The following table gives the gain budget at each corner, from ra_gain,
ra_hd3 and stage_gain of the CI run of 57fb074 (schematic). ra_gain, ra_hd3 and the
loop benches hold the inputs at the master's input common mode.

| Figure | tt_1v20_27 | ss_1v08_85 | ss_1v08_0 | ff_1v32_0 |
|---|---|---|---|---|
| DC gain at the centre (ra_gain) | 10.57 | 10.56 | 10.54 | 10.59 |
| clocked gain (stage_gain amp_gain) | 10.67 | 10.65 | 10.63 | 10.72 |
| alpha (stage_gain) | 0.754 | 0.766 | 0.773 | 0.734 |
| settling loss, % (stage_gain) | 0.25 | 0.24 | 0.29 | 0.14 |
| tau from the AC response, ns (ra_gain) | 3.30 | 3.33 | 3.26 | 3.11 |
| gain lock's static error, % (ra_gain lock_error_pct) | 1.19 | 1.06 | 0.95 | 1.36 |
| output common-mode error, mV (ra_gain) | -0.07 | -3.63 | -0.45 | 2.45 |
| output common mode against the ladder centre when the fine flash fires, mean of the nine reads, mV (stage_gain decision_cm_mv) | -41.54 | -38.76 | -37.93 | -36.01 |
| transistor share of the output conductance, % (ra_gain) | 5.3 | 6.7 | 4.5 | 4.5 |
| smallest saturation margin at 0.8 Vppd, mV (ra_hd3) | -13.8 pair | -2.3 cascode | -51.1 pair | -19.4 pair |

The margins take each device class at the model's largest VDSAT over the
four corners (pair 197 mV, cascode 134 mV, bleeder 285 mV), so a negative
figure at one corner can still lie above that corner's own VDSAT. The
transistor share at the source nodes is not measured; only rppd units and
the pair's own sources meet there.

Over 20 fixed-seed mismatch samples (`signoff sim signoff/meadow.toml
ra_gain --samples 20`, schematic) the output common-mode error has 3.85 mV
sigma at tt_1v20_27 and 4.03 mV at ss_1v08_85 (both run on the cells of
c60017f, before the top plates' reset level was lowered),
against 5.11 and 5.45 mV for the amplifier's previous cut, 17.8 mV for the
first cut's half-scale replica and 1.5 mV in the budget. A common-mode
amplifier with four times the input area and a zero resistor brought it to
2.32 and 2.56 mV but stopped the converter decks on clock edges, so it was
not kept (failure note 42). The same samples spread the DC gain from 9.27 to
13.58 at tt_1v20_27 and from 8.23 to 12.19 at ss_1v08_85 (1.44 and 1.29
sigma about 10.5), because the master's input
offset falls on its 24.1 mV input; the gain lock holds the corners but not
the population.

The amplifier's three benches also ran at the crossings of the
specification's ranges that are not corners (`make crossings` on commit
c09ab88, schematic, table in crossings/results.md). That circuit reset the
top plates with twice the present core current (failure note 67), and the
crossings were not run again on the present one. HD3 at 0.8 Vppd is
-48.53 dBc with fast devices at 85 C and 1.08 V, -49.44 with slow devices
and bcs passives, and -56.47 with fast devices and wcs passives. The stage
gain misses its window at two of them: 7.50 with alpha at 0.720 and 8.37
with alpha at 0.776. With slow devices and bcs passives the stage_gain post
refuses its settling estimate, because the output at the -15 mV level has
settled and drifts 0.14 mV back over the last 6 ns, which is no single
exponential, so that run prints no figures; the same record read over the
five levels within +/-31.25 mV gives 7.54 with alpha at 0.725. The gain
lock holds the amplifier's own gain (10.39 to 10.79 clocked), so the misses
are alpha's, which the lock cannot see.

A sampled gain lock, with a clocked quarter-size master behind four DAC
units a side read at the end of tracking and when the fine flash fires,
was built and run at the four corners on a branch kept in the project's
history. Its master copies the main stage within 0.2 to 0.8% (failure
notes 49 to 53). With the reading fixes of failure notes 54 and 55 and the
lock's operating point moved up (note 58), stage_gain on the lock's branch
gives stage gains of 7.926, 7.907 and 7.923 and lock errors of 0.066,
0.294 and -0.183% at tt_1v20_27, ss_1v08_85 and ff_1v32_0 (schematic).
At ss_1v08_0 its large steps fall inside the output common mode's own
start, which undershoots to 0.35 V and settles only at 800 ns, so they
overshoot and the lock error is 2.95% over the staircase (note 59). It
needs 1000 to 1100 ns after a release at the other three corners against
700. One reading carries 1.6 to 1.9% of noise, and a small step of 0.1%
of gain would leave 0.31 to 0.35% rms of gain jitter against 0.1%
(lock_noise, failure note 57). In the converter on the lock's branch the
wake deck flagged 6 codes at ss_1v08_0 and 3 at ss_1v08_85 as valid while
the stage gain still overshot (wake_ns 1018 and 922 ns), and the chain
decks needed node shunts to run past the lock's reset (notes 61 and 62),
so the converter keeps the continuous lock (signoff/pending,
sampled_lock).

The fine comparators' thresholds follow the amplifier's output common mode
(fine_cm, schematic, run at every corner on the bench of 3788c63 and
again at tt_1v20_27 with the 50 Ohm clock source it now has, with the
same thresholds). Comparator 8 moves by 0.7 to 1.75 mV
and comparator 1 by 1.5 to 2.0 mV per mV of common-mode difference, so at
-48 mV, measured when the fine flash fired before the top plates' reset
level was lowered, comparator 8 lies 13.5 to 33.7% of its threshold off
(the mean is now -36.0 to -41.5 mV, stage_gain decision_cm_mv), and 3 sigma of the output common-mode mismatch
(11.55 mV) moves it by 3.9 to 9.1%, against 1% in the stage-gain budget.
The flash still counts within one in stage_gain because the kick of the 31
comparators on the amplifier's outputs offsets part of the shift.

The CPU cost of one conversion, from the cost bench (four conversions of
the whole converter, `signoff sim signoff/meadow.toml cost --corner CORNER`,
schematic, on the circuits of c60017f), was 10.80 s of one core at
tt_1v20_27 and 11.07 s at ss_1v08_0, against a budget of 20 s. Both ran
while six other simulations shared the eight cores.

### 2.2 Error-and-noise model

meadow.model converts a coherent -1 dBFS sine of 4096 samples at 9.1 MHz
(`python -m meadow.model --corner CORNER --fin 9.1e6 --amp -1`) and the
64-point ramp through a behavioural copy of the converter: sampling with a
tracking lag that grows with the input, kT/C, the coarse thresholds, the
DAC levels, the stage with its gain, a3, offset and output noise, the fine
thresholds and D = 16 C + F. Every figure comes from the model bench's
transistor runs at the same corner. The ramp deck saves the top plates,
the amplifier outputs, the latches and the ladder taps at each decision,
and a sampling deck gives the tracking time constant from an AC run and
the noise from .noise of the held phases, so both noise figures are
estimates. The fine comparators' random offsets are drawn at the
specification's limit of 6 mV sigma with a fixed seed, because
fine_offset does not meet it yet. The fine comparators' own noise and the
coarse comparators' timing against the top-plate opening are not in the
model. The model bench prints the transistors' ramp error, the model's
SNDR and its agreement with the ramp.

## 3. Set-up and use

The project needs the machine's tools on PATH: ngspice 45, Icarus Verilog,
OpenROAD and Yosys, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off
command `signoff`, which judges every row of the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss stands in signoff/pending with its reason.

VDDD must be at the same voltage as VDDA. With VDDD below VDDA the
power-down switches, driven from VDDD, stay partly on, and the power-down
current exceeds the specification's limit.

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
| make netlist | types out the top level, the ladders, the residue amplifier and the fine flash include |
| make rtl | compiles the logic for co-simulation |
| make logic-bench | runs the logic's self-checking testbench in Icarus |
| make logic-flow | takes the logic through the kit's OpenROAD flow |
| make test | the project's pytest tests |
| make crossings | the amplifier's benches and the fine threshold bench at the crossings of the ranges, into crossings/results.md |
| make corners | runs the model bench at the four corners, then prints the error-and-noise model's block figures and SNDR at each |

## 4. Open items

What is not met or not built yet is listed in signoff/pending, which CI
prints. Rows under keys with no colon are parts of the specification not
built yet. The design's failures on the way are in doc/failures.rst, and
the design review's findings with the runs that cover them in
doc/design_review.rst.
