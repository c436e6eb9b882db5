fine comparator thresholds against the input common mode
* ============================================================================
* fine_cm.sp           fine thresholds against the output common mode
* ============================================================================
* Comparators 1, 8 and 16 sit on their own taps of the real fine ladder,
* each with its own pair of amplifier outputs, so the three ramps run at
* once. Every ramp crosses its comparator's threshold once for each common
* mode in turn: the ladder's centre, cm_low, and the centre -/+ cm_3sigma.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* 0.5 mV of differential input per cycle, and a window of half width
* width_k about each expected threshold
.param period    = 50n
.param increment = 0.5m
.param settle    = 2
.param first     = 4
.param cm_low    = -48m
.param cm_3sigma = 11.55m
.param width0    = 12m
.param width1    = 40m
.param width2    = 16m
.param width3    = 16m

.param centre    = {(vrefp + vrefn) / 2}
.param lsb       = {(vrefp - vrefn) / 32}
.param ramp0     = {2 * width0 / increment * period}
.param ramp1     = {2 * width1 / increment * period}
.param ramp2     = {2 * width2 / increment * period}
.param ramp3     = {2 * width3 / increment * period}
.param start0    = {first * period}
.param start1    = {start0 + ramp0 + settle * period}
.param start2    = {start1 + ramp1 + settle * period}
.param start3    = {start2 + ramp2 + settle * period}
.csparam tstop   = {start3 + ramp3 + period}

* The windows follow the threshold shifts measured at the four corners
* (fine_cm), 1.5 to 2.0 mV per mV of common mode at comparator 1 and 0.7 to
* 1.8 at comparator 8, so the -48 mV window is the widest.
.param th1     = {-30 * lsb}
.param th8     = {-16 * lsb}
.param th16    = 0
.param slope1  = 2
.param slope8  = 1.15
.param slope16 = 0

* half the differential input at either end of a window
.func low(th, slope, cm, width)  {(th - slope * cm - width) / 2}
.func high(th, slope, cm, width) {(th - slope * cm + width) / 2}

* ----------------------------------------------------------------------------
* Supplies, references and clock
* ----------------------------------------------------------------------------
vdda     VDDA    0   {vdd}
vrefp    VREFP   0   {vrefp}
vrefn    VREFN   0   {vrefn}
vpd      PD      0   0

vclk     CLKS    0   pulse(0 {vdd} 10n 100p 100p 24.9n {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VDDA 0 sg13g2_buf_4

xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder

* ----------------------------------------------------------------------------
* Amplifier outputs
* ----------------------------------------------------------------------------
* common mode, stepped while the ramps are at their low ends
.param move1 = {start0 + ramp0 + 5n}
.param move2 = {start1 + ramp1 + 5n}
.param move3 = {start2 + ramp2 + 5n}
vcm CMS 0 pwl(0 {centre}
+ {move1} {centre}                {move1 + 1n} {centre + cm_low}
+ {move2} {centre + cm_low}       {move2 + 1n} {centre - cm_3sigma}
+ {move3} {centre - cm_3sigma}    {move3 + 1n} {centre + cm_3sigma})

* differential ramps, half on each side of the common mode
vrp1 SRCP1 CMS pwl(0 {low(th1, slope1, 0, width0)}
+ {start0} {low(th1, slope1, 0, width0)} {start0 + ramp0} {high(th1, slope1, 0, width0)}
+ {start0 + ramp0 + 2n} {low(th1, slope1, cm_low, width1)}
+ {start1} {low(th1, slope1, cm_low, width1)} {start1 + ramp1} {high(th1, slope1, cm_low, width1)}
+ {start1 + ramp1 + 2n} {low(th1, slope1, -cm_3sigma, width2)}
+ {start2} {low(th1, slope1, -cm_3sigma, width2)} {start2 + ramp2} {high(th1, slope1, -cm_3sigma, width2)}
+ {start2 + ramp2 + 2n} {low(th1, slope1, cm_3sigma, width3)}
+ {start3} {low(th1, slope1, cm_3sigma, width3)} {start3 + ramp3} {high(th1, slope1, cm_3sigma, width3)})
vrn1 CMS SRCN1 pwl(0 {low(th1, slope1, 0, width0)}
+ {start0} {low(th1, slope1, 0, width0)} {start0 + ramp0} {high(th1, slope1, 0, width0)}
+ {start0 + ramp0 + 2n} {low(th1, slope1, cm_low, width1)}
+ {start1} {low(th1, slope1, cm_low, width1)} {start1 + ramp1} {high(th1, slope1, cm_low, width1)}
+ {start1 + ramp1 + 2n} {low(th1, slope1, -cm_3sigma, width2)}
+ {start2} {low(th1, slope1, -cm_3sigma, width2)} {start2 + ramp2} {high(th1, slope1, -cm_3sigma, width2)}
+ {start2 + ramp2 + 2n} {low(th1, slope1, cm_3sigma, width3)}
+ {start3} {low(th1, slope1, cm_3sigma, width3)} {start3 + ramp3} {high(th1, slope1, cm_3sigma, width3)})

vrp8 SRCP8 CMS pwl(0 {low(th8, slope8, 0, width0)}
+ {start0} {low(th8, slope8, 0, width0)} {start0 + ramp0} {high(th8, slope8, 0, width0)}
+ {start0 + ramp0 + 2n} {low(th8, slope8, cm_low, width1)}
+ {start1} {low(th8, slope8, cm_low, width1)} {start1 + ramp1} {high(th8, slope8, cm_low, width1)}
+ {start1 + ramp1 + 2n} {low(th8, slope8, -cm_3sigma, width2)}
+ {start2} {low(th8, slope8, -cm_3sigma, width2)} {start2 + ramp2} {high(th8, slope8, -cm_3sigma, width2)}
+ {start2 + ramp2 + 2n} {low(th8, slope8, cm_3sigma, width3)}
+ {start3} {low(th8, slope8, cm_3sigma, width3)} {start3 + ramp3} {high(th8, slope8, cm_3sigma, width3)})
vrn8 CMS SRCN8 pwl(0 {low(th8, slope8, 0, width0)}
+ {start0} {low(th8, slope8, 0, width0)} {start0 + ramp0} {high(th8, slope8, 0, width0)}
+ {start0 + ramp0 + 2n} {low(th8, slope8, cm_low, width1)}
+ {start1} {low(th8, slope8, cm_low, width1)} {start1 + ramp1} {high(th8, slope8, cm_low, width1)}
+ {start1 + ramp1 + 2n} {low(th8, slope8, -cm_3sigma, width2)}
+ {start2} {low(th8, slope8, -cm_3sigma, width2)} {start2 + ramp2} {high(th8, slope8, -cm_3sigma, width2)}
+ {start2 + ramp2 + 2n} {low(th8, slope8, cm_3sigma, width3)}
+ {start3} {low(th8, slope8, cm_3sigma, width3)} {start3 + ramp3} {high(th8, slope8, cm_3sigma, width3)})

vrp16 SRCP16 CMS pwl(0 {low(th16, slope16, 0, width0)}
+ {start0} {low(th16, slope16, 0, width0)} {start0 + ramp0} {high(th16, slope16, 0, width0)}
+ {start0 + ramp0 + 2n} {low(th16, slope16, cm_low, width1)}
+ {start1} {low(th16, slope16, cm_low, width1)} {start1 + ramp1} {high(th16, slope16, cm_low, width1)}
+ {start1 + ramp1 + 2n} {low(th16, slope16, -cm_3sigma, width2)}
+ {start2} {low(th16, slope16, -cm_3sigma, width2)} {start2 + ramp2} {high(th16, slope16, -cm_3sigma, width2)}
+ {start2 + ramp2 + 2n} {low(th16, slope16, cm_3sigma, width3)}
+ {start3} {low(th16, slope16, cm_3sigma, width3)} {start3 + ramp3} {high(th16, slope16, cm_3sigma, width3)})
vrn16 CMS SRCN16 pwl(0 {low(th16, slope16, 0, width0)}
+ {start0} {low(th16, slope16, 0, width0)} {start0 + ramp0} {high(th16, slope16, 0, width0)}
+ {start0 + ramp0 + 2n} {low(th16, slope16, cm_low, width1)}
+ {start1} {low(th16, slope16, cm_low, width1)} {start1 + ramp1} {high(th16, slope16, cm_low, width1)}
+ {start1 + ramp1 + 2n} {low(th16, slope16, -cm_3sigma, width2)}
+ {start2} {low(th16, slope16, -cm_3sigma, width2)} {start2 + ramp2} {high(th16, slope16, -cm_3sigma, width2)}
+ {start2 + ramp2 + 2n} {low(th16, slope16, cm_3sigma, width3)}
+ {start3} {low(th16, slope16, cm_3sigma, width3)} {start3 + ramp3} {high(th16, slope16, cm_3sigma, width3)})

* The amplifier's differential load, about 8.9 kOhm a side at tt, and the
* output's 0.65 pF less this comparator's own inputs. The capacitor stands
* for the other 30 comparators' gates, so their kick is left out.
xrp1   SRCP1   OUTP1   0 rppd w=1u l=34u b=0
xrn1   SRCN1   OUTN1   0 rppd w=1u l=34u b=0
xrp8   SRCP8   OUTP8   0 rppd w=1u l=34u b=0
xrn8   SRCN8   OUTN8   0 rppd w=1u l=34u b=0
xrp16  SRCP16  OUTP16  0 rppd w=1u l=34u b=0
xrn16  SRCN16  OUTN16  0 rppd w=1u l=34u b=0
xcp1   OUTP1   0 cap_cmim w=20.5u l=20.5u
xcn1   OUTN1   0 cap_cmim w=20.5u l=20.5u
xcp8   OUTP8   0 cap_cmim w=20.5u l=20.5u
xcn8   OUTN8   0 cap_cmim w=20.5u l=20.5u
xcp16  OUTP16  0 cap_cmim w=20.5u l=20.5u
xcn16  OUTN16  0 cap_cmim w=20.5u l=20.5u

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* instance names as in the fine flash, one 5 fF logic input on each output
xfine0   OUTP1   OUTN1   FT1   FT31  CLK  DEC1   DEC1B   VDDA 0 fine_comparator
xfine7   OUTP8   OUTN8   FT8   FT24  CLK  DEC8   DEC8B   VDDA 0 fine_comparator
xfine15  OUTP16  OUTN16  FT16  FT16  CLK  DEC16  DEC16B  VDDA 0 fine_comparator
xload1   DEC1    0 cap_cmim w=1.75u l=1.75u
xload8   DEC8    0 cap_cmim w=1.75u l=1.75u
xload16  DEC16   0 cap_cmim w=1.75u l=1.75u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The project's reltol of 1e-3 moved the fine_offset trip point by 13 mV,
* so the deck tightens it. At tt_1v20_27 a 100 ps step with reltol=1e-5 put
* every threshold of a 1 mV ramp on the same step as the 500 ps step with
* 1e-4 used here, at three times the run time.
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(clk) v(srcp1) v(srcn1) v(srcp8) v(srcn8) v(srcp16) v(srcn16) v(dec1) v(dec8) v(dec16)
tran 500p $&tstop
wrdata fine_cm.dat v(clk) v(srcp1) v(srcn1) v(srcp8) v(srcn8) v(srcp16) v(srcn16) v(dec1) v(dec8) v(dec16)
.endc

.end
