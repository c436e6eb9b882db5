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
       synchronised and N_WAKE = 14.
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
