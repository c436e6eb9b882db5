* ============================================================================
* chain.inc            converter, supplies, clock and references
* ============================================================================
* Shared by the chain decks. The deck adds the input sources VINP and VINN
* (nodes INPS and INNS), the PD source (node PDS) and the analysis.

.include $ROOT/cells/meadow_adc.spice
.include $ROOT/rtl/meadow_ctrl.spice

.param period = 50n

* supplies, each with its own sense source
vdda     VDDA    0   {vdd}
vddd     VDDD    0   {vdd}
vbench   VBENCH  0   {vdd}

* references, bench outputs with 2 Ohm of wiring
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
vcm      VCMS    0   {vcm}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2
rcm      VCMS    VCM     2

* input through 100 Ohm per side
rinp     INPS    INP     100
rinn     INNS    INN     100

* Clock, 50 Ohm and 100 ps edges into a kit buffer on the bench supply. It
* starts high, in tracking, so the top plates sit on VCMI at the operating
* point instead of floating.
vclk     CLKS    0   pulse({vdd} 0 35n 100p 100p {period/2 - 100p} {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VBENCH 0 sg13g2_buf_4

* reset released after the first cycle
vrst     RSTS    0   pwl(0 0 40n 0 40.2n {vdd})
rrst     RSTS    RST_N   50
rpd      PDS     PD      50

* macro
xadc VDDA VDDD 0 INP INN VREFP VREFN VCM CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 DV meadow_adc

* digital outputs, about one pad-less std-cell input each
cd7 D7 0 5f
cd6 D6 0 5f
cd5 D5 0 5f
cd4 D4 0 5f
cd3 D3 0 5f
cd2 D2 0 5f
cd1 D1 0 5f
cd0 D0 0 5f
cdv DV 0 5f
