standby: analog supply and reference current in power-down
* ============================================================================
* standby.sp           power-down current of the analog blocks
* ============================================================================
* The clock keeps running, as it may between transmit events. The converter
* runs for six cycles before PD rises, while CLK is high, so every latch
* holds a state that it reached by deciding. Started in power-down, a
* set-reset latch can keep the balanced state of the operating point and
* draw crowbar current that no part would. Current is the sum drawn from
* VDDA and the three references, averaged over 1 us after 1.2 us in
* power-down.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

vinp INPS 0 {vcm + 0.2}
vinn INNS 0 {vcm - 0.2}
vpd  PDS  0 pwl(0 0 320n 0 321n {vdd})

.control
save i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 1n 2.5u
meas tran ivdda avg i(vdda) from=1.5u to=2.5u
meas tran ivrefp avg i(vrefp) from=1.5u to=2.5u
meas tran ivrefn avg i(vrefn) from=1.5u to=2.5u
meas tran ivcm avg i(vcm) from=1.5u to=2.5u
let idd_na = 1e9 * (abs(ivdda) + abs(ivrefp) + abs(ivrefn) + abs(ivcm))
print idd_na
.endc
.end
