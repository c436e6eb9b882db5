constant-gm bias start-up and power-down current
* ==========================================================================
* bias_start.sp   ra_bias start-up and power-down current
* ==========================================================================

* Each bias drives its own amplifier as the load.

* --------------------------------------------------------------------------
* Power-down release with the supply up
* --------------------------------------------------------------------------
vdda1  vdda1 0 {vdd}
vpd1   pdx1 0 pulse({vdd} 0 100n 200p 200p 10u 20u)
rpd1   pdx1 pd1 100
vcm1   vcmx1 0 {vcm}
rvcm1  vcmx1 vcm1 100
xbias1 pd1 vbn1 vbp1 vcmi1 vdda1 0 ra_bias
rp1    vcmi1 inp1 100
rn1    vcmi1 inn1 100
xamp1  inp1 inn1 outp1 outn1 vcm1 vbn1 vbp1 pd1 vdda1 0 residue_amp

* --------------------------------------------------------------------------
* Supply ramp with power-down low
* --------------------------------------------------------------------------
vdda2  vddx2 0 pwl(0 0 100n 0 300n {vdd})
rdda2  vddx2 vdda2 1
vpd2   pdx2 0 0
rpd2   pdx2 pd2 100
vcm2   vcmx2 0 {vcm}
rvcm2  vcmx2 vcm2 100
xbias2 pd2 vbn2 vbp2 vcmi2 vdda2 0 ra_bias
rp2    vcmi2 inp2 100
rn2    vcmi2 inn2 100
xamp2  inp2 inn2 outp2 outn2 vcm2 vbn2 vbp2 pd2 vdda2 0 residue_amp

* --------------------------------------------------------------------------
* Bias alone in power-down
* --------------------------------------------------------------------------
vdda3  vdda3 0 {vdd}
vpd3   pdx3 0 {vdd}
rpd3   pdx3 pd3 100
xbias3 pd3 vbn3 vbp3 vcmi3 vdda3 0 ra_bias

* --------------------------------------------------------------------------
* Transient
* --------------------------------------------------------------------------
* A sample counts as unsettled when a bias node is off by more than 1% of
* its value at the end. The core current is read on the core resistor,
* which carries nothing else. VBN, VBP and VCMI are held to the same test,
* because they charge about 3 pF each long after the core has started.
* The later of the two releases is the figure.
.control
save v(xbias1.nr) v(vbn1) v(vbp1) v(vcmi1) v(outp1) v(outn1)
+ v(xbias2.nr) v(vbn2) v(vbp2) v(vcmi2) v(outp2) v(outn2) i(vdda3)
tran 1n 3u
let last = length(time) - 1

let bad1 = (abs(v(xbias1.nr) / v(xbias1.nr)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vbn1) / v(vbn1)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vbp1) / v(vbp1)[last] - 1) gt 0.01)
let bad1 = bad1 + (abs(v(vcmi1) / v(vcmi1)[last] - 1) gt 0.01)
let late1 = (bad1 gt 0) * time
let bad2 = (abs(v(xbias2.nr) / v(xbias2.nr)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vbn2) / v(vbn2)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vbp2) / v(vbp2)[last] - 1) gt 0.01)
let bad2 = bad2 + (abs(v(vcmi2) / v(vcmi2)[last] - 1) gt 0.01)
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

meas tran idd_pd avg i(vdda3) from = 1u to = 3u
let idd_pd_na = -1e9 * idd_pd
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
