wake: power-down releases to settled codes and DV at a 12 LSB residue
* ============================================================================
* wake.sp              wake-up from long and short power-down
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Centre of code 252, on the outermost coarse level (C = 14). The residue is
* 12.5 LSB, ideally 391 mV at the amplifier output, so a stage gain 4% off
* moves the code by one and 12% off by two.
.param code = 252
.param vin  = {(code - 127.5) * 2 * (vrefp - vrefn) / 256}
.csparam code = {code}

vinp INPS 0 {vcm + vin / 2}
vinn INNS 0 {vcm - vin / 2}

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Both releases lie in one transient, because the co-simulated logic cannot
* be restarted within one ngspice run. The deck starts in power-down and
* releases 2 ns before the CLK fall at 185 ns. It powers down again at
* 1445 ns, in a residue phase, and releases 2 ns after the fall at 1535 ns.
* Each release converts for about 1.24 us, which leaves four codes after a
* wake of up to 1070 ns.
vpds PDL 0 pwl(0 {vdd} 183n {vdd} 183.2n 0 1445n 0 1445.2n {vdd} 1537n {vdd} 1537.2n 0)
rpds PDL PDS 1

* VLK starts at a rail, as the integrator's capacitor would be after a
* leak. Power-down connects VLK to VCM in ra_bias, so the first release
* must show that this happens within the deck's 183 ns of power-down, and
* the second starts from VCM. A vlk_start above the supply starts it at
* VDDA, so 1.32 covers every corner.
.param vlk_start = 0
.ic v(xadc.vlk)={min(vlk_start, vdd)}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
echo "expected_code = $&code"
save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv) v(inps) v(inns) v(refps) v(refns) v(xadc.vlk)
tran 250p 2770n
wrdata wake.dat v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv) v(inps) v(inns) v(refps) v(refns) v(xadc.vlk)
.endc
.end
