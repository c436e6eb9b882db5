stage_gain: clocked gain of sampler, residue amplifier and fine flash
* ============================================================================
* stage_gain.sp        clocked stage gain alpha A of the front end
* ============================================================================
* C is held at 7, so the DAC level is zero and the residue equals the
* input. The input steps through nine levels over +/-60 mV, one each
* conversion, and the staircase repeats five times. The amplifier output is
* read just before the CLK rise that fires the fine flash, so incomplete
* settling counts as gain. The row takes the fifth staircase, after 1.8 us
* of conversions, because the gain lock is still moving for the first
* microsecond at ss_1v08_85. The fine flash's count is compared with the
* count that the output called for before it fired, which shows its
* kickback on the amplifier.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period = 50n
.param step   = 15m

* supplies and references
vdda     VDDA    0   {vdd}
vbench   VBENCH  0   {vdd}
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
vcm      VCMS    0   {vcm}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2
rcm      VCMS    VCM     2
* reference pins, bond wire and pad
crefp    VREFP   0   2p
crefn    VREFN   0   2p
ccm      VCM     0   2p
vpd      PD      0   0

* clock
vclk     CLKS    0   pulse({vdd} 0 35n 100p 100p {period/2 - 100p} {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VBENCH 0 sg13g2_buf_4

* input staircase, one level a conversion from -4 to +4 steps, repeated
* every 450 ns from 10.2 ns on
vinp INPS 0 pwl(0 {vcm - 2*step} 10.2n {vcm - 2*step} 60n {vcm - 2*step} 60.2n {vcm - 1.5*step}
+ 110n {vcm - 1.5*step} 110.2n {vcm - step} 160n {vcm - step} 160.2n {vcm - 0.5*step}
+ 210n {vcm - 0.5*step} 210.2n {vcm} 260n {vcm} 260.2n {vcm + 0.5*step} 310n {vcm + 0.5*step}
+ 310.2n {vcm + step} 360n {vcm + step} 360.2n {vcm + 1.5*step} 410n {vcm + 1.5*step}
+ 410.2n {vcm + 2*step} 460n {vcm + 2*step} 460.2n {vcm - 2*step}) r=10.2n
vinn INNS 0 pwl(0 {vcm + 2*step} 10.2n {vcm + 2*step} 60n {vcm + 2*step} 60.2n {vcm + 1.5*step}
+ 110n {vcm + 1.5*step} 110.2n {vcm + step} 160n {vcm + step} 160.2n {vcm + 0.5*step}
+ 210n {vcm + 0.5*step} 210.2n {vcm} 260n {vcm} 260.2n {vcm - 0.5*step} 310n {vcm - 0.5*step}
+ 310.2n {vcm - step} 360n {vcm - step} 360.2n {vcm - 1.5*step} 410n {vcm - 1.5*step}
+ 410.2n {vcm - 2*step} 460n {vcm - 2*step} 460.2n {vcm + 2*step}) r=10.2n
rinp INPS INP 100
rinn INNS INN 100

* coarse outputs held at C = 7
vhigh CH 0 {vdd}
vlow  CL 0 0

* front end
xphase CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA 0 phase_gen
xdac INP INN VREFP VREFN VCMIT TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B
+ CL CL CL CL CL CL CL CH CH CH CH CH CH CH VDDA 0 sampler_dac
xamp TOPN TOPP OUTP OUTN VREFP VREFN VCMI FT16 FT24 FT8 VBN VBP VCAS VLK PD VDDA 0 residue_amp
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias
xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder
.include $ROOT/benches/fine_flash.inc

* starting guesses for the bias loops; the operating point at ss_1v08_0 failed without them
.nodeset v(vlk)=0.45 v(vcmi)=0.51 v(vcas)=0.65 v(xamp.vtrim)=0.58
* The fine latches start decided low. The DC solution left all 31 half-way
* with CLK high, they regenerated together 8 ns in, and the run stopped
* there at tt_1v20_27 ('timestep too small'). Each is held this way for
* the operating point only.
.ic v(xfine0.xh)=0 v(f0)=0 v(xfine1.xh)=0 v(f1)=0 v(xfine2.xh)=0 v(f2)=0 v(xfine3.xh)=0 v(f3)=0
.ic v(xfine4.xh)=0 v(f4)=0 v(xfine5.xh)=0 v(f5)=0 v(xfine6.xh)=0 v(f6)=0 v(xfine7.xh)=0 v(f7)=0
.ic v(xfine8.xh)=0 v(f8)=0 v(xfine9.xh)=0 v(f9)=0 v(xfine10.xh)=0 v(f10)=0 v(xfine11.xh)=0 v(f11)=0
.ic v(xfine12.xh)=0 v(f12)=0 v(xfine13.xh)=0 v(f13)=0 v(xfine14.xh)=0 v(f14)=0 v(xfine15.xh)=0 v(f15)=0
.ic v(xfine16.xh)=0 v(f16)=0 v(xfine17.xh)=0 v(f17)=0 v(xfine18.xh)=0 v(f18)=0 v(xfine19.xh)=0 v(f19)=0
.ic v(xfine20.xh)=0 v(f20)=0 v(xfine21.xh)=0 v(f21)=0 v(xfine22.xh)=0 v(f22)=0 v(xfine23.xh)=0 v(f23)=0
.ic v(xfine24.xh)=0 v(f24)=0 v(xfine25.xh)=0 v(f25)=0 v(xfine26.xh)=0 v(f26)=0 v(xfine27.xh)=0 v(f27)=0
.ic v(xfine28.xh)=0 v(f28)=0 v(xfine29.xh)=0 v(f29)=0 v(xfine30.xh)=0 v(f30)=0

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(topp) v(topn) v(xamp.mip) v(xamp.min) v(outp) v(outn) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26) v(f27) v(f28) v(f29) v(f30)
tran 250p 2280n
wrdata stage_gain.dat v(clk) v(topp) v(topn) v(xamp.mip) v(xamp.min) v(outp) v(outn) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26) v(f27) v(f28) v(f29) v(f30)
.endc
.end
