lock_run: sampled gain lock after a release, amplifier and bias
* ============================================================================
* lock_run.sp          gain lock after a power-down release
* ============================================================================
* The amplifier's inputs sit at VCMIT, so only the master moves. The lock
* controls follow the logic's wake count after the release at 60 ns.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda  VDDA 0 {vdd}
vpd   PDX  0 pwl(0 {vdd * pdpulse} 60n {vdd * pdpulse} 60.2n 0)
rpd   PDX  PD 100
cpd   PD   0  1p
vcm   VCMS 0 {vcm}
rcm   VCMS VCM 2
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias
rp    VCMIT INP 100
rn    VCMIT INN 100
xdut  INP INN OUTP OUTN VCM VCMIT FT16 FT17 FT15 FT24 FT8
+ PH1 PH1B PH1E PH1EB PH2 PH2B LCLKF LOCKRUN LOCKFINE VBN VBP VCAS VLK PD VDDA 0 residue_amp
.include $ROOT/benches/amp_load.inc
.include $ROOT/benches/lock_clock.inc

.control
alterparam flashclk = 0
reset
set wr_singlescale
set wr_vecnames
save v(pd) v(vlk) v(xdut.mop) v(xdut.mon) v(outp) v(outn) v(ft24) v(ft8) v(lclkf) v(xdut.xlock.up) v(xdut.xlock.hold)
tran 250p 1500n
wrdata lock_run.dat v(pd) v(vlk) v(xdut.mop) v(xdut.mon) v(outp) v(outn) v(ft24) v(ft8) v(lclkf) v(xdut.xlock.up) v(xdut.xlock.hold)
.endc
.end
