* ==========================================================================
* coarse_comparator.spice   StrongARM comparator of the coarse flash
* ==========================================================================
* PMOS inputs with small gates. An NMOS cut with 18 um inputs met the speed
* at ss_1v08_85, but in the chain its 14 input pairs kicked INP, behind the
* bench's 100 Ohm, by about 150 mV at each firing, and the outer comparators
* never fired.

.subckt coarse_comparator INP INN REFP REFN CLK OUT OUTB VDDA VSS

* ------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------
* drives about 50 fF of tail, reset and dummy gates
XCKN  CLKB  CLK   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCKP  CLKB  CLK   VDDA  VDDA  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------
* tail: minimum length, scaled with the inputs
XT    TAIL  CLKB  VDDA  VDDA  sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u

* inputs: sigma Vt 2.2/sqrt(2.1) = 1.5 mV, 1.5 times the fine gate area
* for the coarse budget of 4 mV sigma (fine: 4.86 mV measured at 1.4 um2)
* INP and REFN share DP, INN and REFP share DQ, so the latch decides
* on (INP - INN) - (REFP - REFN).
XI1   DP    INP   TAIL  VDDA  sg13_lv_pmos w=3u l=0.7u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XR1   DP    REFN  TAIL  VDDA  sg13_lv_pmos w=3u l=0.7u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XI2   DQ    INN   TAIL  VDDA  sg13_lv_pmos w=3u l=0.7u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XR2   DQ    REFP  TAIL  VDDA  sg13_lv_pmos w=3u l=0.7u ad=0.87p as=0.87p pd=6.58u ps=6.58u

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
* Kickback compensation
* ------------------------------------------------------------------------
* Inverted during reset, so as CLKB falls their channel charge leaves the
* gates and cancels the kick of the input devices as TAIL and DP rise.
* Scaled with the inputs from the fine comparator's 0.95 um.
XD1   CLKB  INP   CLKB  VDDA  sg13_lv_pmos w=1.4u l=0.7u ad=0.406p as=0.406p pd=3.38u ps=3.38u
XD2   CLKB  INN   CLKB  VDDA  sg13_lv_pmos w=1.4u l=0.7u ad=0.406p as=0.406p pd=3.38u ps=3.38u
XD3   CLKB  REFP  CLKB  VDDA  sg13_lv_pmos w=1.4u l=0.7u ad=0.406p as=0.406p pd=3.38u ps=3.38u
XD4   CLKB  REFN  CLKB  VDDA  sg13_lv_pmos w=1.4u l=0.7u ad=0.406p as=0.406p pd=3.38u ps=3.38u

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
