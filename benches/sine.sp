sine: -1 dBFS at 29/64 fs through the whole converter
* ============================================================================
* sine.sp              coherent sine through the converter
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

* 29 cycles in 64 samples, -1 dBFS of 1 Vppd differential
.param fin   = {29 / 64 / period}
.param swing = {0.5 * 0.8913 / 2}
vinp INPS 0 sin({vcm} {swing}  {fin} 0)
vinn INNS 0 sin({vcm} {-swing} {fin} 0)
* Released from power-down at 60 ns, as after a transmit event, so the
* gain lock starts from its power-down state. The 64 recorded conversions
* begin at the 21st sampling fall, after DV has risen.
vpd  PDS  0 pwl(0 {vdd} 60n {vdd} 60.2n 0)

* 20 warm-up conversions, 64 recorded, 2 of latency
.control
save v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv) v(VDDA) v(VDDD) v(REFPS) v(REFNS) v(VCMS) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcm)
tran 250p 4330n

* power of the macro's five supplies, the clock buffer's bench supply aside
let supply = v(VDDA) * i(vdda) + v(VDDD) * i(vddd) + v(REFPS) * i(vrefp) + v(REFNS) * i(vrefn) + v(VCMS) * i(vcm)
meas tran supply_avg avg supply from=1035n to=4235n
let power_mw = -1e3 * supply_avg
print power_mw
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
.endc
.end
