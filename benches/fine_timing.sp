fine_timing: fine decisions against the end of the residue phase
* ============================================================================
* fine_timing.sp       fine decisions against PH2 and PH1E
* ============================================================================
* Fine comparators 1, 8, 16 and 31 sit on their own taps of the real fine
* ladder, each behind its own pair of amplifier outputs, and a slow ramp
* takes every one across its threshold while the phase generator drives
* the sampler and the master's units.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* The residue of each probe ramps by 1.5 mV a conversion over +/-15 mV
* about its comparator's ideal threshold, from the third CLK rise to the
* twenty-third.
.param period     = 50n
.param span       = 30m
.param ramp_start = {2 * period + 10n}
.param ramp_stop  = {22 * period + 10n}
.param centre     = {(vrefp + vrefn) / 2}
.param lsb        = {(vrefp - vrefn) / 32}

* thresholds of comparators 1, 8, 16 and 31 in differential output
.param th1  = {-30 * lsb}
.param th8  = {-16 * lsb}
.param th16 = 0
.param th31 = {30 * lsb}

* ----------------------------------------------------------------------------
* Supplies, references and clock
* ----------------------------------------------------------------------------
vdda     VDDA    0   {vdd}
vbench   VBENCH  0   {vdd}
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
vcmi     VCMIS   0   {vcm}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2
rcmi     VCMIS   VCMI    2k
crefp    VREFP   0   2p
crefn    VREFN   0   2p
ccmi     VCMI    0   2p
vpd      PD      0   0

vclk     CLKS    0   pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VBENCH 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Phases and their loads
* ----------------------------------------------------------------------------
* The sampler and the master's eight DAC units load the phases as in the
* converter, with the input at the common mode and C held at 7.
xphase CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA 0 phase_gen

vhigh CH 0 {vdd}
vlow  CL 0 0
xdac VCMI VCMI VREFP VREFN VCMI TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B
+ CL CL CL CL CL CL CL CH CH CH CH CH CH CH VDDA 0 sampler_dac
ctopp TOPP 0 60f
ctopn TOPN 0 60f

* the master's eight DAC units, as the gates of their switches
xmp1  VCMI  PH1   MB1   0    sg13_lv_nmos w=24u l=0.13u ng=8  ad=6.96p as=6.96p pd=52.6u ps=52.6u
xmp1b VCMI  PH1B  MB1   VDDA sg13_lv_pmos w=48u l=0.13u ng=16 ad=13.9p as=13.9p pd=105u ps=105u
xmp2  FT17  PH2   MB1   0    sg13_lv_nmos w=8u l=0.13u ng=8   ad=2.32p as=2.32p pd=20.6u ps=20.6u
xmp2b FT17  PH2B  MB1   VDDA sg13_lv_pmos w=8u l=0.13u ng=8   ad=2.32p as=2.32p pd=20.6u ps=20.6u
xmt1  MTP   PH1E  VCMI  0    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u
xmt2  MTN   PH1E  VCMI  0    sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u
xcb1  MB1   0 cap_cmim w=12.8u l=12.8u
cmtp  MTP   0 1f
cmtn  MTN   0 1f

* gain lock's gates and delay strip on CLKF
xlkd  CLKF  LKM  0 rppd w=0.5u l=50u b=0
xlkc  LKM   0    cap_cmim w=8u l=8u
xlk1  LK1   CLKF VDDA VDDA 0 sg13g2_and2_1
xlk2  LK2   CLKF VDDA VDDA 0 sg13g2_and2_1
xlk3  LK3   CLKF VDDA VDDA 0 sg13g2_and2_1
xlk4  LK4   CLKF VDDA 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Fine ladder and flash
* ----------------------------------------------------------------------------
xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder

* one half of the differential ramp, common to the four probes
vstair STAIR 0 pwl(0 {-span / 4} {ramp_start} {-span / 4} {ramp_stop} {span / 4})
vcm    CMS   0 {centre}
vtp1   TP1   CMS {th1 / 2}
vtn1   CMS   TN1 {th1 / 2}
vtp8   TP8   CMS {th8 / 2}
vtn8   CMS   TN8 {th8 / 2}
vtp16  TP16  CMS {th16 / 2}
vtn16  CMS   TN16 {th16 / 2}
vtp31  TP31  CMS {th31 / 2}
vtn31  CMS   TN31 {th31 / 2}
esp1   SRCP1  TP1  STAIR 0 1
esn1   SRCN1  TN1  STAIR 0 -1
esp8   SRCP8  TP8  STAIR 0 1
esn8   SRCN8  TN8  STAIR 0 -1
esp16  SRCP16 TP16 STAIR 0 1
esn16  SRCN16 TN16 STAIR 0 -1
esp31  SRCP31 TP31 STAIR 0 1
esn31  SRCN31 TN31 STAIR 0 -1

* The amplifier's output resistance, about 8.9 kOhm a side at tt, and the
* output's 0.65 pF less the probe's own inputs. The capacitor stands for
* the other 30 comparators' gates, so their kick is left out.
xrp1   SRCP1   OUTP1   0 rppd w=1u l=34u b=0
xrn1   SRCN1   OUTN1   0 rppd w=1u l=34u b=0
xrp8   SRCP8   OUTP8   0 rppd w=1u l=34u b=0
xrn8   SRCN8   OUTN8   0 rppd w=1u l=34u b=0
xrp16  SRCP16  OUTP16  0 rppd w=1u l=34u b=0
xrn16  SRCN16  OUTN16  0 rppd w=1u l=34u b=0
xrp31  SRCP31  OUTP31  0 rppd w=1u l=34u b=0
xrn31  SRCN31  OUTN31  0 rppd w=1u l=34u b=0
xcp1   OUTP1   0 cap_cmim w=20.5u l=20.5u
xcn1   OUTN1   0 cap_cmim w=20.5u l=20.5u
xcp8   OUTP8   0 cap_cmim w=20.5u l=20.5u
xcn8   OUTN8   0 cap_cmim w=20.5u l=20.5u
xcp16  OUTP16  0 cap_cmim w=20.5u l=20.5u
xcn16  OUTN16  0 cap_cmim w=20.5u l=20.5u
xcp31  OUTP31  0 cap_cmim w=20.5u l=20.5u
xcn31  OUTN31  0 cap_cmim w=20.5u l=20.5u

* probes, one 5 fF logic input on each output
xfine0   OUTP1   OUTN1   FT1   FT31  CLKF  F0   F0B   VDDA 0 fine_comparator
xfine7   OUTP8   OUTN8   FT8   FT24  CLKF  F7   F7B   VDDA 0 fine_comparator
xfine15  OUTP16  OUTN16  FT16  FT16  CLKF  F15  F15B  VDDA 0 fine_comparator
xfine30  OUTP31  OUTN31  FT31  FT1   CLKF  F30  F30B  VDDA 0 fine_comparator
xload0   F0    0 cap_cmim w=1.75u l=1.75u
xload7   F7    0 cap_cmim w=1.75u l=1.75u
xload15  F15   0 cap_cmim w=1.75u l=1.75u
xload30  F30   0 cap_cmim w=1.75u l=1.75u

* The other 27 comparators load CLKF through their clock inverters, each
* with about 15 fF of tail, reset and compensation gates behind it.
xrestn  CKREST CLKF 0    0    sg13_lv_nmos w=13.5u l=0.13u ng=27 ad=3.9p as=3.9p pd=42.7u ps=42.7u
xrestp  CKREST CLKF VDDA VDDA sg13_lv_pmos w=27u l=0.13u ng=27 ad=7.8p as=7.8p pd=69.7u ps=69.7u
xrestc  CKREST 0 cap_cmim w=16.4u l=16.4u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The deck starts from zero (uic) because gmin, source and transient
* stepping all fail to find its operating point at ss_1v08_0. Two
* conversions pass before the ramp starts.
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(clk) v(ph2) v(ph1e) v(outp1) v(outn1) v(outp8) v(outn8) v(outp16) v(outn16) v(outp31) v(outn31) v(xfine0.xl) v(xfine0.xh) v(xfine7.xl) v(xfine7.xh) v(xfine15.xl) v(xfine15.xh) v(xfine30.xl) v(xfine30.xh)
tran 50p 1160n uic
wrdata fine_timing.dat v(clk) v(ph2) v(ph1e) v(outp1) v(outn1) v(outp8) v(outn8) v(outp16) v(outn16) v(outp31) v(outn31) v(xfine0.xl) v(xfine0.xh) v(xfine7.xl) v(xfine7.xh) v(xfine15.xl) v(xfine15.xh) v(xfine30.xl) v(xfine30.xh)
.endc

.end
