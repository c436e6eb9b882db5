* ==========================================================================
* coarse_comparator.spice   StrongARM comparator of the coarse flash
* ==========================================================================
* PMOS inputs with small gates. All 14 comparators hang on INP and INN,
* behind the bench's 100 Ohm, and as they fire their tails kick the
* strongly conducting gate of each outer comparator up by tens of mV, while
* its ladder tap serves only two comparators. The outer thresholds moved by
* 41 mV with 3 um by 0.7 um inputs and by about 10 mV with 1 um by 0.35 um
* (coarsebank runs, tt). An NMOS cut with 18 um inputs kept the outer
* comparators from firing at all.

.subckt coarse_comparator INP INN REFP REFN CLK OUT OUTB VDDA VSS

* ------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------
* drives the tail and reset gates with sharp edges
XCKN  CLKB  CLK   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCKP  CLKB  CLK   VDDA  VDDA  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------
* tail: minimum length, scaled with the inputs
XT    TAIL  CLKB  VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* inputs: small for the kick, at the cost of offset: sigma Vt 2.2/sqrt(0.35)
* = 3.7 mV a device, against the 4 mV sigma of the redundancy budget
* INP and REFN share DP, INN and REFP share DQ, so the latch decides
* on (INP - INN) - (REFP - REFN).
XI1   DP    INP   TAIL  VDDA  sg13_lv_pmos w=1u l=0.35u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR1   DP    REFN  TAIL  VDDA  sg13_lv_pmos w=1u l=0.35u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XI2   DQ    INN   TAIL  VDDA  sg13_lv_pmos w=1u l=0.35u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XR2   DQ    REFP  TAIL  VDDA  sg13_lv_pmos w=1u l=0.35u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------
* near minimum, its offset is divided by the pair's gain at hand-over;
* L = 0.2 um keeps length mismatch at 1% of beta
XLP1  XL    XH    DP    VDDA  sg13_lv_pmos w=1u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLP2  XH    XL    DQ    VDDA  sg13_lv_pmos w=1u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLN1  XL    XH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XLN2  XH    XL    VSS   VSS   sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* reset to VSS while CLK is low, minimum width against 25 ns of reset
XS1   XL    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS2   XH    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS3   DP    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS4   DQ    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ------------------------------------------------------------------------
* Kickback
* ------------------------------------------------------------------------
* No dummies on CLKB here. They act at the CLKB edge, the 100 Ohm source has
* restored the input before the tail's kick arrives, and with them the
* outer thresholds moved further (coarsebank runs, tt).

* ------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------
* XH high sets OUT, XL high clears it, both low holds through reset.
* Minimum gates, OUT drives one DAC unit driver and the logic.
XA1   NA    XH    VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XA2   OUTB  OUT   NA    VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XA3   OUTB  XH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XA4   OUTB  OUT   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XB1   NB    XL    VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XB2   OUT   OUTB  NB    VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XB3   OUT   XL    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XB4   OUT   OUTB  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

.ends coarse_comparator
