residue amplifier output common-mode loop gain
* ==========================================================================
* cm_loop.sp   loop gain of the output common-mode loop
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* --------------------------------------------------------------------------
* Supplies, bias and the closed amplifier
* --------------------------------------------------------------------------
vdda  VDDA 0 {vdd}
vpd   PDX  0 0
rpd   PDX  PD 100
cpd   PD   0  1p
vcm   VCMS 0 {vcm}
rcm   VCMS VCM 2
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias
* inputs at the master's input common mode, a few mV below where the top
* plates amplify
ecm   CMA 0 vol='(v(xdut.mip) + v(xdut.min)) / 2'
rp    CMA INP 100
rn    CMA INN 100
xdut  INP INN OUTP OUTN VREFP VREFN VCMI FT16 FT24 FT8 VBN VBP VCAS VLK PD VDDA 0 residue_amp
.include $ROOT/benches/amp_load.inc

* --------------------------------------------------------------------------
* Copy with the loop broken
* --------------------------------------------------------------------------
* Built from the amplifier's own core, master and error amplifier on the
* same bias. The loop opens between the sense node and the error amplifier's
* gate with a series source, so the operating point is the closed loop's.
* The copy's outputs carry 0.63 pF as a bench load, above the 0.43 pF of
* the fine flash's 31 inputs (1.96 um2 of gate each at about 7 fF/um2),
* because a larger load lowers the loop's second pole.
xcore INP INN LOOPP LOOPN CMSL VCAS VBP TRIML TRIMS VDDA 0 residue_amp_core
xmast CMA CMA MASTP MASTN VCAS VBP TRIML TRIMS VDDA 0 residue_amp_master
xea   SENSE FT16 TRIML VBN PD VDDA 0 residue_amp_cmea
xtsw  TRIMS PD VDDA VDDA sg13_lv_pmos w=48u l=0.13u ng=8 ad=6.96p as=6.96p pd=59.6u ps=59.6u
vinject SENSE CMSL dc 0 ac 1
cloopp LOOPP 0 0.63p
cloopn LOOPN 0 0.63p

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------
.control
ac dec 40 1k 10g
let loop = -v(cmsl) / v(sense)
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
