residue amplifier DC transfer, lock and loads
* ==========================================================================
* ra_gain.sp   residue amplifier DC transfer curve
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdda  VDDA 0 {vdd}
vpd   PDX  0 0
rpd   PDX  PD 100
cpd   PD   0  1p
vcm   VCMS 0 {vcm}
rcm   VCMS VCM 2
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias

* --------------------------------------------------------------------------
* Differential input at the master's input common mode, 100 Ohm per side
* --------------------------------------------------------------------------
* The top plates amplify a few mV above it, and above their reset level
* VCMIT by the charge of the top-plate switches.
vsig  SIG 0 0 ac 0
ep    INPX 0 vol='(v(xdut.mip) + v(xdut.min)) / 2 + v(sig) / 2'
en    INNX 0 vol='(v(xdut.mip) + v(xdut.min)) / 2 - v(sig) / 2'
rp    INPX INP 100
rn    INNX INN 100

* gain lock on taps 24 and 8, sixteen segments against the master's one,
* so the main amplifier's gain is 16 / 1.5 = 10.67
xdut  INP INN OUTP OUTN VREFP VREFN VCMI FT16 FT24 FT8 VBN VBP VCAS VLK PD VDDA 0 residue_amp
.include $ROOT/benches/amp_load.inc

* one rppd unit of the amplifier, for its value at this corner
vunit UNIT 0 0.1
xunit UNIT 0 0 rppd w=1u l=5.5u b=0

* differential test current into the outputs, AC only
iop   0 OUTP dc 0 ac 0.5
ion   0 OUTN dc 0 ac 0.5 180

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
op
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(ft16))
let lock_error_pct = 100 * ((v(xdut.mop) - v(xdut.mon)) / (v(ft24) - v(ft8)) - 1)
let vcmi_v = v(vcmi)
let vcas_v = v(vcas)
let unit_ohm = 0.1 / (-i(vunit))
echo "cm_error_mv = $&cm_error_mv"
echo "lock_error_pct = $&lock_error_pct"
echo "vcmi_v = $&vcmi_v"
echo "vcas_v = $&vcas_v"
set unit = "$&unit_ohm"

* Output conductance against that of RL and the sense string, six units a
* side in parallel. The input is held, so the rest is the transistors'.
ac lin 1 1k 1k
let r_out = mag(v(outp) - v(outn))
let out_transistor_pct = 100 * (1 - r_out / (6 * $unit))
echo "out_transistor_pct = $&out_transistor_pct"

* small-signal bandwidth with the fine flash load and 100 Ohm sources
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vsig[acmag] = 1
ac dec 40 1meg 2g
let gain_ac = mag(v(outp) - v(outn))
let corner_gain = gain_ac[0] / sqrt(2)
meas ac f3db when gain_ac = corner_gain fall = 1
let tau_ns = 1e9 / (2 * pi * f3db)
echo "tau_ns = $&tau_ns"

* the sweep passes the 1.0 Vppd edge of the fine range on both sides
dc vsig -80m 80m 0.5m
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata ra_gain.dat vid vod
.endc

.end
