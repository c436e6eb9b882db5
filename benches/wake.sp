wake: power-down release to settled codes and DV
* ============================================================================
* wake.sp              wake-up from power-down, two release phases
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

* DC input 4.5 LSB above the coarse level of C = 9 (code 164), far from
* both neighbouring coarse thresholds, so the amplifier carries 140 mV
.param vin = {2 * 0.5 / 16 + 4.5 * 1 / 256}
vinp INPS 0 {vcm + vin / 2}
vinn INNS 0 {vcm - vin / 2}

* PD released 2 ns before the CLK fall that clocks the synchroniser,
* then 2 ns after it
.param release = 183n
vpds PDL 0 pwl(0 {vdd} {release} {vdd} {release + 200p} 0)
rpds PDL PDS 1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
tran 250p 1500n
wrdata wake_early.dat v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
alterparam release = 187n
reset
tran 250p 1500n
wrdata wake_late.dat v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
.endc
.end
