* ==========================================================================
* fine_comparator.spice   StrongARM comparator of the fine flash
* ==========================================================================
* PMOS inputs because the kit's PMOS threshold mismatch is 2.2 against
* 3.9 mV um for the NMOS, so the offset limit is met with a third of the
* gate area and the residue amplifier sees a third of the load.

.subckt fine_comparator INP INN REFP REFN CLK OUT OUTB VDDA VSS

* ------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------
* drives about 15 fF of tail, reset and dummy gates
XCKN  CLKB  CLK   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XCKP  CLKB  CLK   VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------
* tail: minimum length, and W = 2 um keeps its drop small against the
* inputs' 30 uA (3.7 uA/um at L = 0.7 um and VSG = 0.6 V, tt tables)
XT    TAIL  CLKB  VDDA  VDDA  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* inputs: sigma Vt 2.2/sqrt(1.4) = 1.9 mV, so 2 sigma Vt = 3.7 mV of the
* specification's 6 mV. The area stays at 1.4 um2, about 10 fF when
* inverted (7 fF/um2, tables), because 31 of them load each amplifier output.
* L = 0.7 um keeps the 2 nm length mismatch at 0.3% of beta.
* INP and REFN share DP, INN and REFP share DQ, so the latch decides
* on (INP - INN) - (REFP - REFN).
XI1   DP    INP   TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XR1   DP    REFN  TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XI2   DQ    INN   TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XR2   DQ    REFP  TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u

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
* gates and cancels the kick of the input devices as TAIL and DP rise. The
* amplifier outputs sit behind about 9 kOhm, so the 31 comparators' kick
* still pulls the residue. On the amplifier with the 7-unit RL, widths of
* 0.77, 0.80, 0.82 and 0.85 um gave a worst count error of 2, 1, 1 and 2
* over the four corners (stage_gain, schematic). Their channel depends on
* the gate voltage as the input device's does, which cancels the part of
* the kick that follows the signal.
XD1   CLKB  INP   CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XD2   CLKB  INN   CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XD3   CLKB  REFP  CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XD4   CLKB  REFN  CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u

* ------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------
* XH high sets OUT, XL high clears it, both low holds through reset.
* Minimum gates, each output drives one std-cell input and 8 fF of wire.
XA1   NA    XH    VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XA2   OUTB  OUT   NA    VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XA3   OUTB  XH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XA4   OUTB  OUT   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XB1   NB    XL    VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XB2   OUT   OUTB  NB    VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XB3   OUT   XL    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XB4   OUT   OUTB  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

.ends fine_comparator
