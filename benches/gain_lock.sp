residue amplifier gain lock loop gain
* ==========================================================================
* gain_lock.sp   loop gain of the gain lock
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* --------------------------------------------------------------------------
* Supplies, ladder and a copy with the loop broken
* --------------------------------------------------------------------------
* The loop opens between the lock's output and the bias's VLK input with a
* series source. Both ends are gates of the second stage's load, so the
* injection reads the loop gain directly, at the closed loop's operating
* point. The amplifier's outputs carry the fine flash's input capacitance as
* a bench load.
vdda  VDDA 0 {vdd}
vpd   PDX  0 0
rpd   PDX  PD 100
cpd   PD   0  1p
vcm   VCMS 0 {vcm}
rcm   VCMS VCM 2
.include $ROOT/benches/amp_load.inc

xbias PD VCM VLKI VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias
* inputs at the master's input common mode, a few mV below where the top
* plates amplify
ecm   CMA 0 vol='(v(xamp.mip) + v(xamp.min)) / 2'
rp    CMA INP 100
rn    CMA INN 100
xamp  INP INN LOOPP LOOPN VREFP VREFN VCMI FT16 FT24 FT8 VBN VBP VCAS VLKO PD VDDA 0 residue_amp
vinject VLKI VLKO dc 0 ac 1
cloopp LOOPP 0 0.63p
cloopn LOOPN 0 0.63p

* stand-in for the fine flash of the converter on the fine flash nodes
rout1 OUTP 0 1g
rout2 OUTN 0 1g

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------
.control
op
let lock_error_pct = 100 * ((v(xamp.mop) - v(xamp.mon)) / (v(ft24) - v(ft8)) - 1)
echo "lock_error_pct = $&lock_error_pct"
ac dec 40 100 10g
let loop = -v(vlko) / v(vlki)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_mag = 1 fall = 1
meas ac phase_at_ugf find loop_phase at = ugf
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let loop_gain_db = db(loop_mag[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc

.end
