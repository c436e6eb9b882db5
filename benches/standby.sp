standby: analog supply and reference current in power-down
* ============================================================================
* standby.sp           power-down current of the analog blocks
* ============================================================================
* The clock keeps running, as it may between transmit events. Current is
* the sum drawn from VDDA and the three references, averaged over 1 us
* after 1 us in power-down.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

vinp INPS 0 {vcm + 0.2}
vinn INNS 0 {vcm - 0.2}
vpd  PDS  0 {vdd}

.control
save i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 1n 2u
meas tran ivdda avg i(vdda) from=1u to=2u
meas tran ivrefp avg i(vrefp) from=1u to=2u
meas tran ivrefn avg i(vrefn) from=1u to=2u
meas tran ivcm avg i(vcm) from=1u to=2u
let idd_na = 1e9 * (abs(ivdda) + abs(ivrefp) + abs(ivrefn) + abs(ivcm))
print idd_na
.endc
.end
