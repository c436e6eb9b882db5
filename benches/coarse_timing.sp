coarse_timing: coarse sampling instant against the DAC's, and PH1 against the latches
* ============================================================================
* coarse_timing.sp     coarse sampling skew and bottom-plate margin
* ============================================================================
* One conversion a run, with CLK falling at 4 ns. The input is a ramp of
* 25 mV/ns, the sine's steepest slope, that passes level vdiff at tcross.
* A comparator's sampling instant is found by moving tcross until its
* decision flips, once rising and once falling: the mean of the two is
* the instant and their difference its offset. The DAC's instant comes
* from its held top plates, scaled by two steady inputs. Both are times
* of the source, so the lag of each path is included.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period = 50n
.param vdiff  = 0
.param slope  = 0
.param tcross = 5n
.param window = 3n

* ------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------
vdda     VDDA    0   {vdd}
vbench   VBENCH  0   {vdd}
vrefp    REFPS   0   {vrefp}
vrefn    REFNS   0   {vrefn}
vcm      VCMS    0   {vcm}
rrefp    REFPS   VREFP   2
rrefn    REFNS   VREFN   2
rcm      VCMS    VCM     2
crefp    VREFP   0   2p
crefn    VREFN   0   2p
ccm      VCM     0   2p
vpd      PD      0   0
vrun     LOCKRUN  0  0
vfine    LOCKFINE 0  0

* clock as in the converter decks, falling at 4 ns from a tracking start
vclk     CLKS    0   pulse({vdd} 0 4n 100p 100p {period/2 - 100p} {period})
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VBENCH 0 sg13g2_buf_4

* ramp through 100 Ohm per side, flat outside tcross +/- window
vinp     INPS    0   pwl(0 {vcm + (vdiff - slope*window)/2} {tcross - window} {vcm + (vdiff - slope*window)/2}
+                        {tcross + window} {vcm + (vdiff + slope*window)/2} {2*period} {vcm + (vdiff + slope*window)/2})
vinn     INNS    0   pwl(0 {vcm - (vdiff - slope*window)/2} {tcross - window} {vcm - (vdiff - slope*window)/2}
+                        {tcross + window} {vcm - (vdiff + slope*window)/2} {2*period} {vcm - (vdiff + slope*window)/2})
rinp     INPS    INP     100
rinn     INNS    INN     100

* ------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------
xphase CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA 0 phase_gen
xdac INP INN VREFP VREFN VCMIT TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B
+ C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDA 0 sampler_dac
xamp TOPN TOPP OUTP OUTN VCM VCMIT FT16 FT17 FT15 FT24 FT8
+ PH1 PH1B PH1E PH1EB PH2 PH2B CLKF LOCKRUN LOCKFINE VBN VBP VCAS VLK PD VDDA 0 residue_amp
xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias
xladder VREFP VREFN PD FT31 FT30 FT29 FT28 FT27 FT26 FT25 FT24 FT23 FT22 FT21 FT20 FT19 FT18 FT17
+ FT16 FT15 FT14 FT13 FT12 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 VDDA 0 fine_ladder
coutp    OUTP    0   0.33p
coutn    OUTN    0   0.33p

xcoarseladder VREFP VREFN PD CT31 CT30 CT29 CT28 CT27 CT26 CT25 CT24 CT23 CT22 CT21 CT20 CT19 CT18 CT17
+ CT16 CT15 CT14 CT13 CT12 CT11 CT10 CT9 CT8 CT7 CT6 CT5 CT4 CT3 CT2 CT1 VDDA 0 coarse_ladder
xcoarse0  INP INN CT3  CT29 CLKC C0  C0B  VDDA 0 coarse_comparator
xcoarse1  INP INN CT5  CT27 CLKC C1  C1B  VDDA 0 coarse_comparator
xcoarse2  INP INN CT7  CT25 CLKC C2  C2B  VDDA 0 coarse_comparator
xcoarse3  INP INN CT9  CT23 CLKC C3  C3B  VDDA 0 coarse_comparator
xcoarse4  INP INN CT11 CT21 CLKC C4  C4B  VDDA 0 coarse_comparator
xcoarse5  INP INN CT13 CT19 CLKC C5  C5B  VDDA 0 coarse_comparator
xcoarse6  INP INN CT15 CT17 CLKC C6  C6B  VDDA 0 coarse_comparator
xcoarse7  INP INN CT17 CT15 CLKC C7  C7B  VDDA 0 coarse_comparator
xcoarse8  INP INN CT19 CT13 CLKC C8  C8B  VDDA 0 coarse_comparator
xcoarse9  INP INN CT21 CT11 CLKC C9  C9B  VDDA 0 coarse_comparator
xcoarse10 INP INN CT23 CT9  CLKC C10 C10B VDDA 0 coarse_comparator
xcoarse11 INP INN CT25 CT7  CLKC C11 C11B VDDA 0 coarse_comparator
xcoarse12 INP INN CT27 CT5  CLKC C12 C12B VDDA 0 coarse_comparator
xcoarse13 INP INN CT29 CT3  CLKC C13 C13B VDDA 0 coarse_comparator

* coarse outputs into the logic, one std-cell input and wiring each
cc0  C0  0 5f
cc1  C1  0 5f
cc2  C2  0 5f
cc3  C3  0 5f
cc4  C4  0 5f
cc5  C5  0 5f
cc6  C6  0 5f
cc7  C7  0 5f
cc8  C8  0 5f
cc9  C9  0 5f
cc10 C10 0 5f
cc11 C11 0 5f
cc12 C12 0 5f
cc13 C13 0 5f

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* Each transient makes a plot of its own, so every result is carried back
* as text into the plot kept here and the transient's plot is dropped.
.control
setplot new
set keep = $curplot
let ramp_slope = 25e6
let steps      = 8

* edges of the conversion, with a steady input at zero
save v(clk) v(ph1e) v(ph1) v(topp) v(topn) v(vdda) v(inps) v(inns) v(c0) v(c7) v(c13)
+ v(xcoarse0.xh) v(xcoarse0.xl) v(xcoarse7.xh) v(xcoarse7.xl) v(xcoarse13.xh) v(xcoarse13.xl)
tran 100p 12n
let supply = -1
let top_open = -1
let bottom_open = -1
meas tran supply find v(vdda) at=1n
let half_supply = supply/2
set half = $&half_supply
meas tran top_open when v(ph1e)=$half fall=1
meas tran bottom_open when v(ph1)=$half fall=1
set text_supply = $&supply
set text_top = $&top_open
set text_bottom = $&bottom_open
destroy $curplot
setplot $keep
let supply = $text_supply
let top_open = $text_top
let bottom_open = $text_bottom
if supply < 0
  echo "Error: supply not measured"
  quit 1
end
if top_open < 0
  echo "Error: PH1E fall not measured"
  quit 1
end
if bottom_open < 0
  echo "Error: PH1 fall not measured"
  quit 1
end
let half_supply = supply/2
let read_at = top_open + 24e-9
let top_open_ns = 1e9*top_open
let bottom_after_top_ps = 1e12*(bottom_open - top_open)
print top_open_ns bottom_after_top_ps

* DAC: held top plates for two steady inputs and two ramps through zero,
* read after the amplifier has settled as it has when the fine flash fires
* vector(n) counts from 0, so every entry is set
let held = vector(4)
let level = vector(4)
let level[0] = 10e-3
let level[1] = -10e-3
let level[2] = 0
let level[3] = 0
let rate = vector(4)
let rate[0] = 0
let rate[1] = 0
let rate[2] = ramp_slope
let rate[3] = -ramp_slope
let n = 0
while n < 4
  let this_level = level[n]
  let this_rate = rate[n]
  alterparam vdiff = $&this_level
  alterparam slope = $&this_rate
  alterparam tcross = $&top_open
  set text_read = $&read_at
  reset
  tran 100p 30n
  let held_difference = v(topp) - v(topn)
  let reading = 9
  meas tran reading find held_difference at=$text_read
  set text_reading = $&reading
  destroy $curplot
  setplot $keep
  let reading = $text_reading
  if reading = 9
    echo "Error: held top plates not read"
    quit 1
  end
  let held[n] = reading
  let n = n + 1
end
let held_gain = (held[0] - held[1])/(level[0] - level[1])
let held_zero = (held[0] + held[1])/2
let dac_instant = top_open + ((held[2] - held_zero)/held_gain/ramp_slope - (held[3] - held_zero)/held_gain/ramp_slope)/2
let dac_sample_ps = 1e12*(dac_instant - top_open)
print held_gain dac_sample_ps

* coarse comparators: sampling instant and trip by bisection on tcross
let worst_skew_ps = 0
let worst_margin_ps = 1e6
foreach k 0 7 13
  let nominal = (4*$k - 26)/32*0.5
  let found = vector(2)
  let m = 0
  while m < 2
    let this_rate = ramp_slope*(1 - 2*m)
    let early = top_open - 1.5e-9
    let late = top_open + 2e-9
    let step = 0
    while step < steps
      let cross = (early + late)/2
      alterparam vdiff = $&nominal
      alterparam slope = $&this_rate
      alterparam tcross = $&cross
      set text_open = $&top_open
      reset
      tran 100p 12n
      let source = v(inps) - v(inns)
      let at_open = 9
      meas tran at_open find source at=$text_open
      let decision = -9
      meas tran decision find v(c$k) at=11.5n
      set text_decision = $&decision
      destroy $curplot
      setplot $keep
      let decision = $text_decision
      if decision < -1
        echo "Error: decision of comparator $k not read"
        quit 1
      end
      * a high decision on a rising ramp means the input had passed the trip
      let high = 0
      if decision > half_supply
        let high = 1
      end
      if (m = 0 & high) | (m = 1 & ~high)
        let early = cross
      else
        let late = cross
      end
      let step = step + 1
    end
    let found[m] = (early + late)/2
    let m = m + 1
  end
  let instant = (found[0] + found[1])/2
  let trip = nominal + ramp_slope*(found[1] - found[0])/2
  let skew_ps = 1e12*(instant - dac_instant)
  let sample_ps_$k = 1e12*(instant - top_open)
  let skew_ps_$k = skew_ps
  let trip_mv_$k = 1e3*trip
  let trip_offset_mv_$k = 1e3*(trip - nominal)
  print sample_ps_$k skew_ps_$k trip_mv_$k trip_offset_mv_$k
  if abs(skew_ps) > abs(worst_skew_ps)
    let worst_skew_ps = skew_ps
  end

  * decision time at 1 mV either side of the trip against the PH1 fall
  let m = 0
  while m < 2
    let this_level = trip + 1e-3*(1 - 2*m)
    alterparam vdiff = $&this_level
    alterparam slope = 0
    reset
    tran 100p 12n
    let apart = abs(v(xcoarse{$k}.xh) - v(xcoarse{$k}.xl))
    let decided = -1
    meas tran decided when apart=$half rise=1
    set text_decided = $&decided
    destroy $curplot
    setplot $keep
    let decided = $text_decided
    if decided < 0
      echo "Error: comparator $k undecided at 1 mV"
      quit 1
    end
    let margin_ps = 1e12*(bottom_open - decided)
    if m = 0
      let margin_high_ps_$k = margin_ps
      print margin_high_ps_$k
    else
      let margin_low_ps_$k = margin_ps
      print margin_low_ps_$k
    end
    if margin_ps < worst_margin_ps
      let worst_margin_ps = margin_ps
    end
    let m = m + 1
  end
end
let coarse_skew_ps = worst_skew_ps
let ph1_margin_ps = worst_margin_ps
print coarse_skew_ps ph1_margin_ps
.endc
.end
