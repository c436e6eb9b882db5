wake_steps: power-down release to settled codes on a staircase near the ends of the fine range
* ============================================================================
* wake_steps.sp        wake-up on four levels, judged against settled codes
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/meadow_adc.spice
.include $ROOT/rtl/meadow_ctrl.spice

* ----------------------------------------------------------------------------
* Supplies, references and clock
* ----------------------------------------------------------------------------
* Every supply ramps from 0 V in 20 ns with PD high, and reaches the macro
* through 0.5 Ohm. The references come from bench sources through 10 Ohm
* each and VCM through 100 Ohm, so the ladders' and the DAC's currents move
* the levels at the pins.
.param period = 50n
vsup     SUP     0   pwl(0 0 20n {vdd})
rvdda    SUP     VDDA    0.5
rvddd    SUP     VDDD    0.5
rbench   SUP     VBENCH  0.5

vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
vcm      VCMS    0   {vcm}
rrefp    REFPS   VREFP   10
rrefn    REFNS   VREFN   10
rcm      VCMS    VCM     100
* reference pins, bond wire and pad
crefp    VREFP   0   2p
crefn    VREFN   0   2p
ccm      VCM     0   2p

* CLK: 50% duty and 150 ps edges, through 50 Ohm and two kit inverters. It
* rises at 0, 50 and 100 ns and falls, sampling, at 25 + 50 k ns.
vclk     CLKS    0   pulse(0 {vdd} 0 150p 150p {period/2 - 150p} {period})
rclk     CLKS    CLKR    50
xclki1   CLKI    CLKR    VBENCH 0 sg13g2_inv_4
xclki2   CLK     CLKI    VBENCH 0 sg13g2_inv_4

* reset released after the first cycle; PD high until the release
vrsts    RSTS    0   pwl(0 0 40n 0 40.2n {vdd})
xrstbuf  RST_N   RSTS    VBENCH 0 sg13g2_buf_4
vpds     PDS     0   pwl(0 0 20n {vdd} 110n {vdd} 110.2n 0)
xpdbuf   PD      PDS     VBENCH 0 sg13g2_buf_4

* input through 100 Ohm per side
rinp     INPS    INP     100
rinn     INNS    INN     100

* macro
xadc VDDA VDDD 0 INP INN VREFP VREFN VCM CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 DV meadow_adc

* digital outputs
cd7 D7 0 20f
cd6 D6 0 20f
cd5 D5 0 20f
cd4 D4 0 20f
cd3 D3 0 20f
cd2 D2 0 20f
cd1 D1 0 20f
cd0 D0 0 20f
cdv DV 0 20f

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Four levels, one a conversion, repeating, with ideal codes 230, 56, 151
* and 10. Their residues lie near the ends of the fine range, so the outer
* fine comparators decide, whose thresholds follow the amplifier's output
* common mode at the decision instant; the last, on coarse level 0, is
* decided by the lower ones. Each level starts 10 ns after a CLK fall, in
* the hold phase, and stands through the next track phase and its sampling
* fall. The period of four levels repeats from 35 ns on.
.param va = 0.400
.param vb = -0.280
.param vc = 0.090
.param vd = -0.460
vinp INPS 0 pwl(0 {vcm + va / 2} 35n {vcm + va / 2} 36n {vcm + vb / 2} 85n {vcm + vb / 2}
+ 86n {vcm + vc / 2} 135n {vcm + vc / 2} 136n {vcm + vd / 2} 185n {vcm + vd / 2}
+ 186n {vcm + va / 2} 235n {vcm + va / 2}) r=35n
vinn INNS 0 pwl(0 {vcm - va / 2} 35n {vcm - va / 2} 36n {vcm - vb / 2} 85n {vcm - vb / 2}
+ 86n {vcm - vc / 2} 135n {vcm - vc / 2} 136n {vcm - vd / 2} 185n {vcm - vd / 2}
+ 186n {vcm - va / 2} 235n {vcm - va / 2}) r=35n

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The deck starts in power-down as the supplies ramp and releases PD 10 ns
* after the CLK rise at 100 ns. The run lasts 2.72 us, and the settled code
* of each level is the median of its codes over the last 650 ns.

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv) v(inps) v(inns) v(refps) v(refns) v(xadc.vlk)
tran 100p 2720n
wrdata wake_steps.dat v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv) v(inps) v(inns) v(refps) v(refns) v(xadc.vlk)
.endc
.end
