=============================================
meadow-twostep design failures
=============================================

Each entry is a failure met while the blocks were built, with its cause and
its fix. Runs are named as in the README's table of results.

1. Ladder taps pulled in by the power-down switches
====================================================

The first coarse ladder put a 16 um PMOS at VREFP and an 8 um NMOS at VREFN
in series with the string. In a plain ngspice run at tt and 1.08 V, T1 sat
27 mV above its ideal level and T31 as far below, because each switch
carried about 280 Ohm at its low overdrive. The switches were widened to
240 um and 120 um (about 19 Ohm each) and the two end segments shortened by
that resistance. T1 and T31 are now within 0.2 mV of ideal.

2. Phase generator output stuck
===============================

PH1 never moved in the first phase_gen run. The kit's standard cells take
the output first (Y A), and one inverter of the bottom-plate delay was
written in the input-first order of the project's own delay stage. The
instance was corrected.

3. Bottom-plate switch weak at mid-rail
========================================

A 1 um / 2 um transmission gate measured 14.5 kOhm at 0.5 V at
ss_1v08_85, five times its value near the rails, because the two
thresholds nearly add up to the 1.08 V supply. Each unit's gate was made
3 um / 6 um, so the sixteen units of a side track with a time constant of
about 77 ps at the worst point, and the top-plate switch, which sits at the
constant VCMI, was left to carry a fixed resistance.

4. Chain conversion at 35 to 70 s of one core
==============================================

The first cost bench ran four conversions in 290 s. ngspice lowers trtol
from 7 to 1 as soon as an XSPICE device is present, and the d_cosim logic
is one. With `set xtrtol=7` the cost halved. The KLU solver, the default
reltol of 1e-3 and a 250 ps cap on the time step brought it to 14 s a
conversion at tt_1v20_27, within the budget of 20 s.

5. Co-simulated logic outputs stuck low
=======================================

The ivlng bridge packs each port of the Verilog wrapper into one 32-bit
word, so the 48-bit input vector was scrambled and the outputs never moved.
The wrapper now takes two input vectors (control with the clock, reset, PD
and the coarse bits, and the fine bits). Its time unit was also made 1 ps,
because with a 1 ns unit a clock edge and a comparator output in the same
nanosecond could swap order.

6. Co-simulation image not found
================================

ngspice folds the d_cosim path argument to lower case. With a capital
letter in the checkout's path it only prints "Unable to open input file",
exits with 0, and every logic output stays low. The checkout path must be
lower case. The logic's own test fails on that message.

7. DV unknown at the first check
================================

With PD high from time zero the asynchronous clear never saw an edge, so DV
stayed unknown until the first CLK fall. The logic testbench now starts
with reset and PD low and asserts both within the first 2 ns.

8. Codes off by two coarse steps for several conversions
========================================================

The first sine runs at tt_1v20_27 gave 8 dB SNDR. The codes were right in
most conversions, but ran 32 high for eight conversions in a row and froze
for two more, while the comparator outputs in the same run were right. A
trace written by the co-simulated logic showed CLK arriving as 1, x, 0 at
some falls: the input bridge had an unknown band between 0.45 and 0.55 of
the supply, and whenever an analog time point fell inside it Verilog saw
two falling edges, so the output register moved twice and the wake counter
counted twice. The bridge now has a single threshold at mid-supply. The
co-simulation output delay was also raised from 100 ps to 1 ns, longer than
any time step, because d_cosim drops queued input changes when an output
cuts a step short.

9. Stage steps growing toward the range edges
=============================================

The clocked front end gave output steps from 144 to 179 mV per 15 mV of
input, larger at the edges. Each Cgd neutralising device had its source on
the floating amplifier input and, with its drain at the low output, leaked
up to 66 nA out of the top plate at full scale. The device now has only its
gate on the input, drain and source on the opposite output, at half the
pair's width, so its two overlaps match one pair Cgd.

10. Amplifier gain 8% low at ss_1v08_85
=======================================

The VBN diode sat at 0.33 V while the tails ran at 0.1 V, so the tail
current missed its ratio to the bias core. The VBN reference now copies the
tail VDS through a pair finger at VCMI. A gain error of -5.9% remains at
ss_1v08_85, because the output resistance of pair and bleeders lies in
parallel with RL (open).

11. Output common mode spread by mismatch
=========================================

With l = 0.5 um tails in weak inversion the output common mode had 37 mV
sigma over 20 samples at tt. The tails were made 1 um long, which gave
17.8 mV. The replica's own mismatch is still uncorrected (open).

12. Replica loop measure failed at ss_1v08_0
============================================

A 1 kH and 1 F loop break left the operating point unsolved. The loop is
now broken by a series voltage source at the error amplifier's gate.

13. Bias start-up passed with VBN still moving
==============================================

bias_start checked only the core current, while VBN, VBP and VCMI took
400 ns more to settle. All three are now held to 1%, and the amplifier's
output common mode is printed as amp_ns.

14. ra_hd3 could not run in sign-off
====================================

The bench read the pair's VDSAT by device name, and sign-off renumbers
devices. The VDS margin now comes from node voltages less a stated VDSAT
estimate of 195 mV, the model's largest at ss_1v08_85.

15. Amplifier tau of 4.35 ns
============================

With 16 load units and the full fine flash the output time constant was
4.35 ns at tt. RL was cut to 13 units, 4.0 ns at ss_1v08_0, and later
raised again for the stage gain (entry 17).

16. Operating point lost on the floating top plates
===================================================

Once the neutralising devices left the inputs, the top plates had no DC
path while the clock was low, and the operating point of the clocked
front end failed with a singular matrix. The benches' clock now starts
high, in tracking, and power-down holds the phase generator in tracking,
so the top plates sit on VCMI, which ra_bias pulls to VSS.

17. Stage gain of 6.57 instead of 8
===================================

The clocked front end measured alpha = 0.78 and alpha A = 6.57 at tt, not
the 0.91 of the first cut, which had leaked charge off the top plates. The
output resistance of pair, bleeder and trim (about 14 kOhm) sets most of
the gain, so RL went from 13 to 23 units for alpha A = 7.99, and the
bleeders were widened by one finger in eight to keep the output common
mode within the trim range.

18. Fine codes compressed by the flash's own kickback
=====================================================

With the stage gain right, the fine flash still counted 23 where the
amplifier output called for 28, and 19 for 22 (flashkick run, tt). When the
flash fires, the tail node of each PMOS-input comparator jumps and its
input devices pull the amplifier outputs, which sit behind 20 kOhm, up by
130 mV in common mode and together by 40% in difference. The compensating
devices on CLKB were a quarter of the input width and cancelled only part
of it. Widths of 0.5, 0.8, 1.0 and 1.3 um gave 23, 26, 29 and 31 counts
at 28 expected. The reset of the top plates was also moved from 0.86 ns
to about 1.8 ns after the rise, to leave the flash undisturbed until it has
integrated.

19. Outer coarse comparators never fired
========================================

An NMOS-input coarse comparator with 18 um by 0.5 um inputs, sized for a
4 mV offset sigma and fast enough at ss_1v08_85 (1.33 ns), made C stay
within 3 and 11 in the chain at tt. Its 14 input pairs kicked INP and INN,
which sit behind the bench's 100 Ohm, by about 150 mV each time they fired,
and the comparators decided inside that kick. The coarse comparator now
uses the fine comparator's PMOS topology with 3 um by 0.7 um inputs and
kickback devices scaled with them.

20. Standby current of 35 uA at tt and 85 C
===========================================

With power-down holding CK high, the fine flash sat in its firing state
with its inputs and ladder taps unpowered, so its latch nodes could float
into the set-reset latches. At ff_1v32_0 and 85 C the total was 1.9 uA,
at tt and 85 C 35 uA. Power-down now also holds CLKF low, so every
comparator rests in reset.

21. Outer coarse thresholds 41 mV out with the PMOS coarse comparator
=====================================================================

With 3 um by 0.7 um PMOS inputs and dummies on CLKB, C13 did not fire below
447 mV against its 406 mV threshold (a slow ramp through the front end with
the real ladder, tt), and the sine clipped at codes 16 and 239. As the 14
comparators fire, their tails kick the conducting gates on INP and INN up
by about 25 mV in common mode and pull the difference together by 40 mV,
while each ladder tap serves only two comparators and moves by 10 mV. An
outer comparator then compares the low input with the low tap alone, so
the common-mode kick counts in full. The bottom-plate switches, which had
opened 0.3 ns after the top plate, were moved 1.4 ns later, with no
change. The dummies made it worse (without them C13 fired at 434 mV),
because the 100 Ohm source restores the input between their edge and the
tail's kick. Inputs of 1 um by 0.35 um without dummies brought the outer
threshold to within about 10 mV, at the cost of the offset budget.

22. Wake bench lost its logic on the second transient
=====================================================

The first wake deck ran two transients with alterparam and reset between
them. The reset starts the co-simulated logic again, which Icarus cannot
do in one ngspice run, so the second run had no logic ports at all. Both
releases now lie in one transient.

23. Operating points that fail in power-down
============================================

Decks that started in power-down failed their operating point (wake at
ss_1v08_0), or kept a set-reset latch balanced at it and drew 297 uA
(standby at ff_1v32_0 and 85 C). Both benches now convert for six cycles
before PD rises. The standby figure is then 1.58 uA, but the wake deck's
operating point still fails at ss_1v08_0 (open).

24. Offset samples stopped in the clock buffer
==============================================

Three of the 40 mismatch samples of fine_offset stop with 'timestep too
small' at a clock edge inside the bench's std-cell buffer. More capacitance
at the buffer input (20 fF, then 100 fF) moved the failure but did not
remove it (open). The 37 samples that run give 4.99 mV sigma with 100 fF.

25. Rebuilt amplifier, first study: fixed VCMI with one tail at the centre
==========================================================================

A cascoded pair whose 2 Rs is split at the centre, with one NMOS tail there,
keeps every transistor out of the differential degeneration and lets the
gain lock act on one gate. Its input common mode must then be a fixed ladder
tap, so that the gain lock's master sees the same one. A 128 um by 0.3 um
pair at 250 uA a side, VCMI 0.509 V, cascode gate 0.76 V, 600 um by 2 um
bleeders and an ideal common-mode loop gave HD3 from the DC fit of -54.8,
-46.0, -49.9 and -55.9 dBc at tt_1v20_27, ss_1v08_85, ss_1v08_0 and
ff_1v32_0, and -41.0 at ff with 85 C and 1.08 V (scratch decks with the
kit's corner models, 0.45 pF of load per side, no fine flash). The tail
node fell to -24 mV at ss_1v08_0, because the pair's VGS moves by 165 mV
over the corners and a fixed VCMI cannot follow it, and the cascode kept
78 mV of VDS at the fast, hot, low-supply crossing. The same pair loaded
each top plate with about 210 fF, which would bring alpha to about 0.55.
The centre tail was dropped in favour of rppd tails with VCMI from a
replica, as the architecture has it.

26. Rebuilt amplifier, second study: bleeders set HD3 and a third of tau
========================================================================

With rppd tails (2.8 um by 2 um units each side, 2 Rs of two such units),
an ideal VCMI loop holding the sources at 0.1 V, a 64 um by 0.3 um pair and
cascode at 250 uA a side, the cascode gate at VCMI + 0.2 V and 600 um by
2 um bleeders on the outputs under an ideal common-mode loop, HD3 from the
DC fit was -44.7 dBc at ss_1v08_85 with the output common mode at 0.60 V
and -44.9 at 0.65 V, and tau 3.2 to 3.9 ns with 0.45 pF of load. The same
circuit with ideal current sources in place of the bleeders gave -50.0 at
ss_1v08_85 and tau 2.0 to 2.5 ns, so the bleeders' output conductance near
the top of the swing set HD3, and their drain capacitance a third of tau.
Wider or longer bleeders (800 um by 2 um, 600 um by 4 um) changed HD3 by
less than 2 dB.

The bleeders were moved to the cascode sources, where they take the same
share of the pair current off RL but sit at a node of about 1/gm of the
cascode, with 0.75 V of VSD. With 120 um by 1 um bleeders there, the output
common mode at 0.65 V and the cascode gate at VCMI + 0.25 V, HD3 from the
DC fit was -54.8, -51.2, -55.0 and -55.9 dBc at tt_1v20_27, ss_1v08_85,
ss_1v08_0 and ff_1v32_0 and -50.0 at ff with 85 C and 1.08 V, the gain
error at 1.0 Vppd at most 2.0%, and tau 2.0 to 2.5 ns (same scratch decks).
With the output common mode at 0.60 V HD3 was -47.9 dBc at ss_1v08_85,
because the cascode kept only 122 mV, so the output common mode rises to
0.65 V and the fine ladder and comparators must follow it.

The input capacitance of this pair is the open point. A differential drive
of the 64 um pair drew 137 fF per side, and of a 40 um pair 92 fF (HD3
-49.0 dBc at ss_1v08_85), mostly Cgs, since cross-coupled neutralising
devices changed it by less than 3%. Against 256 fF of DAC per side alpha is
then 0.62 to 0.69, which asks for a DC gain of 11.6 to 13 and a slower
output. A shorter pair (L = 0.2 um) or larger DAC units is the next step.
None of this is in cells/ yet, so the converter still runs on the first cut.

27. Fine comparators dead at a 0.65 V common mode
=================================================

The studied amplifier wanted its output common mode at 0.65 V, and the fine
ladder with it. The PMOS-input fine comparator then took 10.9 ns at the
centre and never decided at comparators 1, 8, 24 and 31 at ss_1v08_0,
because 1.08 V less 0.65 V leaves 0.43 V of gate drive against a 0.43 V
threshold at L = 0.7 um. An NMOS-input cut decided within 1.1 ns but showed
10.4 mV of offset sigma at comparator 1 over the 23 of 40 samples that
tripped inside the ramp, and 49 fF per input. The output common mode stays
at 0.60 V on the fine ladder's centre tap, and the amplifier was fitted to
that (entry 31).

28. Gain lock stuck between two saturated pairs
===============================================

The first lock amplifier compared (MOP - MON) with (LTP - LTN) on two plain
pairs. While the master's outputs sat at VDDA, both pairs steered their
whole tails to one side and the output hung in the middle with the master
gain 10% low. Each pair now compares a master output with the tap beside
it, is degenerated by 70 kOhm for about 0.3 V of linear range, and feeds a
second stage for gain and swing. The bleeders now take a fixed share of the
replica current, so they can no longer starve the cascodes and leave the
master's outputs at the rail.

29. Gain lock ran away at ff_1v32_0
===================================

With an unbounded lock current the operating point at ff_1v32_0 settled
with VCMI at 1.07 V. More current there lowered the gain, because the
cascodes left saturation and the common-mode trims ran out, so the lock
pushed further. The lock's PMOS now has a 20 kOhm source strip, which
bounds its share.

30. Master gain 1.43 times the main one's instead of 1.5
========================================================

By unit counts the master's gain is 1.5 times the main amplifier's, but the
DC points gave 1.43 at every corner, within 0.5%. The master has no sense
string, so its output sees a larger share of cascode conductance, and it is
read as a chord over 16 mV. The cause was not isolated further. The master's
input string was set to 29.5 units against one (input 16.4 mV) for a main
gain of 10.66 to 10.77 clocked (stage_gain, schematic, four corners).

31. Cascode short of headroom at ss_1v08_85
===========================================

With the output common mode at 0.60 V the low peak at 0.8 Vppd is 0.40 V,
which has to hold the tail drop, the pair and the cascode. ra_hd3 read
-46.7 dBc at ss_1v08_85 with the cascode at about 0.10 V of VDS, while
ss_1v08_0 wanted the opposite shift. Attempts, each ra_hd3 at
ss_1v08_85 (schematic): VCAS = VCMI + 0.15, 0.18 and 0.21 V from the core
current through one strip gave -43.3, -45.9 and a run that did not finish
(the common-mode loop then had 35 degrees of margin); a cascode-finger
replica 0.18 V above the replica's source gave -45.4, because the core
current is PTAT and moved the margin the same way; cascodes at L = 0.13 um
gave -44.6; tails of U/6 with one unit of 2 Rs and a 24u pair gave -46.7,
the best. The row stays open at ss_1v08_85.

32. Bias and gain lock settle in 0.9 to 1.8 us
===============================================

After power-down release or a supply ramp the core current settles in
70 ns, but VCMI, VCAS and the lock take 0.9 us at ff_1v32_0 and 1.8 us at
ss_1v08_85 (bias_start), against 1 us for the row and 0.7 us for the wake
budget. The lock and the common-mode loop settle together. A smaller
Miller capacitor (8 um square) raised the lock's bandwidth to 4 MHz but
left 39 degrees of margin at ss_1v08_0 and still took 0.8 to 1.5 us; four
times the common-mode amplifier's tail current with longer inputs slowed
that loop to 2 MHz and the start to 1.2 to 2.5 us; 14 um square gives 74
to 102 degrees and 0.9 to 1.8 us. Open.

33. Fine flash count off by up to three
=======================================

With the amplifier's output resistance cut from about 20 kOhm to 9 kOhm,
the fine comparators' compensation devices over-corrected their kick and
expanded the count by up to 3. Widths of 0.5, 0.7, 0.75, 0.8, 0.85 and
0.95 um were run at the four corners (entry 18's method). 0.77 um first
left 2 at ff_1v32_0, and after the bias changes of entries 35 and 36 and
the bench's node guesses (entry 37) counts within one at all four corners
(stage_gain, schematic).

34. Stage-gain bench stopped on the reference node
==================================================

The stage_gain deck stopped at tt_1v20_27 with 'timestep too small' on
VREFP, which the DAC's bottom plates switch behind 2 Ohm. The bench's
reference pins now carry 2 pF each, as a pad and bond wire would.

35. Standby current of 17 uA
============================

With VCMI pulled down in power-down, VCM fed it through the top-plate
divider (7.4 uA), and the lock's PMOS conducted from a floating VLK. The
divider's VCM end now opens in power-down and ra_bias pulls VLK up. The
whole converter then drew 1.43 uA at ff_1v32_0 and 85 C (standby,
schematic).

36. Bleeders at two thirds of the pair current
==============================================

When the replica ratio went from a twentieth to a twelfth, the bleeders'
eight fingers came to 67% of the pair current instead of 40%, and at
ff_1v32_0 the cascodes carried so little that the output common mode sat
326 mV high. The bleeders now have four fingers, a third of the pair
current.

37. Stage-gain operating point lost at ss_1v08_0
================================================

After the bias gained its power-down switches, the stage_gain deck's
operating point failed at ss_1v08_0 ('Transient op failed'), so stage_gain
and flash_count had no value there in the full run. The deck now gives
node guesses for VLK, VCMI, VCAS and the trim gate, and the corner gives
a stage gain of 8.118.

38. HD3 set by the cascodes' current swing
==========================================

With RL at nine units and the sense string at eighteen, the cascodes carried
33 uA at ss_1v08_85 while the output swing moved their current by 62%, so
they ran from 12 to 54 uA in weak inversion. The pair's drain sees their
1/gm against its own ro (gds 151 uS at L = 0.3 um), and that share moving
with the current set HD3 at -47.1 dBc, more than the cascode's headroom.
The swing of the cascode current is the 0.2 V peak over the differential
load against the 0.48 V drop over RL, so RL was shortened to seven units
and the sense string lengthened to twelve long units (about 44 units),
which keeps the differential load and tau. Runs of ra_hd3 at ss_1v08_85
(schematic, the lock holding the gain near 10.6): sense strings of 36 and
72 units on a nine-unit RL gave -50.9 and -52.4 dBc but 20% and 33% more
tau; RL of eight units with 24 gave -49.0; RL of seven with twelve long
units gave -51.4 at ss_1v08_85 and -51.7 at ss_1v08_0.

The master now carries the same ratio: RL of 28 units and 96 long units
between its outputs, so its gain equals the main amplifier's. Its missing
sense string was the cause of entry 30, and master and main now agree within
0.3% (ra_gain against the lock's target).

39. Gain lock out of range at ff_1v32_0
=======================================

After the master's input string went to 20.75 units, the top-plate divider
in ra_bias carried 6 uA into the VCMI replica at ff_1v32_0, more than the
replica needed there. VLK sat at 1.24 V, the lock's PMOS was off, and the
master's gain read 8.4% high (ra_gain lock_error_pct). The divider was made
four times longer (1.8 uA), and the bleeders went from a third to a quarter
of the pair current, because the shorter RL left the trims near cut-off at
ff_1v32_0.

40. Outputs held at ground after release, and the lock wound up
===============================================================

bias_start read 0.9 to 1.8 us. In power-down VTRIM was pulled to VDDA, so
at release the trims were off while the pair's current came up, and the
outputs fell to 0.1 V for about 0.9 us at ss_1v08_85. With CMS at 0.1 V the
common-mode amplifier's tail went into triode, so VTRIM fell at 0.7 mV/ns.
Meanwhile the master read almost no output, the lock drove VLK to 0 V, and
after the outputs recovered it overshot by 14% and crept back. In a supply
ramp VTRIM followed VDDA through its capacitor, with the same result.

VTRIM is now pulled to VSS in power-down and its capacitor returns to VSS,
so the trims hold the outputs up at release and during a ramp, and the
common-mode amplifier has a tail four times as wide (13 to 24 uA) with 2 um by
4 um inputs, 16 um mirrors and a 76 um capacitor. The lock's Miller
capacitor is 12 um. With VTRIM low the standby current rose to 24.4 uA at
ff_1v32_0 and 85 C (standby), because the common-mode amplifier's input
devices carried current around its tail into the pull-down, and then to
2047 nA from the trims feeding the pairs' leakage. The amplifier's mirror
and all trims now take their supply through PMOS switches that open in
power-down, and standby reads 1516 nA. bias_start then reads 437 to 980 ns
(limit 1000), and lock_ns 574 to 1180 ns, still over 700 at ss_1v08_85.
The master's outputs sit at the rail until the trims settle, so the lock
still winds up and overshoots by about 14% there.

Attempts on the start-up, bias_start start_ns and lock_ns at tt_1v20_27,
ss_1v08_85, ss_1v08_0 and ff_1v32_0 (schematic):

.. list-table:: Start-up attempts
   :header-rows: 1

   * - Change
     - start_ns
     - lock_ns
     - Other figures
   * - split tails in the common-mode amplifier, 2 Rs of 0.5 um by 300 um
     - 713 / 1128 / 894 / 573
     - 783 / 1287 / 959 / 709
     - common-mode margin 61.7 to 76.4 deg
   * - a PMOS source at three times the core current in place of the lock's strip
     - 781 / 1542 / 1054 / 677
     - 922 / 1692 / 1099 / 769
     - lock margin 44 deg, lock error 2.4%
   * - degenerated common-mode inputs of 16 um, 2 Rs of 1000 um
     - 476 / 675 / 605 / 413
     - 547 / 837 / 663 / 571
     - output common-mode error 28 to 42 mV from the mirror's systematic error
   * - VTRIM low in power-down, capacitor to VSS, 4 um inputs, four tail fingers, 10 um Miller capacitor
     - 426 / 1050 / 694 / 381
     - 565 / 1267 / 810 / 447
     - common-mode margin 46 to 55 deg, lock margin 54 deg at ss_1v08_0
   * - lock error amplifier degenerated by 20 kOhm in place of 70
     - 668 / 672 / 795 / 516
     - 923 / 746 / 1555 / 670
     - lock margin 12 to 56 deg
   * - clamp of 1 um by 1 um from VDDA to VLK, gate on VCAS
     - 522 / 737 / 586 / 423
     - 631 / 906 / 636 / 558
     - the clamp conducts at ss_1v08_85 and the lock's loop gain falls to 12 dB
   * - the same clamp at 0.5 um by 2 um
     - 536 / 845 / 607 / 429
     - 650 / 1026 / 657 / 564
     - loop gain 17 dB at ss_1v08_85
   * - tails of the lock's first pair 25% stronger, so that a master at the rail reads as high gain
     - ss_1v08_85 only: 819
     - 945
     - still winds up; the lock's balance moves by 0.8% with the output common-mode error
   * - the same with the lock's second-stage gate pulled low in power-down
     - ss_1v08_85 only: 819
     - 945
     - no change in the wind-up

The clamp was left out, because at ss_1v08_85 the lock works at its lowest
VLK and any clamp that stops the wind-up also takes its loop gain there.
lock_start stays open at ss_1v08_85.

41. Fine flash count off by two at ff_1v32_0
============================================

With the 7-unit RL the counts at the ends of the fine range leaned toward
the centre, by two at ff_1v32_0 with the compensation devices at 0.77 um.
Widths of 0.80, 0.82 and 0.85 um were run at the four corners (stage_gain,
schematic): 0.85 um errs by two at ss_1v08_0, and 0.80 and 0.82 um by one
at every corner. They are now 0.80 um. At 0.81 and 0.82 um the stage_gain
deck lost its operating point at ss_1v08_0 until its node guesses were
brought to the new bias (VLK 0.45 V, VTRIM 0.58 V).

42. Output common-mode error over mismatch
==========================================

The common-mode amplifier had 2 um by 4 um inputs in strong inversion and
a 16 um by 1 um mirror in weak inversion, whose gm was 2.4 times the
inputs', so both pairs gave about 1.9 mV of input offset sigma. Its first
stage gains only about 36 (gm/gds of the kit's long devices stays near 40
at any length), so the 80 mV between EA and VTRIM at ss_1v08_85 (the
trims need more current there, and their VSG moves from 0.37 to 0.53 V
over the corners) left -3.5 mV of systematic error. The lock's own
mismatch adds the rest: VCMI moves by 45 mV sigma (design review finding
25), and about 36 mV of output common mode per volt of VCMI gets through
the loop. Over 20 samples (ra_gain, schematic) the error was 3.85 mV
sigma at tt_1v20_27 against the 1.5 mV budget.

Attempts (ra_gain and cm_loop at the four corners, schematic):

.. list-table:: Common-mode amplifier attempts
   :header-rows: 1

   * - Change
     - Result
   * - inputs 16u by 2u degenerated by 18 kOhm each to the shared tail, mirror 4u by 8u
     - the mirror needs 1.0 V of VSG, EA falls to the inputs' sources and the loop latches with the outputs at VDDA
   * - the same inputs, mirror 8u by 2u degenerated by 10.6 kOhm
     - the inputs' drains sit 0.05 V over their sources at ss_1v08_85; systematic error 11 to 54 mV
   * - inputs 4u by 8u, mirror 8u by 4u, both in strong inversion
     - systematic error 5.4 to 7.7 mV (EA 0.24 V under VTRIM), margin 51 to 59 deg
   * - inputs 16u by 2u with 2 Rs of 38 kOhm and rppd tails, mirror 16u by 2u with 14 kOhm
     - first stage gain about 24; systematic error 7.7 to 10.8 mV, margin 59.5 deg
   * - inputs 24u by 6u with 2 Rs of 35 kOhm and rppd tails, mirror 48u by 3u with 10 kOhm
     - first stage gain about 34 (NMOS gds 3 uS at 6 um); systematic error 1.7 to 4.4 mV, margin 57.9 deg
   * - inputs 6u by 12u, mirror 48u by 3u, zero resistor
     - systematic error -2.2 to +1.5 mV, margin 62.6 deg at tt_1v20_27
   * - inputs 4u by 8u, mirror 32u by 2u (the old W/L with four and eight times the area), no zero resistor
     - systematic error -2.64 / +1.70 mV at ss_1v08_85 and ff_1v32_0, margin 54.3 to 61.1 deg
   * - the same with 2.1 kOhm in series with the capacitor
     - margin 77.7 to 80.8 deg, bias_start 538.5 / 973.5 / 593.5 / 425.5 ns, but the residue's settling loss 0.24 to 0.63% and tau 4.8 to 6.0 ns in stage_gain (0.19 to 0.41%, 4.1 to 4.8 ns before)
   * - the same with a 56 um capacitor and 3.6 kOhm
     - margin 71 to 75 deg and lock_start 978.5 ns at ss_1v08_85, but stage_gain tau 6.6 to 7.8 ns, the fine count off by two at ff_1v32_0, and the clocked deck lost at ss_1v08_85 ('timestep too small')
   * - 76 um capacitor with 1.1 kOhm
     - margin 67.0 to 70.7 deg, settling loss 0.21 to 0.43%, stage gain 8.014 / 8.033 / 8.172 / 7.876, but the converter deck (sine) stops at 4.85 ns at tt_1v20_27 with 'timestep too small'; it did so again with 0.2 kOhm
   * - 2.1 kOhm with 0.5 pF straight from VTRIM to VSS
     - settling loss still 0.25 to 0.61%; the kicks through the trims' gates are not the cause
   * - 76 um capacitor with 2.1 kOhm
     - the wake deck stops at 3.36 us at ff_1v32_0 with 'timestep too small', and its operating point fails at ss_1v08_0 without node guesses

None of these was kept: the first common-mode amplifier (2u by 4u inputs,
16u by 1u mirror, no zero resistor) is back, because every version with
the larger devices and the zero resistor stopped one of the converter
decks on a clock edge, and there was no time left in this round to find
the deck's cause. With the 2.1 kOhm version the error over 20 samples was
2.32 mV sigma at tt_1v20_27 and 2.56 mV sigma about a mean of -2.52 mV at
ss_1v08_85 (ra_gain, schematic, d8e8911). A straight-line fit against VCMI
takes out 1.6 mV sigma; 1.65 to 1.71 mV sigma stays, the amplifier's own
offset. The budget needs a first stage gaining several hundred, which at a
0.6 V input and 1.08 V supply means cascodes or a second stage, and a gain
lock whose VCMI does not wander. It stays open on signoff/pending.

43. Sampled lock: hold switches on the master's side
====================================================

The first sampled lock held its node pair X by opening the switches
between the master's outputs and C1. At that instant the master's outputs
stand 0.37 V apart, so the two transmission gates injected different
charge and X carried about 5 mV of differential error, which the lock
read as 3% of gain (tt_1v20_27, scratch deck of the master, bias, ladder
and phase generator). The switches now sit between C1 and X, where both
sides are within a few mV of VCM.

44. Sampled lock: charge pump and floating tail pulled VLK
==========================================================

Small steps from gated current sources dumped their drain nodes into VLK
at every window, about 20 mV a packet against the 2 mV intended. The
packets now come from 2.4 fF capacitors precharged to a rail. After that
VLK still rose by about 5 mV a conversion with every decision pointing
down: the large-step transconductor's common source floated when its tail
was gated off, and its output device then pulled VLK towards 0.6 V. An
output switch, open between windows, stopped it. The reset switches of X
and Z were also too small to reset C1 within the tracking phase (6 mV of
residue at release), and now have 1 um and 2 um devices.

45. Sampled lock: master's step too large, large step too fast
==============================================================

With a master step of three fine segments (46.9 mV in, 375 mV out) the
master's output common mode sat 110 mV below the main amplifier's at the
read, because the pseudo-differential pair's current grows with the
square of the swing, and its gain at that swing was compressed: at
ss_1v08_85 the lock ran out of range at VLK = 0.09 V with the master's
step 9% short. With a large-step transconductor of 17 uA (0.2 V a window
when saturated) the lock overshot from VDDA into a pair current at which
the master's output common mode collapsed (ratio 0.17 at VLK 0.13 V,
tt_1v20_27), because the output common-mode loop settles far slower than
one conversion, and there it found a second balance on the wrong branch.
The step is now two segments (31.25 mV, target 16 segments) and the
large-step current 8.5 uA.

46. Sampled lock: the master does not copy the main stage
=========================================================

With the master built from resistor units of four times the main unit's
resistance and the same area, its top-plate short scaled by junction area,
its outputs shorted while X holds, VLK held at VCM in power-down, a large
step of 8.5 uA and the freeze to the ninth CLK fall, the lock ran at all
four corners (stage_gain, schematic). The master's step over its target
and the main stage's gain at the same instant did not agree:

.. list-table::
   :header-rows: 1

   * - Corner
     - Main stage gain
     - Master, in units of 8
     - Master against main
   * - tt_1v20_27
     - 8.274
     - 0.99 to 1.00
     - 0.97
   * - ss_1v08_85
     - 8.248
     - 0.96 (not settled)
     - 0.94
   * - ss_1v08_0
     - 9.098
     - 1.03 (not settled)
     - 0.91
   * - ff_1v32_0
     - 8.273
     - 1.00
     - 0.97

The master's alpha was 1.5% below the main stage's at tt_1v20_27 and
ss_1v08_0 (0.738 against 0.750, 0.752 against 0.764), and at ss_1v08_0 its
output settled with tau of 8.5 to 9.1 ns against 4.2 ns, a step 1.8 to
2.5% short. The rest of the difference, 2 to 6% of the amplifier's own
gain, was not traced. The small steps (about 3 mV of VLK, 0.1% of gain)
had not reached the target by the end of the record at the slow corners.
A DC comparison of the two on the same bias (master core and main core
side by side with VLK at 0.6 V, scratch deck) gave the master 1.5 to 1.8%
less gain (10.35 against 10.51 at tt_1v20_27, 7.51 against 7.65 at
ss_1v08_0, 8.01 against 8.14 at ss_1v08_85) and twice the bandwidth with
30 fF of load; the resistor heads make the master's unit 3.88 times the
main unit rather than 4, and its current density about 3% higher.
Letting RP and RN float during the hold, to keep the fine flash's kick on
the ladder taps off X, moved the lock's own balance by 5% (stage_gain at
tt_1v20_27), because the opening switches then inject into C2 at two
different tap voltages; it was not kept. With the stage gain at 8.27 to
9.10 the row stage_gain, met with the continuous lock, would be missed, so the continuous lock stays in the
converter and the sampled lock is kept in the project's history (commit
"Sampled gain lock at four corners, master against main stage not
matched").

47. A code flagged valid 2 LSB off at ss_1v08_0
===============================================

With the wake bench at the centre of code 252 (a residue of 12.5 LSB) and
the continuous gain lock, the first release at ss_1v08_0 flagged one code
of 254 as valid; the other corners and the second release were clean
(wake, schematic). The lock still overshoots when DV rises 16 CLK falls
after the release. The wake count is now 15, so DV rises one conversion
later, about 868 ns after the release, inside the 1 us of the
specification.

48. Fine threshold bench lost at the slow crossing with bcs passives
====================================================================

At the crossing of ss devices, bcs passives, 1.08 V and 85 C the fine_cm
deck stopped at 15.7 us with 'timestep too small' on the internal node of
its clock buffer (make crossings). Its clock source drove the buffer's
input directly. With the 50 Ohm source and 20 fF of the other benches the
deck runs at the three crossings and the four corners, and the thresholds
at tt_1v20_27 did not move.

49. Sampled lock: master's resistors short of four main units
=============================================================

Each resistor of the master was one rppd unit of half the main unit's
width and twice its length. The kit's rppd adds a contact head of
35 Ohm um at each end and widens the body by 12 nm, and neither scales
with the body, so at tt_1v20_27 one 0.5u by 11u unit measured 5726 Ohm
against 5932 Ohm for four main units (3.5% low) and the long sense unit
20.45 kOhm against 20.83 kOhm (1.8% low). The master's DC gain was 1.55%
below the main stage's at tt_1v20_27, 1.62% at ss_1v08_85 and 1.87% at
ss_1v08_0 on the same bias (scratch DC comparison of the two cores).

Every master resistor is now two half-width units in series, each as
long as the main unit times 0.512/1.012 (5.565 um and 20.24 um). Heads and
body are then both exactly four times the main unit's at every corner and
temperature, and the area stays that of one main unit. In the same DC
comparison the two DC gains agree within 0.001% and the output common
modes within 0.01 mV at tt_1v20_27 and ss_1v08_0.

50. Sampled lock: master's devices larger than a quarter
========================================================

The master's alpha was 1.3% below the main stage's at tt_1v20_27 and 1.5%
at ss_1v08_0 (stage_gain, its top plates read at the same instant as the
main ones). With the top plates floating and the bottom plates driven at
300 kHz (scratch AC deck at tt_1v20_27), the main stage's alpha was 0.7501
and the master's 0.7357. Removing pieces one at a time placed the excess
as follows.

.. list-table:: Master's top-plate capacitance in excess of a quarter of the main stage's, tt_1v20_27
   :header-rows: 1

   * - Part
     - Excess, % of the master's 64 fF
   * - pair (one 6u device with three fingers against a quarter of one 24u device with twelve)
     - 1.7
   * - top-plate short (one finger against two and four)
     - 0.9
   * - common-mode switches (0.3u against 0.25u)
     - 0.1

The kit's models give each device a share of capacitance that does not
follow its finger count: a 6u device with three fingers had 5.1% more
gate-drain and 4.0% more gate-source capacitance than a quarter of a 24u
device with twelve at the pair's operating point. Every transistor of the
main core is therefore four repeated instances of the master's device,
and the master's top-plate short keeps the main short's finger counts at a
quarter of the width, with 0.25u common-mode switches. The AC deck then
gives 0.7413 for the main stage and 0.7401 for the master at tt_1v20_27, and
0.7625 against 0.7613 at ss_1v08_0. The remaining 0.16% is the
perimeter of the master's narrower switch diffusions. The main stage's own
alpha falls by 1.2% with the larger pair capacitance, which the lock
takes up.

51. Sampled lock: first reading kicked by C1 after the hold
===========================================================

C1's plates on the X side float while X holds. They followed the master's
outputs back to zero when the tracking phase shorted them, and at the
reset came back to VCM through the 0.3 um hold switches, which kicked the
released outputs by 105 mV at tt_1v20_27 and 68 mV at ss_1v08_0. The slow
return was still under way at the next first reading, which then carried
3.1 mV at tt_1v20_27 and 17.5 mV at ss_1v08_0, 1.2% and 6.5% of the step,
and the lock read the master that much low (stage_gain). Holding the
short for an RC delay past the reset halved the kick at tt_1v20_27 but
left the first reading at ss_1v08_0 unchanged, because the hold switches
are weakest there.

Those plates are now clamped to VCM by a 1 um / 2 um gate while X holds,
so they meet X at VCM at the reset and nothing moves. The first reading
fell from 18 mV to -0.35 mV at ss_1v08_0 (scratch clocked deck, VLK held).

52. Sampled lock: C1 behind weak hold switches slowed the master
================================================================

With entries 49 to 51 in place the master still settled with tau of 8 to
8.4 ns at ss_1v08_0 against 4.8 ns for the main stage (2.3% of settling
loss against 0.5%), about 2% low, while at tt_1v20_27 the two settled
alike. C1's plates on the X side reach X only through the hold switches,
and at 0.3 um / 0.6 um, mid-rail and ss_1v08_0 those plates stood 21 mV
apart from X at the read (scratch clocked deck, VLK held). The master's
outputs thus carried C1 behind a slow series resistance. Neither the sense
string (its rppd units replaced by plain resistors) nor the bottom plates
(within 0.04% of the tap step at the read) explained it, and a 3 um / 6 um
reference gate in the master's units raised its output common mode at the
read by 90 mV, so it was not kept.

The hold switches are now 1 um / 2 um. The master's tau at ss_1v08_0 fell
to 5.5 ns at the reads (stage_gain). In the clocked deck with VLK held the
first reading then moved to -3 mV, but that came from the error that X
held (46 mV with VLK held off its balance) through the slow reset of X,
and it goes with the lock's error.

53. Sampled lock: master against main stage after entries 49 to 52
==================================================================

The following table gives the master's step against the main stage's gain
at the same reads (stage_gain, schematic). The lock did not settle at any
corner, so the stage gain drifts during the staircase. The second column
is therefore the mean of the master's nine staircase reads, which the
straight-line fit also centres, and the first the mean of the last six
master steps over stage_gain / 8. Where the post script stopped because
the master's step did not settle, the figures were taken from the same
records.

.. list-table::
   :header-rows: 1

   * - Corner
     - Last six reads
     - Staircase reads
     - Main stage's +/-30 mV chord over its fitted gain
     - Before entries 49 to 52 (last six reads)
   * - tt_1v20_27
     - 1.0063
     - 1.0096
     - 1.0082
     - 0.9713
   * - ss_1v08_85
     - 1.0275
     - 1.0228
     - 1.0148
     - 0.94 (entry 46)
   * - ss_1v08_0
     - 1.0266
     - 1.0115
     - 1.0095
     - 0.9022
   * - ff_1v32_0
     - 1.0053
     - 1.0076
     - 1.0072
     - 0.97 (entry 46)

The fourth column is a term of the measure, not of the master. The main
stage compresses over the +/-60 mV staircase, so its fitted gain lies
about 1 to 2.5% below its small-signal gain, while the master's step of
31.25 mV sits near the middle of that range. Against the main stage's
chord over the same swing the master is within 0.2% at tt_1v20_27, ss_1v08_0 and ff_1v32_0 and 0.8% high at ss_1v08_85, where the 0.3 um / 0.6 um hold switches had left it within 0.2%.
The compression was not fixed, because it comes from the choice of the
lock's step and not from the master.

The lock itself did not settle within the record at any corner
(lock_settle 950 and 1050 ns at ff_1v32_0 and tt_1v20_27, and the post script stopped at the slow corners). At ss_1v08_0 it
fell to a stage gain of 6.40 after the large steps and was still climbing
by about 1% a conversion at the last reads, so the small steps leave the
stage gain far from its target after a large overshoot.

The circuit of entries 49 to 53 is the commit "Gain lock: 1 um / 2 um hold
switches, so C1 reaches X as the master settles" in the project's history.
The converter still carries the continuous lock.

54. Sampled lock: reset and target switches at mid-rail, ss_1v08_0
===================================================================

With the sampled lock of entries 49 to 53 at ss_1v08_0 the master's step
was read at 0.66 to 0.78 of its target while X, the node pair that holds
the step minus the target, stood 8 to 15 mV positive, so the lock moved
VLK the wrong way (lock_run, then a scratch copy of it). X was reset to
VCM through transmission gates, and at 1.08 V and 0 C both devices of a
gate at 0.6 V barely conduct: X kept 15 mV after the reset. The hold had
also grown to 19 ns of the 25 ns of CLKF, which left 6 ns for the reset,
and C2's far plates came back to VCM 15 mV short through their 0.3 um /
0.6 um gates, so the target was read 6% small.

X is now reset to tap 24 through 6 um PMOS switches, C2's gates are 1 um
/ 2 um, and the hold comes from four shorter RC delays (about 10 ns at
tt_1v20_27, 14 ns at ss_1v08_0). In the lock_cell bench (the lock alone,
with a stand-in master) X then follows the master's step minus the target
at every corner, within 0.3 mV of its ideal value.

55. Sampled lock: the reading disturbed inside the hold
=======================================================

Once X held the right value, the comparator still turned at +1.2% of gain
at tt_1v20_27 in the amplifier (lock_run) against 0% against the
stand-in master (lock_cell), and between +1 and +2% at ss_1v08_0 against
the stand-in. Four causes were found, each with its fix:

.. list-table::
   :header-rows: 1

   * - Cause
     - Fix
   * - C2's target was selected by PH2 or HOLD; in the lock_cell bench,
       whose PH2 then fell before HOLD rose, C2 glitched towards VCM as X
       was held, 40 mV on X
     - a latch set by PH2 and cleared in the reset
   * - the master's outputs were shorted early in the hold, before the
       comparator fired, and the short kicked C1's plates and X
     - the short starts after the comparator's clock
   * - C1's plates on the X side were clamped to tap 24 while X held; the
       master's output common mode falls by about 90 mV during its step,
       so the clamp pulled both plates, and X drifted by 2.7 mV during the
       hold at ff_1v32_0 (lock_cell with the common-mode fall)
     - the plates are shorted to each other instead, which leaves their
       common mode alone; X then held within 0.03 mV at every corner
   * - Z took its reference while the preamplifier still recovered from
       the kick of C2's return, 40 to 60 mV of Z offset at ss_1v08_0
     - X's reset switches widened to 6 um, and Z's reset runs on to the
       bottom plates' opening (PH1 falling); returning C2 to VCM 1.5 ns
       into the reset instead of at its start was tried and left more
       offset at ss_1v08_0, so C2 returns as the reset starts

After these fixes the small step turns over at +0.5% of the stand-in
master's nominal step at tt_1v20_27, ss_1v08_85 and ff_1v32_0 and between
+0.5 and +1.0% at ss_1v08_0 (lock_cell on the lock's branch, commit
"lock_cell post prints where the small step turns over"). The stand-in
settles with tau of 4 ns, so its step at the read is 0.37% below nominal,
and the comparator turns within -0.07 to +0.13% of the master's actual
step, and +0.13 to +0.63% at ss_1v08_0.

56. Sampled lock: the large step stops short and is slow
========================================================

The large step comes from a gated transconductor on the preamplifier's
first stage with a current mirror into VLK. In the lock_cell bench it moves
VLK by -17 mV a window at zero error, so it crosses zero at +3.0 to +4.5%
of gain at the four corners, where the stand-in master leaves VLK near
0.9 V. In the amplifier, with VLK between 0.4 and 0.8 V, it stalls at
0.975 of the target at tt_1v20_27 (lock_run). With a 17 uA tail and a
window to the end of the hold, the first large step at ss_1v08_85 was
-171 mV, and the output common mode fell to 0.30 V at VLK 0.26 V before
the common-mode loop caught up. With 8.5 uA and a window that ends at the
comparator's clock it no longer overshoots, but after the six large steps
the master stood at 0.962 of its target at ss_1v08_0 and 0.923 at
ss_1v08_85. VLK ends near 0.39 V at ss_1v08_0, 0.57 V at tt_1v20_27 and
0.79 V at ff_1v32_0, and is still falling through 0.32 V at ss_1v08_85,
against a start at VCM.

The small steps then carry the lock (lock_run, commit "Gain lock benches:
the lock against a stand-in master", release at 0 ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Master's step over target after the six large steps
     - First read at or above 1.00
     - Master's step from 1000 to 1400 ns
   * - tt_1v20_27
     - 0.980
     - 950 ns
     - 0.996 to 1.009
   * - ss_1v08_0
     - 0.962
     - 850 ns
     - 0.999 to 1.010
   * - ss_1v08_85
     - 0.923
     - not within 1400 ns
     - 0.959 to 0.989, rising
   * - ff_1v32_0
     - 1.003
     - 750 ns
     - 0.999 to 1.015

Each small step is one packet of 3.5 to 5 mV up and 6.7 to 15.5 mV down
on VLK, 0.3 to 0.6% of gain, and the output common-mode loop delays the
master's answer by two to three conversions, so the loop swings by about
+/-0.6% about a mean within +0.5%.

Both faults of the large step come from its output stage. At zero error
the mirror's diode node and VLK differ by 0.1 to 0.3 V, so the mirror
device and the output device of the 0.5 um pair carry currents about 18%
apart, 0.75 uA at VLK 0.9 V, and the output node, tied to the diode node
between windows, shares its charge with VLK as the window opens, about
8 mV at VLK 0.9 V (lock_cell, tt_1v20_27, the mirror's nodes saved in a
copy of the deck). At ss_1v08_85 the settled VLK of about 0.3 V lies below
the pair's common source (near 0.37 V), so the output device leaves
saturation just where the lock must pull VLK down, and the steps shrink.
Shorter transmission gates at the output (0.13 um) moved the zero
crossing from +4.0 to +3.5% at tt_1v20_27, and dropping the tie to the
diode node moved it to +4.3% (same deck). Neither fault was fixed, so the
converter keeps the continuous lock.

57. Sampled lock: noise of one reading against the small step
=============================================================

A .noise analysis of the master at its locked operating point (lock_noise
on the lock's branch, four corners) gives 3.9 to 4.8 mV rms for one
reading after correlated double sampling, 1.6 to 1.9% of the 250 mV
target: 1.95 to 2.62 mV of the master's own noise and 2.46 to 3.40 mV of
its top plates' kT/C (80 to 92 fF a side) times its gain. A bang-bang
loop with a packet of 0.1% of gain and that noise jitters the gain by
0.31 to 0.35% rms from conversion to conversion (200,000 conversions,
fixed seed), against 0.1%. A packet of about 0.01% of gain, or a linear
step of about 1/150, would meet it, and the packet of entry 56 is three
to six times larger than 0.1%.

58. Sampled lock: VLK moved above the large step's pair
=======================================================

The lock PMOS's degeneration in ra_bias was halved (38 um of rppd
against 76 um), so the lock works at a higher VLK, 0.48 V at ss_1v08_0,
0.43 V at ss_1v08_85, 0.66 V at tt_1v20_27 and 0.85 V at ff_1v32_0,
above the large step's common source. The integrator went from 0.5 pF to
1 pF to keep the small step's share of gain, and the large step's tail
from 8.5 to 17 uA (lock_run on the lock's branch, commit "Gain lock: lock
PMOS degeneration halved and a 1 pF integrator", release at 0 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Master's step over target after the six large steps
     - Master's step from 1000 to 1400 ns
   * - tt_1v20_27
     - 0.989
     - 0.9998 to 1.0025
   * - ss_1v08_0
     - 1.037
     - 0.9972 to 1.0132
   * - ss_1v08_85
     - 0.971
     - 0.9969 to 1.0042
   * - ff_1v32_0
     - 0.998
     - 0.9946 to 1.0077

A 12.75 uA tail took the overshoot at ss_1v08_0 only to 1.024, left
ss_1v08_85 at 0.951 after the large steps and 1.00 only at 1350 ns, so the
17 uA tail was kept. The stage_gain bench on the same commit gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - stage_gain
     - lock_error (%)
     - lock_settle (ns)
   * - tt_1v20_27
     - 7.926
     - 0.066
     - 1100
   * - ss_1v08_0
     - 8.114
     - 2.95
     - no value
   * - ss_1v08_85
     - 7.907
     - 0.294
     - 1000
   * - ff_1v32_0
     - 7.923
     - -0.183
     - 1100

At ss_1v08_0 the large steps overshoot to 1.052 while the output common
mode sinks to about 0.35 V, because the common-mode loop lags the pair
current by several conversions and the master reads low until it
catches up. The small steps then take the master down by about 0.4% a
conversion, and it still stood at 1.010 at the last read, so the post
script found no settled value for lock_settle and lock_error came to
2.95% over the staircase. lock_settle misses at every corner. The
converter keeps the continuous lock.

59. Sampled lock: large steps inside the common-mode loop's start
=================================================================

At ss_1v08_0 the amplifier's outputs stay at the supply until about
350 ns after the release, fall to 0.78 V at 400 ns and undershoot to
0.35 V at 650 ns before the common-mode loop brings them back to 0.61 V
at 800 ns (lock_run on the lock's branch, commit "Gain lock: drop the
unused LATE2 delay", release at 0 ns). The six large steps fall inside
that swing. They took VLK from 0.607 V to 0.449 V while the master's step
read 0.81 to 0.98 of its target with the outputs 0.59 to 0.35 V low, so
the step read 1.037 once the common mode had recovered. The small steps
then moved it by 0.4 to 0.6% a conversion and brought it to 1.000 at
1200 ns.

The lock cannot settle within 700 ns at this corner while the common
mode itself needs 800 ns, so the lock rows stay open there. Either the
common-mode loop must settle before the large steps begin, or the large
steps must wait for a common-mode window and run on after it, which a
fixed wake count cannot give without moving DV.
60. Converter records taken while the sampled lock settled
==========================================================

With the sampled lock in the converter (the lock's branch), the sine gave
42.44 dB at tt_1v20_27 and 26.85 dB at ss_1v08_0, and the ramp 10.96 LSB
at ss_1v08_0 (the first sign-off run on the lock's converter). The decks held
PD low from the start and recorded from the fifth conversion, long before
DV, so the record began while VLK still moved from wherever the operating
point had left it. The code errors lay in the first 8 samples at
tt_1v20_27 and in the first 47 at ss_1v08_0, and the rest of each record
was within a code of the fit. Both decks now start in power-down, release
at 60 ns as after a transmit event, and record from the 21st conversion.
Their scripts refuse a record in which any code is not flagged valid by DV.

61. Chain decks stopped at the gain lock's reset
================================================

The wake deck stopped with 'timestep too small' and no node named at
320.6 ns at tt_1v20_27 and at 1015.8 ns at ff_1v32_0, and the ramp at
2461.3 ns and 720.6 ns at tt_1v20_27. Each stop lies 6 to 11 ns after a
CLK rise, where LATE rises, HOLD falls and the reset switches of X, C2
and Z close. A rerun of the wake deck at tt_1v20_27 with 1 TOhm from
every node to ground (the option rshunt) ran through that edge, and a
16 fF top plate loses about 3e-6 of its charge in a conversion through
it. With the option the wake deck met wake_up and wake_flagged at
tt_1v20_27 and ff_1v32_0 (868 ns, no flagged code). The option is set for
every bench on the lock's branch, and in the ramp deck of the model
bench.

62. Sampled lock in the converter: codes flagged valid while the gain overshot
==============================================================================

With the sampled lock in the converter (the lock's branch, first sign-off
run there), the wake deck flagged codes valid that lay 2 to 3 LSB above
the input's code 252. After each release the codes climbed through 246
and 254 to 255, the top of the range, for four or five conversions around
the rise of DV, and settled at 253 only after it. The large steps had set
a stage gain about 20% high while the output common mode was still low
(failure note 59). wake_ns was 1018 ns with 6 flagged codes at ss_1v08_0
and 922 ns with 3 at ss_1v08_85, where the continuous lock meets both
rows. The wake count cannot move DV later within the 1000 ns of wake_up,
so the converter keeps the continuous lock until the lock settles before
DV.

63. Sampled coarse comparator, first cut
========================================

A first cut of the coarse comparators of finding 13 of the design review
was built on a branch kept in the project's history (commit "Coarse
comparator: strips behind the sampling switches"). Each comparator takes
INP, INN and its two taps through transmission gates onto hold
capacitors that open with the top plates, with a level shift that pulls
the held gates down about 0.3 V as it fires and 4 um by 0.6 um inputs.
The bottom-plate switches of the DAC were made eight times wider. At
ss_1v08_0 the tracking bench gave 0.319 mV rms of tracking error against
0.3 (0.576 mV at three times the width), and the coarse timing bench
gave a skew of +9 ps for the centre comparator but +467 ps for comparator
0, against 200 ps, with PH1 falling 441 to 480 ps after the decisions.
The sine gave 41.34 dB at tt_1v20_27 and 27.59 dB at ss_1v08_0. Those
runs carried the sampled lock and the sine deck that recorded before DV
(note 60), which alone gave 42.44 and 26.85 dB, so the cut's own effect
on the sine is not known. The first sine at ss_1v08_0 stopped at its
operating point until the input strips were moved behind the switches,
which also took away the lag that had matched comparator 0 to the DAC.
The cut is not in the converter; its benches and rows stay on its
branch.

64. Fine decisions after the end of the residue phase
=====================================================

A fine timing bench puts comparators 1, 8, 16 and 31 on their own ladder
taps behind the amplifier's 8.9 kOhm and 0.65 pF and times every decision
made at least 2 mV from the comparator's threshold. At ss_1v08_0 the
latest came 4.78 ns after the CLK rise, while PH2 fell at 1.86 ns and
PH1E rose at 2.27 ns, because the flash slows four times from tt_1v20_27
and the gate chains that timed both only 1.27 times. On a branch kept in
the project's history (commit "Phase generator: margins of PH2 and PH1E
behind the fine decision"), PH2 and PH1E follow a copy of the fine
comparator, fired with the flash on 20 mV from a divider, through six and
eight delay stages. Its margins are 1.52 and 1.78 ns at tt_1v20_27, 1.71
and 2.09 ns at ss_1v08_85, 1.36 and 1.68 ns at ss_1v08_0 and 1.09 and
1.28 ns at ff_1v32_0 (fine_timing).

Its first version let tracking wait for the copy, so with CLK high at the
operating point the top plates floated and the sine deck lost its
operating point at ss_1v08_0. An RC timeout of about 10 ns after CK now
raises the same signal. The bench's own operating point failed with every
stepping method at ss_1v08_0, so it starts from zero (uic). In the
converter's other benches the cut still failed: stage_gain stopped with
'timestep too small' on VREFP at 35 ns at ff_1v32_0, the wake deck at
1.3 ns at tt_1v20_27, and the wake deck's operating point failed at
ss_1v08_0. With 1 TOhm from every node to ground (failure note 61) those
three ran: wake met its rows at tt_1v20_27, ss_1v08_85 and ss_1v08_0
(868 ns, no flagged code), stage_gain counted within one at the four
corners and standby drew 1516 nA. But the sine at tt_1v20_27 fell to
45.78 dB from 46.88 dB and 0.772 mW, and the cause was not isolated. The
converter therefore keeps the gate-chain timing, and the rows
fine_ph2_margin and fine_ph1e_margin print its misses.

65. Fine offset measured on the centre comparator
=================================================

fine_offset took the centre comparator, where each input device counts
once, and stopped at sample 14 of 40 with 'timestep too small' in its
clock buffer (entry 24). The bench now places comparators 1, 8 and 16 on
the real ladder behind the amplifier's output resistance, with a
kit buffer and 20 fF on the clock, and the row takes comparator 1. All 40
samples at tt_1v20_27 ran, and the sigma is 10.26 mV at comparator 1,
5.89 mV at comparator 8 and 5.64 mV at comparator 16, against 6 mV. At
the outer taps the reference gates sit far from the input common mode, so
one device of each side decides and its mismatch counts twice, and the
kick through 8.9 kOhm adds to it. About 3.4 times the input area would
meet the limit, which changes the load on the amplifier and the kickback
sizing, so it is not done yet.

66. Stage gain above its window once the gain lock settles
==========================================================

stage_gain read its nine levels in the first 460 ns after the operating
point, while VLK was still moving at ss_1v08_85, and fitted one straight
line over +/-60 mV, whose compressed ends lower the slope. Read on the
fifth staircase, after 1.8 us of conversions, and over the residue's
normal range of +/-31.25 mV, the stage gain was 8.366 at ss_1v08_85 and
8.270 at ss_1v08_0 against 7.76 to 8.24 (8.094 at tt_1v20_27, 7.936 at
ff_1v32_0). The top plates tracked VCMIT within 1 mV but sat 6.6 to
8.3 mV above it once the top-plate switches opened, from the PMOS
devices' charge and gate overlap. The master takes its input common mode
from VCMI through its own strings, so it ran that far below the pair it
stands for, and at ss_1v08_85 the pair's gain rises about 0.9% per mV of
input common mode.

ra_bias now takes a core current (an NMOS of 1.2 um on VBN) from the tap
one unit above VCMI in the VCMIT divider, which lowers the top plates'
reset level by about 7 mV, and a PMOS on VPC returns the same current to
VCMI, so the lock's operating point does not move. The top plates now
amplify within 1.1 mV of the master's input common mode at the four
corners, and the stage gain is 7.971, 8.004, 8.174 and 7.791 at
tt_1v20_27, ss_1v08_85, ss_1v08_0 and ff_1v32_0 (stage_gain, schematic).
The amplifier benches that hold the inputs at a DC level (ra_gain,
ra_hd3, gain_lock, cm_loop and bias_start) now hold them at the master's
input common mode, where the top plates amplify, instead of at VCMIT.

A cut without the PMOS, which lets the lock supply the sink's current
through VLK, moved the lock's static error and left the stage gain at
7.759 at ff_1v32_0 (stage_gain), so the PMOS stays.

With the fix the sine gave 46.03 dB at tt_1v20_27 (46.88 before), 37.39
at ss_1v08_0 (36.76) and 43.54 at ff_1v32_0 (44.70). At tt_1v20_27 the
64 codes lie within 0.9 LSB of a fitted sine, 0.403 LSB rms. The ramp's
transfer error rose at tt_1v20_27 from 0 to 1.088 LSB, with the points at
codes 54, 70 and 86 one code low, where the residue lies beyond the normal
range and the outer fine comparators decide against their nominal
thresholds, and at ss_1v08_0 from 1.104 to 1.235 LSB. The model's SNDR
rose at three corners (39.31, 41.77 and 46.11 dB at ss_1v08_0,
ss_1v08_85 and tt_1v20_27) and fell at ff_1v32_0 from 41.04 to 40.37 dB,
and lock_start fell from 1179.5 to 1066.5 ns at ss_1v08_85 (one
`signoff run`, schematic).

At ss_1v08_85 the sine deck now stops with 'timestep too small' at
0.32 ns, before the release, after the operating point needed source
stepping. Nothing moves in the circuit there, and a run of the same deck
with 1 ps steps passed that instant. Halving reltol, or setting the node
shunts, on a rerun from the control block did not help, as the second
run stopped at the same instant. With 1 TOhm from every node to
ground in the deck (failure note 61) the sine ran and gave 47.49 dB at
ss_1v08_85, but 45.85 dB at tt_1v20_27, below the 46 dB of convert_typ,
so the deck does not carry the shunts and the row convert has no figure
at ss_1v08_85.

67. Wake on a staircase slowed by the lower top-plate reset level
=================================================================

The wake bench converts one level near the top of the range and compares
each code with the code that the input calls for. A staircase of four
levels whose residues lie near the ends of the fine range, released after
a supply ramp and compared with each level's settled code (wake_steps),
gave 1034.9 ns at ss_1v08_0 with one code flagged valid on the circuit of
failure note 66: the -0.460 V level read 10 at 1095 ns with DV high, then
9, and 8, its settled code, from 1.3 us. With the ra_bias of before that
note the same deck gave 834.9 ns, the time to DV, and no code flagged.

After the release the gain lock winds up (failure notes 32 and 40): VCMI
rises to 0.60 V against 0.514 V settled, and the lock and the output
common-mode loop recover over the next microsecond. The outer fine
comparators' thresholds follow the output common mode at the decision
instant (fine_scale in signoff/pending). At the -0.460 V level's
decisions that common mode stood -3.4 mV from the fine ladder's centre
tap at 1.0 us, -22.0 mV at 1.2 us and -30 mV from 1.4 us on, against
-16.7, -19.9 and -28.0 mV with the ra_bias of before note 66 (a run of
the deck with more vectors saved, ss_1v08_0). With the top plates reset
lower the common-mode loop also settles at a trim gate 9 mV higher
(0.574 against 0.564 V), which the wind-up had pulled down to 0.46 V.

The core current that lowers the reset level is now about half as large.
The first such cut halved the devices' widths (NMOS 0.6 um, PMOS 1.8 um,
1 um long), and VCMIT sat 3.4 to 4.5 mV below the master's input common
mode (operating point, four corners). In the CI run of that cut the
operating point of the sine deck failed at ss_1v08_0 ('Transient op
failed, timestep too small', after gmin and source stepping), and the
model's sampling deck printed ktc_uv of NaN there, so convert,
transfer_error, sndr_model and model_agreement had no figure at that
corner. The devices now keep the widths of failure note 66 at three
times its length (1.2 um and 3.6 um by 3 um), and VCMIT sits 3.0 to
5.0 mV below the master's input common mode; the sine, ramp, sampling
and wake decks then reach an operating point at the four corners, some
through ngspice's transient operating point (runs of the chain decks
stopped after 2 ns, and the whole sampling deck). The runs of the cuts at
ss_1v08_0 (schematic):

.. list-table:: Reset-level current at ss_1v08_0
   :header-rows: 1

   * - NMOS sink / PMOS return
     - stage_gain
     - top_cm_mv
     - wake_steps wake_ns
     - flagged codes
   * - none (before failure note 66)
     - 8.270
     - 6.6 to 8.3 over the four corners
     - 834.9
     - 0
   * - 1.2 um / 3.6 um (failure note 66)
     - 8.174
     - 1.07
     - 1034.9
     - 1
   * - 0.6 um / 1.8 um, 1 um long
     - 8.236
     - 4.12
     - 834.9
     - 0
   * - 1.2 um / 3.6 um, 3 um long (now)
     - 8.222
     - 3.63
     - 834.9
     - 0

The deck first carried no capacitance on the reference pins and stopped
with 'timestep too small' at 600.7 ns at ff_1v32_0, 0.7 ns after a CLK
rise, as stage_gain once did (failure note 34). With 2 pF on each pin it
runs there, and the cut of note 66 gives the same 1034.9 ns and flagged
code at ss_1v08_0. The figures of the 0.6 um cut at ss_1v08_0 above come
from the deck before the pin capacitors.

With the 0.6 um cut the -0.460 V level read 9 at its decision at 1.0 us,
where the output common mode stood at -11.0 mV; the step to 10 lay
between that and -3.4 mV. Both rows hold at ss_1v08_0 by thin margins,
about 0.02 of stage gain and a few mV of output common mode at one
decision, and a larger or smaller current trades one for the other.

In the CI run of the present cut the model's sampling deck at ss_1v08_0
settled on a wrong operating point, and the model's SNDR there fell to
14.09 dB; failure note 69 gives the cause, which was in the deck.

The lock after a release takes longer at ss_1v08_0 with this cut:
lock_start (bias_start) gave 734.5 ns there against 635.5 with the cut of
note 66 and 700 allowed, while the row's worst corner, ss_1v08_85, went
from 1066.5 to 1044.5 ns (CI runs). After the supply ramp the master's
output overshoots its final value by 25 to 27% and then undershoots by
about half a percent, at the edge of the 0.5% band, so the figure moves
by one swing of the lock, about 100 ns, when the undershoot crosses it.
A survey of cuts at ss_1v08_0 (schematic, signoff sim of bias_start and
of a copy that writes the master's output; VLK and VCMI from an
operating point with the amplifier's load):

.. list-table:: Lock after a supply ramp at ss_1v08_0, by reset-level cut
   :header-rows: 1

   * - NMOS sink / PMOS return, W by L in um
     - lock_ns
     - undershoot
     - VLK at ss_1v08_0 / ff_1v32_0 (V)
   * - none
     - 715.5
     - not read
     - 0.444 / 0.980
   * - 1.2 by 1 / 3.6 by 1 (note 66)
     - 635.5
     - -0.486%
     - 0.455 / 0.998
   * - 1.2 by 3 / 3.6 by 3 (now)
     - 734.5
     - -0.577%
     - 0.426 / 0.958
   * - 1.2 by 2.5, 2 and 1.5 / 3.6 by the same
     - 730.5, 726.5, 721.5
     - not read
     - not read
   * - 1.2 by 3 / 4.8, 6.0 and 7.2 by 3
     - 740.5, 743.5, 674.5
     - -0.547, -0.515, -0.481%
     - 0.441, 0.456, 0.472 / 0.993, 1.050, 1.170
   * - 1.2 by 3 / 1.8, 2.0 and 2.1 by 1
     - 715.5, 713.5, 711.5
     - not read
     - 0.447, 0.454, 0.458 / 1.020, 1.055, 1.087
   * - 1.2 by 3 / 2.4 and 3.0 by 1
     - 637.5, 645.5
     - not read
     - 0.469, 0.491 / 1.170, 1.216

The undershoot shrinks as the PMOS returns more than the NMOS takes,
but the cuts that bring lock_ns under 700 ns this way leave VLK at
1.17 V or more at ff_1v32_0, where the lock runs out of range: VCMI
there stands at 0.4181 to 0.4244 V, against 0.4143 to 0.4153 V on the
other cuts. Of the cuts run, only that of note 66 keeps the lock in
range at ff_1v32_0 and under 700 ns at ss_1v08_0, and its larger sink
fails the wake. The present cut stays, and lock_start at ss_1v08_0 joins
ss_1v08_85 on the pending list. The wake was not run on the other cuts.

68. Stage gain deck stopped at typical on half-way fine latches
===============================================================

In the CI run of the cut of failure note 67 the stage_gain deck stopped
at tt_1v20_27 with 'timestep too small' at 8.99 ns, on node VREFP, so
stage_gain and flash_count had no figure there. The deck starts with CLK
high, where the fine comparators decide, and its DC solution (source
stepping, after gmin stepping failed) left all 31 of them half-way: both
latch nodes of every comparator at 0.50 to 0.54 V, and the set-reset
outputs of 29 of them at 0.55 to 0.58 V. From 7.8 ns they regenerated together at the deck's 250 ps steps
and the run stopped. The same deck cut to 12 ns ran through, so the
stop hangs on the steps taken, not on the circuit. A .nodeset on the latch nodes did not hold: the operating point
went back to the half-way solution. The deck now holds each comparator's
XH node and output low for the operating point only (.ic without uic).
Then, with the cells of the present circuit (signoff sim of stage_gain,
schematic): stage_gain 8.045 and flash_count_error 1 at tt_1v20_27, and
8.222, 8.160 and 7.874 at ss_1v08_0, ss_1v08_85 and ff_1v32_0, the
figures of the CI run before the change.

69. Sampling deck with the fine flash's clock left floating
===========================================================

The model's sampling deck holds the sampler, amplifier, bias, fine
ladder and fine flash in one phase with DC sources, but left CLKF, the
fine flash's clock, undriven. In the CI run of the cut of failure note 67
its noise analyses at ss_1v08_0 failed gmin and source stepping, took
ngspice's transient operating point, and printed kT/C of 27528 uV rms and
amplifier noise of 1.4e8 uV rms, so the model's SNDR there fell to
14.09 dB. The deck now holds CLKF low, the fine flash in reset, as it is
while the amplifier settles. The same deck of that run with this one
line added reaches its operating point by dynamic gmin stepping in every
analysis and gives 175.9 uV of kT/C and 725.5 uV of amplifier noise, with
the tracking figures unchanged to 0.03 ps. On the model bench (signoff
sim, schematic) sndr_model is 39.06 dB at ss_1v08_0 (39.31 on the cut of
note 66) and 46.34 dB at tt_1v20_27, as before; the amplifier noise at
tt_1v20_27 rose from 605.4 to 721.6 uV with the comparators' reset load.
The CI run of 57fb074 gave the same two figures, and 41.25 and 40.76 dB
at ss_1v08_85 and ff_1v32_0.
