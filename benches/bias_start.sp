bias, gain lock and common-mode start-up, and power-down current
* ==========================================================================
* bias_start.sp   ra_bias, gain lock and amplifier start-up
* ==========================================================================

* Each bias drives its own amplifier and fine ladder as the load. The
* references are bench sources and stand throughout.

vrefp  VREFP 0 {vrefp}
vrefn  VREFN 0 {vrefn}
vcm    VCM   0 {vcm}

* --------------------------------------------------------------------------
* Power-down release with the supply up
* --------------------------------------------------------------------------
vdda1  vdda1 0 {vdd}
vpd1   pdx1 0 pulse({vdd} 0 100n 200p 200p 10u 20u)
rpd1   pdx1 pd1 100
xbias1 pd1 VCM vlk1 vbn1 vbp1 vcmi1 vcmit1 vcas1 vdda1 0 ra_bias
xlad1  VREFP VREFN pd1 a31 a30 a29 a28 a27 a26 a25 a24 a23 a22 a21 a20 a19 a18 a17
+ a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 vdda1 0 fine_ladder
* inputs at the master's input common mode, a few mV below where the top
* plates amplify
ecm1   cma1 0 vol='(v(xamp1.mip) + v(xamp1.min)) / 2'
rp1    cma1 inp1 100
rn1    cma1 inn1 100
xamp1  inp1 inn1 outp1 outn1 VREFP VREFN vcmi1 a16 a24 a8 vbn1 vbp1 vcas1 vlk1 pd1 vdda1 0 residue_amp

* --------------------------------------------------------------------------
* Supply ramp with power-down low
* --------------------------------------------------------------------------
vdda2  vddx2 0 pwl(0 0 100n 0 300n {vdd})
rdda2  vddx2 vdda2 1
vpd2   pdx2 0 0
rpd2   pdx2 pd2 100
xbias2 pd2 VCM vlk2 vbn2 vbp2 vcmi2 vcmit2 vcas2 vdda2 0 ra_bias
xlad2  VREFP VREFN pd2 b31 b30 b29 b28 b27 b26 b25 b24 b23 b22 b21 b20 b19 b18 b17
+ b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 vdda2 0 fine_ladder
ecm2   cma2 0 vol='(v(xamp2.mip) + v(xamp2.min)) / 2'
rp2    cma2 inp2 100
rn2    cma2 inn2 100
xamp2  inp2 inn2 outp2 outn2 VREFP VREFN vcmi2 b16 b24 b8 vbn2 vbp2 vcas2 vlk2 pd2 vdda2 0 residue_amp

* --------------------------------------------------------------------------
* Bias alone in power-down
* --------------------------------------------------------------------------
vdda3  vdda3 0 {vdd}
vpd3   pdx3 0 {vdd}
rpd3   pdx3 pd3 100
xbias3 pd3 VCM vlk3 vbn3 vbp3 vcmi3 vcmit3 vcas3 vdda3 0 ra_bias

* --------------------------------------------------------------------------
* Transient
* --------------------------------------------------------------------------
* A sample counts as unsettled when a bias node is off by more than 1% of
* its value at the end. The core current is read on the core resistor,
* which carries nothing else. VCMI, which the gain lock sets, and VCAS are
* held to the same test. The later of the two releases is the figure.
.control
save v(xbias1.nr) v(vbn1) v(vbp1) v(vcmi1) v(vcas1) v(outp1) v(outn1) v(xamp1.mop) v(xamp1.mon)
+ v(xbias2.nr) v(vbn2) v(vbp2) v(vcmi2) v(vcas2) v(outp2) v(outn2) v(xamp2.mop) v(xamp2.mon) i(vdda3)
tran 1n 3u
let last = length(time) - 1

let bad1 = (abs(v(xbias1.nr) / v(xbias1.nr)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vbn1) / v(vbn1)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vbp1) / v(vbp1)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vcmi1) / v(vcmi1)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vcas1) / v(vcas1)[last] - 1) gt 0.01)
let late1 = (bad1 gt 0) * time
let bad2 = (abs(v(xbias2.nr) / v(xbias2.nr)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vbn2) / v(vbn2)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vbp2) / v(vbp2)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vcmi2) / v(vcmi2)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vcas2) / v(vcas2)[last] - 1) gt 0.01)
let late2 = (bad2 gt 0) * time
let release_ns = 1e9 * (vecmax(late1) - 100n)
let ramp_ns = 1e9 * (vecmax(late2) - 100n)
let start_ns = release_ns
if ramp_ns > release_ns
  let start_ns = ramp_ns
end
echo "release_ns = $&release_ns"
echo "ramp_ns = $&ramp_ns"
echo "start_ns = $&start_ns"

* amplifier output common mode within 6 mV of its final value
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
let amp1 = (abs(cm1 - cm1[last]) gt 6m) * time
let amp2 = (abs(cm2 - cm2[last]) gt 6m) * time
let amp_ns = 1e9 * (vecmax(amp1) - 100n)
let amp_ramp_ns = 1e9 * (vecmax(amp2) - 100n)
if amp_ramp_ns > amp_ns
  let amp_ns = amp_ramp_ns
end
echo "amp_ns = $&amp_ns"

* gain lock: the master's output within 0.5% of its final value
let lock1 = v(xamp1.mop) - v(xamp1.mon)
let lock2 = v(xamp2.mop) - v(xamp2.mon)
let off1 = (abs(lock1 / lock1[last] - 1) gt 0.005) * time
let off2 = (abs(lock2 / lock2[last] - 1) gt 0.005) * time
let lock_ns = 1e9 * (vecmax(off1) - 100n)
let lock_ramp_ns = 1e9 * (vecmax(off2) - 100n)
if lock_ramp_ns > lock_ns
  let lock_ns = lock_ramp_ns
end
echo "lock_ns = $&lock_ns"

meas tran idd_pd avg i(vdda3) from = 1u to = 3u
let idd_pd_na = -1e9 * idd_pd
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
