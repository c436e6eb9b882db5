fine comparator offset at the centre and outer taps
* ==========================================================================
* fine_offset.sp   input offset of fine comparators 1, 8 and 16
* ==========================================================================
* Each comparator sits on its own taps of the real fine ladder, behind its
* own pair of amplifier outputs, and a slow ramp crosses its threshold.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------
* 0.4 mV of differential input per cycle over +/-30 mV of each ideal
* threshold. Comparator 1 spreads by 10.3 mV sigma (tt_1v20_27, 40
* samples), so a sample beyond 3 sigma finds no trip and fails the row.
.param period = 50n
.param span   = 60m
.param start  = 200n
.param tramp  = 7.5u
.param centre = {(vrefp + vrefn) / 2}
.param lsb    = {(vrefp - vrefn) / 32}
.param th1    = {-30 * lsb}
.param th8    = {-16 * lsb}
.param th16   = 0

* ------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------
vdda     VDDA    0   {vdd}
vbench   VBENCH  0   {vdd}
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2
crefp    VREFP   0   2p
crefn    VREFN   0   2p
vpd      PD      0   0

* The clock reaches the comparators through the CLKF driver's std cell.
vclk     CLKS    0   pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VBENCH 0 sg13g2_buf_4

xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder

* ------------------------------------------------------------------------
* Amplifier outputs
* ------------------------------------------------------------------------
vcm  CMS 0 {centre}
vrp1  SRCP1  CMS    pwl(0 {(th1 - span/2) / 2}  {start} {(th1 - span/2) / 2}  {start + tramp} {(th1 + span/2) / 2})
vrn1  CMS    SRCN1  pwl(0 {(th1 - span/2) / 2}  {start} {(th1 - span/2) / 2}  {start + tramp} {(th1 + span/2) / 2})
vrp8  SRCP8  CMS    pwl(0 {(th8 - span/2) / 2}  {start} {(th8 - span/2) / 2}  {start + tramp} {(th8 + span/2) / 2})
vrn8  CMS    SRCN8  pwl(0 {(th8 - span/2) / 2}  {start} {(th8 - span/2) / 2}  {start + tramp} {(th8 + span/2) / 2})
vrp16 SRCP16 CMS    pwl(0 {(th16 - span/2) / 2} {start} {(th16 - span/2) / 2} {start + tramp} {(th16 + span/2) / 2})
vrn16 CMS    SRCN16 pwl(0 {(th16 - span/2) / 2} {start} {(th16 - span/2) / 2} {start + tramp} {(th16 + span/2) / 2})

* The amplifier's output resistance, about 8.9 kOhm a side at tt, and
* the output's 0.65 pF less this comparator's own inputs. The capacitor
* stands for the other 30 comparators' gates, so their kick is left out.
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

* ------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------
* instance names as in the fine flash, one 5 fF logic input on each output
xfine0   OUTP1   OUTN1   FT1   FT31  CLK  DEC1   DEC1B   VDDA 0 fine_comparator
xfine7   OUTP8   OUTN8   FT8   FT24  CLK  DEC8   DEC8B   VDDA 0 fine_comparator
xfine15  OUTP16  OUTN16  FT16  FT16  CLK  DEC16  DEC16B  VDDA 0 fine_comparator
xload1   DEC1    0 cap_cmim w=1.75u l=1.75u
xload8   DEC8    0 cap_cmim w=1.75u l=1.75u
xload16  DEC16   0 cap_cmim w=1.75u l=1.75u

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* The project's reltol of 1e-3 moves the trip point by about -13 mV, so the
* deck tightens it. A 500 ps step with reltol=1e-4 gives the same offset as
* 100 ps with 1e-5 to 0.01 mV at tt (schematic, seed 1).
.options reltol=1e-4
.save v(srcp1) v(srcn1) v(srcp8) v(srcn8) v(srcp16) v(srcn16) v(dec1) v(dec8) v(dec16)
.tran 500p {start + tramp}

* first decision high once the ramp has started, against the ideal threshold
.meas tran trip1p  find v(srcp1)  when v(dec1)='vdd/2'  rise=1 td={start}
.meas tran trip1n  find v(srcn1)  when v(dec1)='vdd/2'  rise=1 td={start}
.meas tran trip8p  find v(srcp8)  when v(dec8)='vdd/2'  rise=1 td={start}
.meas tran trip8n  find v(srcn8)  when v(dec8)='vdd/2'  rise=1 td={start}
.meas tran trip16p find v(srcp16) when v(dec16)='vdd/2' rise=1 td={start}
.meas tran trip16n find v(srcn16) when v(dec16)='vdd/2' rise=1 td={start}
.meas tran offset_1_mv  param='1000*(trip1p - trip1n - th1)'
.meas tran offset_8_mv  param='1000*(trip8p - trip8n - th8)'
.meas tran offset_16_mv param='1000*(trip16p - trip16n - th16)'
* The row takes comparator 1, the worst of the three: there the reference
* devices sit far from the inputs' common mode, so each side's decision
* rests on one device and its mismatch counts twice.
.meas tran offset_mv    param='offset_1_mv'

.end
