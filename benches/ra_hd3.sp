residue amplifier HD3 at 0.8 Vppd differential output, 1 MHz
* ==========================================================================
* ra_hd3.sp   residue amplifier HD3 with the fine flash load
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param amp = 20m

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
* Input at the master's input common mode, a few mV below where the top
* plates amplify, 100 Ohm per side
* --------------------------------------------------------------------------
vsig  SIG 0 dc 0 ac 1 sin(0 {amp} 1meg 0 0 0)
ep    INPX 0 vol='(v(xdut.mip) + v(xdut.min)) / 2 + v(sig)'
en    INNX 0 vol='(v(xdut.mip) + v(xdut.min)) / 2 - v(sig)'
rp    INPX INP 100
rn    INNX INN 100

xdut  INP INN OUTP OUTN VREFP VREFN VCMI FT16 FT24 FT8 VBN VBP VCAS VLK PD VDDA 0 residue_amp
.include $ROOT/benches/amp_load.inc

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------
* The small-signal gain sets the sine for 0.8 Vppd at the output. The record
* starts after 0.5 us and holds two periods of the sine, with the comparator
* clock, so the post script reads the output at each decision, clear of the
* comparators' reset kickback. Drain-source voltages come from node
* voltages, because sign-off renumbers the devices.
.control
set wr_vecnames
set wr_singlescale
op
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"

ac lin 1 1k 1k
let ac_gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
echo "ac_gain = $&ac_gain"
let half_input = 0.2 / ac_gain
alterparam amp = $&half_input
reset

save v(outp) v(outn) v(clkf) v(vdda) v(xdut.xmain.sp) v(xdut.xmain.sn) v(xdut.xmain.dn) v(xdut.xmain.dp)
tran 0.1n 2.5u 0.5u
let vod = v(outp) - v(outn)
let clock = v(clkf)
let outp = v(outp)
let outn = v(outn)
let vds_pair_p = v(xdut.xmain.dn) - v(xdut.xmain.sp)
let vds_pair_n = v(xdut.xmain.dp) - v(xdut.xmain.sn)
let vds_casc_p = v(outn) - v(xdut.xmain.dn)
let vds_casc_n = v(outp) - v(xdut.xmain.dp)
let vsd_bleed_p = v(vdda) - v(xdut.xmain.dn)
let vsd_bleed_n = v(vdda) - v(xdut.xmain.dp)
wrdata ra_hd3.dat vod clock outp outn vds_pair_p vds_pair_n vds_casc_p vds_casc_n vsd_bleed_p vsd_bleed_n
.endc

.end
