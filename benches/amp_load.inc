* ============================================================================
* amp_load.inc          fine ladder, clock and fine flash of the amplifier benches
* ============================================================================
* The deck provides VDDA, PD and the amplifier outputs OUTP and OUTN.

* references with 2 Ohm of wiring
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2

xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder

* comparator clock, 50 Ohm and 100 ps edges into a kit buffer
* The deck sets flashclk to 0 while the lock settles, to save time.
.param flashclk = 1
vclkf    CLKFS   0   pulse(0 {vdd * flashclk} 2n 100p 100p 24.9n 50n)
rclkf    CLKFS   CLKFR   50
xclkf    CLKF    CLKFR   VDDA 0 sg13g2_buf_4

.include $ROOT/benches/fine_flash.inc
