* ==========================================================================
* coarse_comparator.spice   sampled StrongARM of the coarse flash
* ==========================================================================
* INP, INN and both ladder taps are sampled onto the comparator's own hold
* capacitors as CLK rises, at the same edge that opens the DAC's top
* plates, and the StrongARM fires two gate delays later on what is held.
* Its kick then lands on the hold capacitors and never on INP and INN, and
* it may take as long as it needs to decide.

.subckt coarse_comparator INP INN REFP REFN CLK OUT OUTB VDDA VSS

* ------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------
* CLKB opens the NMOS halves of the sampling switches, CLK the PMOS
* halves. FIREB starts the StrongARM two stages later, after the switches
* are off, so the tail's kick stays off the inputs.
XCKN  CLKB  CLK   VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XCKP  CLKB  CLK   VDDA  VDDA  sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
XDLN  CLKD  CLKB  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XDLP  CLKD  CLKB  VDDA  VDDA  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XFRN  FIREB CLKD  VSS   VSS   sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XFRP  FIREB CLKD  VDDA  VDDA  sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u

* ------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------
* The DAC samples with the lag of its top-plate short and of the input
* node, about 0.6 ns at ss_1v08_0 (coarse_timing). Each input reaches its
* hold capacitor through an rppd strip of about 5 kOhm and a transmission
* gate, so the comparator lags about as much. The centre comparators lag
* about 0.4 ns more than the outer ones at ss_1v08_0, and three times
* wider gates with a longer strip did not narrow that.
XSIN  INP   CLKB  AIP   VSS   sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XSIP  INP   CLK   AIP   VDDA  sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.16u ps=19.74u
XSNN  INN   CLKB  AIN   VSS   sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XSNP  INN   CLK   AIN   VDDA  sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.16u ps=19.74u
XSPN  REFP  CLKB  ARP   VSS   sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XSPP  REFP  CLK   ARP   VDDA  sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.16u ps=19.74u
XSRN  REFN  CLKB  ARN   VSS   sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XSRP  REFN  CLK   ARN   VDDA  sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.16u ps=19.74u

* The strips sit behind the switches. In front of them the converter's
* operating point at ss_1v08_0 did not converge (sine).
XRIP  AIP   GIP   VSS   rppd w=1u l=18.5u b=0
XRIN  AIN   GIN   VSS   rppd w=1u l=18.5u b=0
XRRP  ARP   GRP   VSS   rppd w=1u l=18.5u b=0
XRRN  ARN   GRN   VSS   rppd w=1u l=18.5u b=0

* Half of each hold capacitor returns to FIREB. As the StrongARM fires,
* FIREB falls and pulls all four gates down by about 0.3 V, so the PMOS
* pair runs with 0.3 V more drive. Held at 0.6 V the centre comparators'
* gates had about 0.4 V of VSG at ss_1v08_0 and took over 5 ns to decide
* (coarse_timing), as the tail's rise also lifts the held gates.
XHIP  GIP   VSS    cap_cmim w=3.2u l=3.2u
XHIN  GIN   VSS    cap_cmim w=3.2u l=3.2u
XHRP  GRP   VSS    cap_cmim w=3.2u l=3.2u
XHRN  GRN   VSS    cap_cmim w=3.2u l=3.2u
XLIP  GIP   FIREB  cap_cmim w=3.2u l=3.2u
XLIN  GIN   FIREB  cap_cmim w=3.2u l=3.2u
XLRP  GRP   FIREB  cap_cmim w=3.2u l=3.2u
XLRN  GRN   FIREB  cap_cmim w=3.2u l=3.2u

* ------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------
XT    TAIL  FIREB VDDA  VDDA  sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u

* All four devices count in the offset, 2.2 mV um / sqrt(2.4 um2) each,
* so about 2.8 mV at the centre taps.
* GIP and GRN share DP, GIN and GRP share DQ, so the latch decides
* on (INP - INN) - (REFP - REFN).
XI1   DP    GIP   TAIL  VDDA  sg13_lv_pmos w=4u l=0.6u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XR1   DP    GRN   TAIL  VDDA  sg13_lv_pmos w=4u l=0.6u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XI2   DQ    GIN   TAIL  VDDA  sg13_lv_pmos w=4u l=0.6u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XR2   DQ    GRP   TAIL  VDDA  sg13_lv_pmos w=4u l=0.6u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* ------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------
* near minimum, its offset is divided by the pair's gain at hand-over;
* L = 0.2 um keeps length mismatch at 1% of beta
XLP1  XL    XH    DP    VDDA  sg13_lv_pmos w=1u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLP2  XH    XL    DQ    VDDA  sg13_lv_pmos w=1u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XLN1  XL    XH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XLN2  XH    XL    VSS   VSS   sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* reset to VSS while CLK is low
XS1   XL    FIREB VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS2   XH    FIREB VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS3   DP    FIREB VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS4   DQ    FIREB VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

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
