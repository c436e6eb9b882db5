residue amplifier HD3 at 0.8 Vppd differential output, 1 MHz
* ==========================================================================
* ra_hd3.sp   residue amplifier HD3 with the fine flash load
* ==========================================================================

.param amp=22.5m

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vpd   pdx  0 0
rpd   pdx  pd 100
vcm   vcmx 0 {vcm}
rvcm  vcmx vcm 100
xbias pd vbn vbp vcmi vdda 0 ra_bias

* --------------------------------------------------------------------------
* Input at VCMI common mode, 100 Ohm per side
* --------------------------------------------------------------------------
vsig  sig 0 dc 0 ac 1 sin(0 {amp} 1meg 0 0 0)
ep    inpx 0 vol='v(vcmi) + v(sig)'
en    innx 0 vol='v(vcmi) - v(sig)'
rp    inpx inp 100
rn    innx inn 100

xdut  inp inn outp outn vcm vbn vbp pd vdda 0 residue_amp

* --------------------------------------------------------------------------
* Fine flash load
* --------------------------------------------------------------------------
* 31 fine comparators on the outputs, taps from an ideal ladder behind
* 50 Ohm, clock through a kit buffer from a 50 Ohm source
vrefp refpx 0 {vrefp}
vrefn refnx 0 {vrefn}
rrefp refpx tap32 50
rrefn refnx tap0 50
rtap1  tap1  tap0  100
rtap2  tap2  tap1  100
rtap3  tap3  tap2  100
rtap4  tap4  tap3  100
rtap5  tap5  tap4  100
rtap6  tap6  tap5  100
rtap7  tap7  tap6  100
rtap8  tap8  tap7  100
rtap9  tap9  tap8  100
rtap10 tap10 tap9  100
rtap11 tap11 tap10 100
rtap12 tap12 tap11 100
rtap13 tap13 tap12 100
rtap14 tap14 tap13 100
rtap15 tap15 tap14 100
rtap16 tap16 tap15 100
rtap17 tap17 tap16 100
rtap18 tap18 tap17 100
rtap19 tap19 tap18 100
rtap20 tap20 tap19 100
rtap21 tap21 tap20 100
rtap22 tap22 tap21 100
rtap23 tap23 tap22 100
rtap24 tap24 tap23 100
rtap25 tap25 tap24 100
rtap26 tap26 tap25 100
rtap27 tap27 tap26 100
rtap28 tap28 tap27 100
rtap29 tap29 tap28 100
rtap30 tap30 tap29 100
rtap31 tap31 tap30 100
rtap32 tap32 tap31 100
vclk  clkx 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
rclk  clkx clkin 50
xclk  clkf clkin vdda 0 sg13g2_buf_4
xf1   outp outn tap1  tap31 clkf fo1  fob1  vdda 0 fine_comparator
xf2   outp outn tap2  tap30 clkf fo2  fob2  vdda 0 fine_comparator
xf3   outp outn tap3  tap29 clkf fo3  fob3  vdda 0 fine_comparator
xf4   outp outn tap4  tap28 clkf fo4  fob4  vdda 0 fine_comparator
xf5   outp outn tap5  tap27 clkf fo5  fob5  vdda 0 fine_comparator
xf6   outp outn tap6  tap26 clkf fo6  fob6  vdda 0 fine_comparator
xf7   outp outn tap7  tap25 clkf fo7  fob7  vdda 0 fine_comparator
xf8   outp outn tap8  tap24 clkf fo8  fob8  vdda 0 fine_comparator
xf9   outp outn tap9  tap23 clkf fo9  fob9  vdda 0 fine_comparator
xf10  outp outn tap10 tap22 clkf fo10 fob10 vdda 0 fine_comparator
xf11  outp outn tap11 tap21 clkf fo11 fob11 vdda 0 fine_comparator
xf12  outp outn tap12 tap20 clkf fo12 fob12 vdda 0 fine_comparator
xf13  outp outn tap13 tap19 clkf fo13 fob13 vdda 0 fine_comparator
xf14  outp outn tap14 tap18 clkf fo14 fob14 vdda 0 fine_comparator
xf15  outp outn tap15 tap17 clkf fo15 fob15 vdda 0 fine_comparator
xf16  outp outn tap16 tap16 clkf fo16 fob16 vdda 0 fine_comparator
xf17  outp outn tap17 tap15 clkf fo17 fob17 vdda 0 fine_comparator
xf18  outp outn tap18 tap14 clkf fo18 fob18 vdda 0 fine_comparator
xf19  outp outn tap19 tap13 clkf fo19 fob19 vdda 0 fine_comparator
xf20  outp outn tap20 tap12 clkf fo20 fob20 vdda 0 fine_comparator
xf21  outp outn tap21 tap11 clkf fo21 fob21 vdda 0 fine_comparator
xf22  outp outn tap22 tap10 clkf fo22 fob22 vdda 0 fine_comparator
xf23  outp outn tap23 tap9  clkf fo23 fob23 vdda 0 fine_comparator
xf24  outp outn tap24 tap8  clkf fo24 fob24 vdda 0 fine_comparator
xf25  outp outn tap25 tap7  clkf fo25 fob25 vdda 0 fine_comparator
xf26  outp outn tap26 tap6  clkf fo26 fob26 vdda 0 fine_comparator
xf27  outp outn tap27 tap5  clkf fo27 fob27 vdda 0 fine_comparator
xf28  outp outn tap28 tap4  clkf fo28 fob28 vdda 0 fine_comparator
xf29  outp outn tap29 tap3  clkf fo29 fob29 vdda 0 fine_comparator
xf30  outp outn tap30 tap2  clkf fo30 fob30 vdda 0 fine_comparator
xf31  outp outn tap31 tap1  clkf fo31 fob31 vdda 0 fine_comparator

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------
* The small-signal gain sets the sine for exactly 0.8 Vppd at the output.
* The record starts after 0.5 us and holds two periods of the sine. The
* comparator clock is written with it, so the post script can also read
* the output at each decision, clear of the comparators' reset kickback.
.control
set wr_vecnames
set wr_singlescale
op
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"

ac lin 1 1k 1k
let ac_gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
echo "ac_gain = $&ac_gain"
let swing = 0.2 / ac_gain
alterparam amp = $&swing
reset

save v(outp) v(outn) v(clkf) v(xdut.xcore.sp) v(xdut.xcore.sn)
tran 0.1n 2.5u 0.5u
let vod = v(outp) - v(outn)
let clock = v(clkf)
let vds1 = v(outn) - v(xdut.xcore.sp)
let vds2 = v(outp) - v(xdut.xcore.sn)
wrdata ra_hd3.dat vod clock vds1 vds2

* The pair's VDS comes from node voltages alone, because sign-off
* renumbers the devices and @device[vdss] is out of reach. This minimum
* includes the comparators' kickback; the post script reads the margin at
* the decisions.
let lowest = vecmin(vds1)
if vecmin(vds2) < lowest
  let lowest = vecmin(vds2)
end
let vds_record_min_mv = 1000 * lowest
echo "vds_record_min_mv = $&vds_record_min_mv"
.endc

.end
