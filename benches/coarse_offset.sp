coarse comparator offset at the centre and outer taps, and decision delay
* ==========================================================================
* coarse_offset.sp   offset and delay of coarse comparators
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp of INP - INN about each comparator's ideal trip, 0.5 mV per cycle
.param span  = 80m
.param tramp = 8u
.param outer = {26 / 64 * (vrefp - vrefn)}

* delay run: 10 mV below the trip point for two decisions, then 1 mV above
* it, so the overdrive is 1 to 1.5 mV with the ramp's 0.5 mV steps
.param ramp      = 1
.param trip      = 0
.param below     = 10m
.param overdrive = 1m
.param tstep     = 90n

* ------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------
VDDA  vdda  0  {vdd}
VCLK  clk_source  0  pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
RCLK  clk_source  clk_buffer  50

* Pin and wire at the buffer input. Without them the 50 Ohm node has almost
* no capacitance and a run can stop on a clock edge with 'timestep too small'.
CCLK  clk_buffer  0  20f
XCLK  clk  clk_buffer  vdda  0  sg13g2_buf_4

* ------------------------------------------------------------------------
* Inputs through 100 Ohm per side
* ------------------------------------------------------------------------
* Each side is a ramp source in series with a step source, and the ramp
* parameter selects which of the two is live. The outer comparator's ramp
* is centred on its trip at the top tap pair.
VINPR  inp_ramp    0         pwl(0 {ramp*(vcm-span/4)} {tramp} {ramp*(vcm+span/4)})
VINNR  inn_ramp    0         pwl(0 {ramp*(vcm+span/4)} {tramp} {ramp*(vcm-span/4)})
VINPS  inp_source  inp_ramp  pwl(0 {(1-ramp)*(vcm+(trip-below)/2)} {tstep} {(1-ramp)*(vcm+(trip-below)/2)}
+                                {tstep+1n} {(1-ramp)*(vcm+(trip+overdrive)/2)})
VINNS  inn_source  inn_ramp  pwl(0 {(1-ramp)*(vcm-(trip-below)/2)} {tstep} {(1-ramp)*(vcm-(trip-below)/2)}
+                                {tstep+1n} {(1-ramp)*(vcm-(trip+overdrive)/2)})
RINP   inp_source  inp  100
RINN   inn_source  inn  100

VOPR   outer_p_ramp  0  pwl(0 {vcm+outer/2-span/4} {tramp} {vcm+outer/2+span/4})
VONR   outer_n_ramp  0  pwl(0 {vcm-outer/2+span/4} {tramp} {vcm-outer/2-span/4})
ROP    outer_p_ramp  outer_p  100
RON    outer_n_ramp  outer_n  100

* ------------------------------------------------------------------------
* References as ladder taps
* ------------------------------------------------------------------------
* Thevenin resistances of the 4.4 kOhm string: 1.1 kOhm at its centre and
* 374 Ohm at taps 3 and 29. Each tap carries its 0.3 pF decoupling.
VREF   ref_source  0  {vcm}
RREFP  ref_source  refp  1.1k
RREFN  ref_source  refn  1.1k
XCREFP refp  0  cap_cmim w=14.0u l=14.0u
XCREFN refn  0  cap_cmim w=14.0u l=14.0u

VTOP   top_source     0  {vcm+outer/2}
VBOT   bottom_source  0  {vcm-outer/2}
RTOP   top_source     tap_top     374
RBOT   bottom_source  tap_bottom  374
XCTOP  tap_top     0  cap_cmim w=14.0u l=14.0u
XCBOT  tap_bottom  0  cap_cmim w=14.0u l=14.0u

* ------------------------------------------------------------------------
* Comparators and their loads
* ------------------------------------------------------------------------
XDUT    inp inn refp refn clk out outb vdda 0 coarse_comparator
XOUTER  outer_p outer_n tap_top tap_bottom clk outer_out outer_outb vdda 0 coarse_comparator

* OUT drives one DAC unit driver and OUTB is left open, as in the top level
XLOAD   load  out  vdda  vdda  0  sg13g2_nand2_1
CWIRE   out   0  8f
XLOADO  load_outer  outer_out  vdda  vdda  0  sg13g2_nand2_1
CWIREO  outer_out   0  8f

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* The project's reltol of 1e-3 moved the fine comparator's slow-ramp trip
* point by 13 mV, so the deck tightens it.
.options reltol=1e-4

.control
save v(out) v(outer_out) v(clk) v(vdda) v(inp_source) v(inn_source) v(outer_p_ramp) v(outer_n_ramp)
+ v(top_source) v(bottom_source)

* trip points from the slow ramps, which end at tramp
tran 500p 8u
let supply = -1
meas tran supply find v(vdda) at=5n
if supply < 0
  echo "Error: supply not measured"
  quit 1
end
let half_supply = supply/2
set half = $&half_supply
let input = v(inp_source) - v(inn_source)
let outer_input = v(outer_p_ramp) - v(outer_n_ramp)
let trip_volts = 1
let outer_volts = 1
meas tran trip_volts find input when v(out)=$half rise=1 td=100n
meas tran outer_volts find outer_input when v(outer_out)=$half rise=1 td=100n
if trip_volts = 1
  echo "Error: no decision high on the centre ramp, trip_volts not measured"
  quit 1
end
if outer_volts = 1
  echo "Error: no decision high on the outer ramp, outer_volts not measured"
  quit 1
end
let tap_difference = v(top_source) - v(bottom_source)
let ideal_outer = 1
meas tran ideal_outer find tap_difference at=5n
if ideal_outer = 1
  echo "Error: outer taps not measured"
  quit 1
end
let offset_mv = 1000*trip_volts
let outer_offset_mv = 1000*(outer_volts - ideal_outer)
print offset_mv outer_offset_mv

* decision delay of the centre comparator at 1 mV above its trip point
set text_trip = $&trip_volts
alterparam ramp = 0
alterparam trip = $text_trip
reset
tran 10p 150n
let clock_edge = -1
let out_edge = -1
meas tran clock_edge when v(clk)=$half rise=1 td=100n
meas tran out_edge when v(out)=$half rise=1 td=100n
if clock_edge < 0
  echo "Error: clock_edge not measured"
  quit 1
end
if out_edge < 0
  echo "Error: no decision high at 1 mV overdrive, out_edge not measured"
  quit 1
end
let delay_ps = 1e12*(out_edge - clock_edge)
print delay_ps
.endc

.end
