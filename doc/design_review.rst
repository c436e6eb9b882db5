=============================================
meadow-twostep design review
=============================================

1. Findings
===========

The plan was reviewed before any circuit existed, and again by a second
reading of the plan against the specification. Each finding below names the
failing case, its severity, the fix now in the design, and the test or run
that covers it. The column "exists" says whether that test is in the project
today. Figures quoted here come from the runs named in the README's table of
results.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 12 26 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - The floating top plate sees the pair's Cgd times (1 + A), so alpha
       falls to 0.6 and the MIM corner moves the stage gain by about 4%.
     - misses convert
     - Each input gate is neutralised by a half-width device of the pair's L
       with drain and source on the opposite output, and the DAC units are
       16 fF. alpha came out at 0.78, so RL was sized for alpha A = 8 on
       the clocked front end.
     - stage_gain bench (clocked sampler, amplifier and 31 fine comparators)
       prints alpha and alpha A at every corner, held by the project's row
       stage_gain; sine at every corner
     - yes
   * - 2
     - DV rose 18 cycles after a two-flop synchroniser, up to 1.1 us after
       release.
     - misses wake_up
     - pd_analog follows the PD pin with no register, the release is
       synchronised and N_WAKE = 15 (14 flagged a code 2 LSB off at
       ss_1v08_0 once the wake bench used a 12.5 LSB residue).
     - wake bench, PD released 2 ns before and 2 ns after the synchroniser's
       CLK edge; logic_bench with both release phases
     - yes
   * - 3
     - The coarse bank took 29 mV of the 31.25 mV redundancy window.
     - breaks function on part of the population
     - The window is shared among all terms, random ones in RSS.
     - coarse_offset bench (offset sigma, decision time); a whole-converter
       mismatch run near every coarse threshold (make mc)
     - coarse_offset yes, make mc no
   * - 4
     - With VCMI at 0.75 V the pair kept 0.10 V of VDS at a 0.35 V drain and
       HD3 reached -28 dBc.
     - misses ra_hd3
     - VCMI = VGS + 0.1 V from a replica in ra_bias, tail gm/ID 18 or more,
       transmission-gate top-plate switches.
     - ra_hd3 prints hd3_dbc, vcmi_v and vds_margin_mv at every corner
     - yes
   * - 5
     - Kickback of the comparators sagged the coarse ladder and moved the
       outer thresholds by 14 to 40 mV.
     - breaks coarse redundancy
     - Fine comparators carry dummies on CLKB sized to cancel their kick on
       the amplifier outputs. Coarse comparators have small inputs, because
       dummies cannot act in time on the low-impedance input. Every ladder
       tap has 0.3 pF of cap_cmim. The bottom plates open after the coarse
       flash has integrated.
     - stage_gain compares the fine flash's count with the amplifier output
       before it fired (row flash_count); sine and ramp at every corner; a
       run of the outermost coarse threshold in the front end (recorded in
       the failure notes, not a bench of the project)
     - flash_count yes, coarse outer-threshold bench no
   * - 6
     - In power-down the start-up's injection device turned fully on, about
       20 uA at the fast corner.
     - misses standby_current
     - The start-up's sense node is forced off and its injection path opened
       in power-down.
     - standby (whole converter in power-down, ra_bias included) and
       bias_start (idd_pd_na of ra_bias alone)
     - yes
   * - 7
     - A common-mode loop around the signal path kept an over-range echo's
       average for 0.3 us.
     - breaks function after echoes
     - The output common mode is set by a replica of one amplifier side, with
       no loop around the signal path.
     - cm_loop at every corner; an overload run (make overload)
     - cm_loop yes, overload run no
   * - 8
     - A conversion could cost 100 s of one core, and the ramp ran twice.
     - breaks CI
     - The model's command runs the transistor ramp itself. A conversion is
       budgeted at 20 s of one core.
     - cost bench, four conversions, prints cpu_s_per_conversion at every
       corner
     - yes
   * - 9
     - 31 fine comparators load each output with 0.33 pF, so tau reached
       4.4 ns at ss with wcs rppd.
     - costs margin
     - Gain is recovered through gm, and the stage gain is taken from a
       clocked transient, which includes incomplete settling.
     - stage_gain and sine at ss_1v08_85
     - yes
   * - 10
     - The SNDR budget summed to 46.3 dB, not 46.5 dB.
     - costs margin
     - Budget recomputed: 0.87e-6 V^2, 46.7 dB.
     - sndr_model at every corner
     - no (model not built)

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 30 12 26 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 11
     - The replica holds its own output at VCM, but 0.5% mismatch of the tail
       and bleeder leaves the real output common mode about 22 mV off, which
       scales the fine thresholds by about 7%.
     - costs SNDR on part of the population
     - Open. The tails were lengthened to 1 um, which brought the spread
       from 37 to 17.8 mV sigma (ra_gain, 20 samples, tt). Sensing the real
       output common mode while the top plates are reset, and a
       common-mode term in the model, are not built.
     - ra_gain prints cm_error_mv, run with mismatch samples
     - yes (bench), no (fix)
   * - 12
     - No run combines coarse offset, skew, kickback and amplifier offset,
       so an overspent redundancy window passes every bench.
     - breaks function on part of the population
     - coarse_offset measures offset and decision time. The model is to
       carry every term and report the worst of many seeded draws.
     - coarse_offset bench (offset sigma, delay_ps at each corner); the
       model
     - coarse_offset yes, model no
   * - 13
     - With CLK stopped during power-down the synchroniser never saw PD, so
       DV stayed high through the next wake-up.
     - flags unsettled codes
     - PD clears the synchroniser, the wake counter and DV asynchronously.
       Only the release is synchronised.
     - logic_bench: stopped-clock and short-pulse cases
     - yes
   * - 14
     - wake_ns passed while DV flagged codes that were still 3 LSB off.
     - flags unsettled codes
     - The wake bench prints flagged_codes, the number of codes with DV high
       more than 1 LSB from settled, and the project's row wake_flagged holds
       it at zero.
     - wake bench, row wake_flagged
     - yes
   * - 15
     - The specification asks for an own measurement of LU.b and the wide
       metal spacing on the drawn core.
     - leaves a latch-up fault undetected
     - A short script measures both rules on the core's GDS and fails on a
       violation, with one known-bad shape per rule as its test.
     - rule script and its test
     - no (core not drawn)

The first transistor-level cut was reviewed by reading every netlist and
bench and by operating points of the residue amplifier at the four corners.
The amplifier's findings are below, with the runs that cover them. The
figures come from the benches named, on the schematic, and from the failure
notes 25 to 36. Findings 24 and 25 came out of the rebuild.

.. list-table:: Findings on the residue amplifier of the first cut
   :header-rows: 1
   :widths: 4 30 12 26 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 16
     - The pair's gds (93 uS at tt) was three times RL's conductance, and
       the tails ran in triode beside the degeneration. The DC gain moved
       from 10.06 to 11.26 over the corners, the stage gain from 7.54 to
       8.38, and HD3 reached -41.3 dBc at ss_1v08_85.
     - misses convert, transfer_error and ra_hd3
     - rppd tails, a cascoded pair with the bleeders at the cascode sources,
       and a master-slave gain lock. The clocked gain is 10.55 to 10.77 and
       the stage gain 7.89 to 8.18 at the four corners (stage_gain).
     - ra_gain (out_transistor_pct, gain) and stage_gain at every corner;
       make crossings
     - yes
   * - 17
     - Incomplete settling took 6% of the gain at ss_1v08_0 (DC 11.13,
       clocked 10.45), because RL went to 34.5 kOhm.
     - moves the stage gain with R and C
     - RL of seven units in parallel with a long sense string, a load of
       about 8.9 kOhm, tau 3.0 to 3.3 ns from ra_gain's AC run; settling
       loss 0.2 to 0.5% from stage_gain.
     - stage_gain (settling_loss_pct, tau_ns) beside ra_gain (tau_ns)
     - yes
   * - 18
     - ra_hd3 never checked that the output is 0.8 Vppd, so a half swing
       read 6 dB better.
     - the row passes on a wrong swing
     - ra_hd3 prints the swing of each output at the decisions and fails
       outside 0.38 to 0.42 V, and prints the smallest saturation margin
       of pair, cascode and bleeder.
     - ra_hd3; tests of the measurement at half swing
     - yes
   * - 19
     - Fast devices at 85 C and 1.08 V gave a gain 9.5% low at 1.0 Vppd and
       HD3 of -38 dBc.
     - misses ra_hd3 outside the lock's corners
     - The fixes of finding 16. The gain lock holds the gain there too.
     - make crossings, recorded in the README
     - yes
   * - 20
     - With rppd tails and cascodes the output common-mode window at
       ss_1v08_85 is about 0.60 to 0.73 V at 0.8 Vppd, and the PMOS fine
       comparators stop deciding at ss_1v08_0 when their inputs sit at
       0.65 V.
     - misses ra_hd3
     - The output common mode stays at 0.60 V on the fine ladder's centre
       tap, because no fine comparator that works at 0.65 V with its offset
       within 6 mV was found (failure note 27). HD3 there was set less by
       the headroom than by the cascodes' current swing (failure note 38):
       with RL shortened to seven units and a long sense string, ra_hd3
       reads -51.4 dBc at ss_1v08_85 and -51.7 at ss_1v08_0, and ra_range
       -1.8% at 1.0 Vppd.
     - ra_hd3 saturation margins and flash_count at every corner
     - yes
   * - 21
     - With rppd tails the pair is pseudo-differential, so 1.3 mV of VGS
       mismatch between the VCMI replica and a pair device gives about
       9.5 mV of output common mode. The first cut's half-scale replica
       loop left 17.8 mV sigma over 20 samples.
     - misses convert and transfer_error on part of the population
     - A common-mode loop that senses the real outputs through two strings
       of twelve long rppd units and trims the cascode-source currents; 38
       to 44 dB of loop gain and 64 to 69 degrees of margin (cm_loop). Over
       20 mismatch samples (ra_gain) the output common-mode error has
       3.85 mV sigma at tt_1v20_27 and 3.83 mV at ss_1v08_85, against
       1.5 mV in the budget, so this stays open. A larger common-mode
       amplifier with a zero resistor reached 2.32 and 2.56 mV but stopped
       the converter decks, and was not kept (failure note 42).
     - cm_loop at every corner; ra_gain cm_error_mv with mismatch samples;
       make overload
     - loop yes, budget no
   * - 22
     - The beta-multiplier's gm R drifts by -7% and +5% over the corners,
       which alone moves the gain by up to 2.8%, and alpha spreads 1.3%.
     - misses convert and sndr_model
     - The master-slave gain lock sets the pair current until a quarter-size
       master shows a ladder ratio. alpha still spreads from 0.729 to 0.766,
       which the lock cannot see, and takes most of the stage gain's window.
     - gain_lock (lock_margin) and stage_gain at every corner
     - yes
   * - 23
     - At 153 uA a side tau is 5.7 ns at ss with wcs rppd and settling costs
       2.5%.
     - misses the settling budget
     - The pair runs near 250 uA a side, the master at a quarter of it.
     - stage_gain settling_loss_pct; active_power
     - yes
   * - 24
     - A 64 um by 0.3 um pair loads each top plate with 137 fF, a 40 um one
       with 92 fF, mostly Cgs, so alpha falls to 0.62 to 0.69 against
       256 fF of DAC per side.
     - misses stage_gain, or tau if RL is raised
     - A 24 um by 0.3 um pair, alpha 0.729 to 0.766.
     - stage_gain alpha at every corner
     - yes
   * - 25
     - A quarter-size master of a 24 um pair has devices of 1.8 um2, about
       4 mV sigma of input offset for the pair (NMOS 3.9 mV um), against a
       master input of 16.4 mV, now 24.1 mV. Over 20 mismatch samples
       (ra_gain) the DC gain has 1.44 sigma at tt_1v20_27 and 1.29 at
       ss_1v08_85 (8.23 to 12.19), both on the cells of c60017f, about 10.5, far over the 0.7% line of the gain budget.
     - breaks the stage gain on part of the population
     - Open. Area alone cannot close it: a full-size master has about
       2 mV of offset sigma, and its input cannot exceed the pair's linear
       range of about 76 mV, which leaves 2.7%. The master needs a clocked
       measurement that cancels its offset and the lock amplifier's
       (chopped inputs and taps with a hold after the integrator, or an
       auto-zeroed master).
     - ra_gain and stage_gain with mismatch samples
     - no

The rebuilt amplifier was reviewed again by reading residue_amp, ra_bias,
their benches, the crossing results and the mismatch figures, and by a
clean-clone CI run. The gain lock was then redesigned as a sampled loop
(a clocked quarter-size master read by correlated double sampling). That
design was built and run at the four corners on a branch kept in the
history, but at ss_1v08_0 its large steps overshoot and the loop does not
settle within the wake budget yet, so the converter still carries the
continuous lock. The findings and where each stands follow.

.. list-table:: Findings on the rebuilt amplifier
   :header-rows: 1
   :widths: 4 30 12 26 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 26
     - The quarter-size master takes 24.1 mV, so its input offset (about
       4 mV sigma) is read as gain: the DC gain spread from 9.27 to 13.58
       over 20 samples at tt_1v20_27.
     - breaks the stage gain on part of the population
     - A clocked master read at the end of tracking and when the fine
       flash fires, so its offset and the lock amplifier's cancel. Built
       (failure notes 43 to 46 and 49 to 58) but not in the converter: its
       master copies the main stage within 0.2 to 0.8% and its reading
       turns within -0.07 to +0.63% of the master's step, but at ss_1v08_0
       its large steps overshoot by 5.2%, and it needs 1000 to 1100 ns
       after a release against the 700 ns of the wake budget.
     - stage gain over 20 samples at tt_1v20_27 and ss_1v08_85
     - no
   * - 27
     - The continuous lock holds A, not alpha A: the stage gain reaches
       7.47 and 8.44 at the crossings.
     - misses transfer_error at the crossings
     - The sampled master takes its input through four DAC units a side
       and is read when the fine flash fires. Its alpha came within 0.16%
       of the main stage's once every main-core device was four copies of
       the master's and the top-plate short kept the main finger counts.
     - stage_gain at the corners and crossings
     - no
   * - 28
     - The continuous lock's static error is 0.7 to 1.4% at the corners
       and 3.2% at ff with wcs passives.
     - uses the whole gain budget
     - The sampled lock's error over the staircase of stage_gain is 0.066,
       0.294 and -0.183% at tt_1v20_27, ss_1v08_85 and ff_1v32_0 and 2.95%
       at ss_1v08_0, where the large steps overshoot (failure note 58).
     - stage_gain and lock_run on the lock's branch
     - on the branch
   * - 29
     - After a release the continuous lock winds up and needs 1179.5 ns at
       ss_1v08_85, and the wake bench's 4.5 LSB residue hides a 14% gain
       error.
     - codes flagged valid with the gain off
     - The wake bench now converts the centre of code 252 (a residue of
       12.5 LSB) and compares the codes with the code the input calls for,
       after a release from power-down at the start and after a short
       power-down. The sampled lock's integrator is frozen by the logic
       until the ninth CLK fall after a release and takes large steps to
       the fifteenth; the logic and its tests carry both controls.
     - wake at every corner; logic_bench (lock_run, lock_fine)
     - yes
   * - 30
     - When the fine flash fires, the output common mode sits 34 to 48 mV
       below the fine ladder's centre, and mismatch adds 3.85 mV sigma.
     - the fine-scale term of the budget was unknown
     - Measured by fine_cm: comparators 1 and 8 move by 1.5 to 2.0 and 0.7
       to 1.75 mV per mV of common-mode difference. At -48 mV comparator 8
       is 13 to 34% of its threshold off; at 3 sigma of mismatch 3.9 to
       9.1%, against 1% in the budget. Open on the pending list.
     - fine_cm at every corner; stage_gain decision_cm_mv
     - yes
   * - 31
     - Chopping the master shows the lock amplifier the reversed output
       before the master settles, an error of 2 tau / T.
     - breaks function
     - Rejected; the sampled master is read after settling.
     - none needed
     - yes
   * - 32
     - Each sampled reading carries kT/C noise, about 1% of the step, so
       a step of one half would jitter the gain by about 0.7% rms.
     - costs SNDR unseen
     - One reading carries 1.6 to 1.9% of the target in noise (.noise).
       A packet of 0.1% of gain would leave 0.31 to 0.35% rms of gain
       jitter against 0.1%, and the present small step moves the master's
       step by up to 0.35 to 0.7% a conversion (lock_run); a packet near
       0.01% of gain is needed (failure note 57). The seeded transient is
       not run.
     - lock_noise on the lock's branch
     - yes

The first transistor-level cut of the converter was reviewed at
ss_1v08_0, where it converts at 36.76 dB. The findings on its front end
and where each stands follow.

.. list-table:: Findings on the converter's front end
   :header-rows: 1
   :widths: 4 30 12 26 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 33
     - The coarse comparators sample 1.5 to 1.75 ns after their clock and
       the tracking lags 0.61 ns at ss_1v08_0, about 57 mV of a -1 dBFS
       sine.
     - misses convert at ss_1v08_0
     - Coarse decision within 0.2 ns of the top-plate opening. A first
       cut with a sampled front end left comparator 0 467 ps late and is
       not in the converter (failure note 63).
     - coarse_timing on that cut's branch; sine at ss_1v08_0
     - no
   * - 34
     - PH1 opens the bottom plates while the coarse latches are 33 to
       96 mV apart.
     - threatens coarse decisions at the slow corner
     - PH1 after every coarse latch has decided; 441 to 480 ps of margin
       with the first cut above, at ss_1v08_0 only.
     - coarse_timing on that cut's branch
     - no
   * - 35
     - The fine latches decide at +3.1 ns at ss_1v08_0, after PH2 falls
       and PH1E shorts the top plates.
     - residues near a fine threshold decide wrong
     - PH2 and PH1E follow a copy of the fine comparator, with 1.09 to
       1.71 ns of margin to PH2 at the four corners, on a branch; it
       stopped the chain decks at two corners, so the converter keeps the
       gate chains (failure note 64).
     - fine_timing, rows fine_ph2_margin and fine_ph1e_margin, which
       print the misses
     - yes
   * - 36
     - The track switches measure 13.5 kOhm at ss_1v08_0, and tracking a
       -1 dBFS sine leaves 1.2 mV rms of error.
     - misses convert at ss_1v08_0
     - Wider switches; eight times the width gave 0.319 mV rms against
       0.3 on the first cut's branch, not in the converter.
     - track on that branch; the model's tracking figure from the ramp
     - no
   * - 37
     - The coarse comparators' offset is 7.3 mV sigma at the centre and
       10.5 mV at the outer taps, against 4 mV.
     - breaks redundancy on part of the population
     - Input area of at least 2.4 um2 behind a sampled front end, on the
       first cut's branch; its offset was not run.
     - coarse_offset at the centre and outer taps
     - no
   * - 38
     - fine_offset measured the centre comparator, the best of the flash.
     - the row passed on the best comparator
     - Comparators 1, 8 and 16 on the real ladder behind the amplifier's
       output resistance; comparator 1 gives 10.26 mV sigma at tt_1v20_27
       against 6 mV (failure note 65).
     - fine_offset
     - yes
   * - 39
     - Settled, the stage gain was 8.366 at ss_1v08_85; the top plates
       amplify 6.6 to 8.3 mV above the master's input common mode.
     - misses the stage-gain budget
     - ra_bias resets the top plates about half that much lower (failure
       notes 66 and 67).
     - stage_gain after 1.8 us, over +/-31.25 mV
     - yes
   * - 40
     - The README omitted that VDDD must equal VDDA, that the schematic
       carries no wire loads between blocks, and that the converter fails
       SNDR on part of the mismatch population.
     - documents incomplete
     - All three are stated now.
     - README, signoff/pending
     - yes
   * - 41
     - On a staircase at ss_1v08_0 the reset level of row 39 woke in
       1035 ns and flagged a code 2 LSB from settled.
     - misses wake_up
     - Half the reset-level current (failure note 67).
     - wake_steps
     - yes
