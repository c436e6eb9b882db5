coarse comparator offset and decision delay
* ==========================================================================
* coarse_offset.sp   offset and delay of one coarse comparator
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp of INP - INN, 0.5 mV per clock cycle
.param span  = 80m
.param tramp = 8u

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
XCLK  clk  clk_buffer  vdda  0  sg13g2_buf_1

* ------------------------------------------------------------------------
* Input through 100 Ohm per side
* ------------------------------------------------------------------------
* Each side is a ramp source in series with a step source, and the ramp
* parameter selects which of the two is live.
VINPR  inp_ramp    0         pwl(0 {ramp*(vcm-span/4)} {tramp} {ramp*(vcm+span/4)})
VINNR  inn_ramp    0         pwl(0 {ramp*(vcm+span/4)} {tramp} {ramp*(vcm-span/4)})
VINPS  inp_source  inp_ramp  pwl(0 {(1-ramp)*(vcm+(trip-below)/2)} {tstep} {(1-ramp)*(vcm+(trip-below)/2)}
+                                {tstep+1n} {(1-ramp)*(vcm+(trip+overdrive)/2)})
VINNS  inn_source  inn_ramp  pwl(0 {(1-ramp)*(vcm-(trip-below)/2)} {tstep} {(1-ramp)*(vcm-(trip-below)/2)}
+                                {tstep+1n} {(1-ramp)*(vcm-(trip+overdrive)/2)})
RINP   inp_source  inp  100
RINN   inn_source  inn  100

* ------------------------------------------------------------------------
* References as the middle ladder taps
* ------------------------------------------------------------------------
* 1.1 kOhm is the Thevenin resistance of the 4.4 kOhm string at its centre,
* and each tap carries its 0.3 pF decoupling capacitor.
VREF   ref_source  0  {vcm}
RREFP  ref_source  refp  1.1k
RREFN  ref_source  refn  1.1k
XCREFP refp  0  cap_cmim w=14.0u l=14.0u
XCREFN refn  0  cap_cmim w=14.0u l=14.0u

* ------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------
XDUT  inp inn refp refn clk out outb vdda 0 coarse_comparator

* OUT drives one DAC unit driver and OUTB is left open, as in the top level
XLOAD  load  out  vdda  vdda  0  sg13g2_nand2_1
CWIRE  out   0  8f

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* The project's reltol of 1e-3 moved the fine comparator's slow-ramp trip
* point by 13 mV, so the deck tightens it.
.options reltol=1e-4

.control
save v(out) v(clk) v(vdda) v(inp_source) v(inn_source)

* trip point from the slow ramp, which ends at tramp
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
let trip_volts = 1
meas tran trip_volts find input when v(out)=$half rise=1 td=100n
if trip_volts = 1
  echo "Error: no decision high on the ramp, trip_volts not measured"
  quit 1
end
let offset_mv = 1000*trip_volts
print offset_mv

* decision delay at 1 mV above the trip point
alterparam ramp = 0
alterparam trip = $&trip_volts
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
