fine comparator offset from a slow ramp
* ==========================================================================
* fine_offset.sp   input offset of one fine comparator
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp of INP - INN, 0.2 mV per clock cycle
.param span  = 50m
.param tramp = 12.5u

* ------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------
VDDA  vdda  0  {vdd}
VCLK  clk_source  0  pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
RCLK  clk_source  clk_buffer  50

* Pin and clock wire at the buffer input. With 20 fF the 50 Ohm node still
* stopped 3 of 40 mismatch samples on a clock edge with 'timestep too small'.
CCLK  clk_buffer  0  100f
XCLK  clk  clk_buffer  vdda  0  sg13g2_buf_1

* ------------------------------------------------------------------------
* Inputs through 1 kOhm
* ------------------------------------------------------------------------
VINP  inp_source  0  pwl(0 {vcm-span/4} {tramp} {vcm+span/4})
VINN  inn_source  0  pwl(0 {vcm+span/4} {tramp} {vcm-span/4})
RINP  inp_source  inp  1k
RINN  inn_source  inn  1k

* both references at the common mode, so the ideal threshold is zero
VREF  ref_source  0  {vcm}
RREFP ref_source  refp  1k
RREFN ref_source  refn  1k

* ------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------
XDUT  inp inn refp refn clk out outb vdda 0 fine_comparator

* std-cell input and wire on each output
XLOADP  out_load   out   vdda  0  sg13g2_buf_1
XLOADN  outb_load  outb  vdda  0  sg13g2_buf_1
CWIREP  out   0  8f
CWIREN  outb  0  8f

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* The project's reltol of 1e-3 moves the trip point by about -13 mV, so the
* deck tightens it. A 500 ps step with reltol=1e-4 gives the same offset as
* 100 ps with 1e-5 to 0.01 mV at tt (schematic, seed 1).
.options reltol=1e-4
.save v(out) v(inp_source)
.tran 500p {tramp}

* first decision high after the start-up cycles
.meas tran trip_input find v(inp_source) when v(out)='vdd/2' rise=1 td=100n
.meas tran offset_mv  param='2000*(trip_input-vcm)'

.end
