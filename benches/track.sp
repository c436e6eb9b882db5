track: sampler tracking a -1 dBFS sine at 29/64 fs
* ============================================================================
* track.sp             sampler tracking error and lag
* ============================================================================
* The coarse flash drives the DAC as in the converter, so the residue stays
* within the amplifier's linear range. The post script reads the held top
* plates late in the residue phase and fits the sine and the DAC's step to
* them.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period = 50n
.param fin    = {29 / 64 / period}
.param swing  = {0.5 * 0.8913 / 2}

* ------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------
vdda     VDDA    0   {vdd}
vbench   VBENCH  0   {vdd}
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
vcm      VCMS    0   {vcm}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2
rcm      VCMS    VCM     2
crefp    VREFP   0   2p
crefn    VREFN   0   2p
ccm      VCM     0   2p
vpd      PD      0   0
vrun     LOCKRUN  0  0
vfine    LOCKFINE 0  0

* clock as in the converter decks
vclk     CLKS    0   pulse({vdd} 0 35n 100p 100p {period/2 - 100p} {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VBENCH 0 sg13g2_buf_4

* input through 100 Ohm per side
vinp     INPS    0   sin({vcm} {swing}  {fin} 0)
vinn     INNS    0   sin({vcm} {-swing} {fin} 0)
rinp     INPS    INP     100
rinn     INNS    INN     100

* ------------------------------------------------------------------------
* Sampler and its loads
* ------------------------------------------------------------------------
xphase CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA 0 phase_gen
xdac INP INN VREFP VREFN VCMIT TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B
+ C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDA 0 sampler_dac
xamp TOPN TOPP OUTP OUTN VCM VCMIT FT16 FT17 FT15 FT24 FT8
+ PH1 PH1B PH1E PH1EB PH2 PH2B CLKF LOCKRUN LOCKFINE VBN VBP VCAS VLK PD VDDA 0 residue_amp
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias
xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder

* coarse flash
xcoarseladder VREFP VREFN PD CT31 CT30 CT29 CT28 CT27 CT26 CT25 CT24 CT23 CT22 CT21 CT20 CT19 CT18 CT17
+ CT16 CT15 CT14 CT13 CT12 CT11 CT10 CT9 CT8 CT7 CT6 CT5 CT4 CT3 CT2 CT1 VDDA 0 coarse_ladder
xcoarse0  INP INN CT3  CT29 CLKC C0  C0B  VDDA 0 coarse_comparator
xcoarse1  INP INN CT5  CT27 CLKC C1  C1B  VDDA 0 coarse_comparator
xcoarse2  INP INN CT7  CT25 CLKC C2  C2B  VDDA 0 coarse_comparator
xcoarse3  INP INN CT9  CT23 CLKC C3  C3B  VDDA 0 coarse_comparator
xcoarse4  INP INN CT11 CT21 CLKC C4  C4B  VDDA 0 coarse_comparator
xcoarse5  INP INN CT13 CT19 CLKC C5  C5B  VDDA 0 coarse_comparator
xcoarse6  INP INN CT15 CT17 CLKC C6  C6B  VDDA 0 coarse_comparator
xcoarse7  INP INN CT17 CT15 CLKC C7  C7B  VDDA 0 coarse_comparator
xcoarse8  INP INN CT19 CT13 CLKC C8  C8B  VDDA 0 coarse_comparator
xcoarse9  INP INN CT21 CT11 CLKC C9  C9B  VDDA 0 coarse_comparator
xcoarse10 INP INN CT23 CT9  CLKC C10 C10B VDDA 0 coarse_comparator
xcoarse11 INP INN CT25 CT7  CLKC C11 C11B VDDA 0 coarse_comparator
xcoarse12 INP INN CT27 CT5  CLKC C12 C12B VDDA 0 coarse_comparator
xcoarse13 INP INN CT29 CT3  CLKC C13 C13B VDDA 0 coarse_comparator

* coarse outputs into the logic, and the amplifier outputs into the fine
* flash's gates and wiring
cc0      C0      0   5f
cc1      C1      0   5f
cc2      C2      0   5f
cc3      C3      0   5f
cc4      C4      0   5f
cc5      C5      0   5f
cc6      C6      0   5f
cc7      C7      0   5f
cc8      C8      0   5f
cc9      C9      0   5f
cc10     C10     0   5f
cc11     C11     0   5f
cc12     C12     0   5f
cc13     C13     0   5f
coutp    OUTP    0   0.33p
coutn    OUTN    0   0.33p

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 4 conversions to settle, 32 read
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ph1e) v(topp) v(topn) v(inps) v(inns)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
tran 100p 1840n
wrdata track.dat v(clk) v(ph1e) v(topp) v(topn) v(inps) v(inns)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
.endc
.end
