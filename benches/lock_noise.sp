lock_noise: noise of one reading of the gain lock's master
* ============================================================================
* lock_noise.sp        noise of one reading of the lock's master
* ============================================================================
* The lock converts for 1.4 us, then VLK is held where it settled and the
* top plates of the master are held at their voltages just before the
* last CLK rise, so the operating point is the master's step reading in
* the residue phase. A reading is taken as an ideal sample of the
* master's outputs, so the lock's own switches, X and preamplifier add
* nothing here. The kT/C frozen on the top plates at the PH1E fall lies
* in the second reading only, because the first is taken before it.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param toppv = 0.6
.param topnv = 0.6
.param rtop  = 1e15
.param ltop  = 1n

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdda  VDDA 0 {vdd}
vpd   PDX  0 pwl(0 {vdd * pdpulse} 60n {vdd * pdpulse} 60.2n 0)
rpd   PDX  PD 100
cpd   PD   0  1p
vcm   VCMS 0 {vcm}
rcm   VCMS VCM 2
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias

* --------------------------------------------------------------------------
* Amplifier at zero input, loads and lock clock
* --------------------------------------------------------------------------
vsig  SIG 0 0 ac 0
ep    INPX 0 vol='v(vcmit) + v(sig) / 2'
en    INNX 0 vol='v(vcmit) - v(sig) / 2'
rp    INPX INP 100
rn    INNX INN 100

xdut  INP INN OUTP OUTN VCM VCMIT FT16 FT17 FT15 FT24 FT8
+ PH1 PH1B PH1E PH1EB PH2 PH2B LCLKF LOCKRUN LOCKFINE VBN VBP VCAS VLK PD VDDA 0 residue_amp
.include $ROOT/benches/amp_load.inc
.include $ROOT/benches/lock_clock.inc

* --------------------------------------------------------------------------
* Master's top plates
* --------------------------------------------------------------------------
* The top plates float in the residue phase, and in DC the leakage of
* the open short across them (xt1, xt2) would erase the step. They are
* held through 1 kOhm without noise and 1 GH, a short in DC and open
* above 20 Hz. While the lock runs, 1e15 Ohm leaves them free.
vtopp TOPPS 0 {toppv}
vtopn TOPNS 0 {topnv}
ltopp TOPPS TOPPL {ltop}
ltopn TOPNS TOPNL {ltop}
rtopp TOPPL xdut.mtp {rtop} noisy=0
rtopn TOPNL xdut.mtn {rtop} noisy=0

* differential test current for capacitance and gain, AC only
itopp 0 xdut.mtp dc 0 ac 0
itopn 0 xdut.mtn dc 0 ac 0 180

* circuit temperature (C) for kT
btemp TEMPC 0 v = temper

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------
.control
alterparam flashclk = 0
reset

* lock for 1.4 us, last conversion read 0.2 ns before the CLK edges
save v(vlk) v(xdut.mtp) v(xdut.mtn) v(xdut.mop) v(xdut.mon)
tran 250p 1400n
meas tran topp_v find v(xdut.mtp) at = 1359.8n
meas tran topn_v find v(xdut.mtn) at = 1359.8n
let master_out = v(xdut.mop) - v(xdut.mon)
meas tran first_v find master_out at = 1334.8n
meas tran second_v find master_out at = 1359.8n
let vlk_v = v(vlk)[length(v(vlk)) - 1]
let top_step_mv = 1000 * (topp_v - topn_v)
let first_read_mv = 1000 * first_v
let second_read_mv = 1000 * second_v
echo "vlk_v = $&vlk_v"
echo "top_step_mv = $&top_step_mv"
echo "first_read_mv = $&first_read_mv"
echo "second_read_mv = $&second_read_mv"

* hold VLK and the top plates, lock off
alterparam vlkhold = $&vlk_v
alterparam rholdv = 1
alterparam pdpulse = 0
alterparam lockon = 0
alterparam flashclk = 1
alterparam toppv = $&topp_v
alterparam topnv = $&topn_v
alterparam rtop = 1k
alterparam ltop = 1e9
reset

* ngspice-45 refuses .noise under KLU
option sparse

* CLK held low, so PH2 is high, the top plates float and X follows
* the master through C1, as just before the fine flash fires
alter @vclk[pulse] = [ 0 0 35n 100p 100p 24.9n 50n ]

save all
op
let target_mv = 1000 * (v(ft24) - v(ft8))
let hold_step_mv = 1000 * (v(xdut.mtp) - v(xdut.mtn))
let read_step = (v(xdut.mop) - v(xdut.mon)) / (v(ft24) - v(ft8))
let op_out_mv = 1000 * (v(xdut.mop) - v(xdut.mon))
let temp_c = v(tempc)
let ph2_v = v(ph2)
let ph1e_v = v(ph1e)
echo "target_mv = $&target_mv"
set target_mv = "$&target_mv"
echo "hold_step_mv = $&hold_step_mv"
echo "read_step = $&read_step"
echo "op_out_mv = $&op_out_mv"
echo "ph2_v = $&ph2_v"
echo "ph1e_v = $&ph1e_v"
set temp_c = "$&temp_c"

* Top-plate capacitance and master gain at 1 MHz, where the top plates
* are capacitive and the master has its full gain. Half the test current
* enters each side, so the sampled differential variance is 2 kT w |vd|.
alter @itopp[acmag] = 0.5
alter @itopn[acmag] = 0.5
ac lin 1 1meg 1meg
let vd_top = mag(v(xdut.mtp) - v(xdut.mtn))
let master_gain = mag(v(xdut.mop) - v(xdut.mon)) / vd_top
let top_cap_ff = 1e15 / (2 * pi * 1meg * vd_top)
let kt = 1.380649e-23 * ($temp_c + 273.15)
let ktc_top_mv = 1000 * sqrt(2 * kt * 2 * pi * 1meg * vd_top)
let ktc_out_mv = master_gain * ktc_top_mv
echo "master_gain = $&master_gain"
echo "top_cap_ff = $&top_cap_ff"
echo "ktc_top_mv = $&ktc_top_mv"
echo "ktc_out_mv = $&ktc_out_mv"
set ktc_out_mv = "$&ktc_out_mv"
alter @itopp[acmag] = 0
alter @itopn[acmag] = 0

* Master's own noise at its outputs. The two readings lie 25 ns apart,
* so their difference weights the spectrum by 4 sin^2(pi f spread). The
* weight is below 1e-5 at 10 kHz, where the sweep starts, and averages 2
* over the white part.
noise v(xdut.mop, xdut.mon) vsig dec 20 10k 20g
setplot noise1
let spread = 25e-9
let density = onoise_spectrum
let total = integ(density^2)
let cds = integ(density^2 * 4 * sin(pi * frequency * spread)^2)
let last = length(total) - 1
let master_noise_mv = 1000 * sqrt(total[last])
let cds_noise_mv = 1000 * sqrt(cds[last])
let read_noise_mv = sqrt(cds_noise_mv^2 + ($ktc_out_mv)^2)
let read_noise_pct = 100 * read_noise_mv / $target_mv
echo "master_noise_mv = $&master_noise_mv"
echo "cds_noise_mv = $&cds_noise_mv"
echo "read_noise_mv = $&read_noise_mv"
echo "read_noise_pct = $&read_noise_pct"
set wr_vecnames
set wr_singlescale
wrdata lock_noise.dat density
.endc

.end
