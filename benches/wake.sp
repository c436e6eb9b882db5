wake: power-down release to settled codes and DV, two release phases
* ============================================================================
* wake.sp              wake-up from power-down, two release phases
* ============================================================================
* One transient holds both releases, because the co-simulated logic cannot
* be started twice in one ngspice run. The first release is 2 ns before the
* CLK fall that clocks the synchroniser, the second 2 ns after a fall, each
* from a power-down entered while converting.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

* DC input 4.5 LSB above the coarse level of C = 8 (code 148), 13.7 mV
* below the next coarse threshold, so the amplifier carries 140 mV
.param vin = {2 * 0.5 / 16 + 4.5 * 1 / 256}
vinp INPS 0 {vcm + vin / 2}
vinn INNS 0 {vcm - vin / 2}

* Converting until 320 ns, then power-down until 783 ns and again from 2020
* to 2087 ns. The operating point still fails at ss_1v08_0.
vpds PDL 0 pwl(0 0 320n 0 321n {vdd} 783n {vdd} 783.2n 0 2020n 0 2021n {vdd} 2087n {vdd} 2087.2n 0)
rpds PDL PDS 1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
tran 250p 3400n
wrdata wake.dat v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
.endc
.end
