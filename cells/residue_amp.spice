* ==========================================================================
* residue_amp.spice   cascoded residue amplifier with gain lock
* ==========================================================================
* Every resistor that sets the gain is the rppd unit w=1u l=5.5u (about
* 1.48 kOhm at tt), so the master copies the main amplifier by unit counts.
* Sizes come from DC sweeps of the kit's models (schematic); a figure
* names its corner.

.subckt residue_amp_core INP INN OUTP OUTN CMS VCAS VBP VTRIM VDDA VSS

* --------------------------------------------------------------------------
* Pair, cascodes and degeneration
* --------------------------------------------------------------------------
* pair: 24u/0.3u at 250 uA a side, small for alpha against 256 fF of DAC
xm1    DN    INP   SP    VSS   sg13_lv_nmos w=24u l=0.3u ng=12 ad=6.96p as=6.96p pd=54.96u ps=54.96u
xm2    DP    INN   SN    VSS   sg13_lv_nmos w=24u l=0.3u ng=12 ad=6.96p as=6.96p pd=54.96u ps=54.96u
* cascodes: about 60 uA each after the bleeders, weak inversion, so they
* need little of the 0.2 V between the pair's drain and the low output peak
xm3    OUTN  VCAS  DN    VSS   sg13_lv_nmos w=48u l=0.2u ng=24 ad=13.92p as=13.92p pd=109.9u ps=109.9u
xm4    OUTP  VCAS  DP    VSS   sg13_lv_nmos w=48u l=0.2u ng=24 ad=13.92p as=13.92p pd=109.9u ps=109.9u

* tails: six units in parallel a side, 250 Ohm, 62 mV at 250 uA
xrtp1   SP     VSS    VSS  rppd w=1u l=5.5u b=0
xrtp2   SP     VSS    VSS  rppd w=1u l=5.5u b=0
xrtp3   SP     VSS    VSS  rppd w=1u l=5.5u b=0
xrtp4   SP     VSS    VSS  rppd w=1u l=5.5u b=0
xrtp5   SP     VSS    VSS  rppd w=1u l=5.5u b=0
xrtp6   SP     VSS    VSS  rppd w=1u l=5.5u b=0
xrtn1   SN     VSS    VSS  rppd w=1u l=5.5u b=0
xrtn2   SN     VSS    VSS  rppd w=1u l=5.5u b=0
xrtn3   SN     VSS    VSS  rppd w=1u l=5.5u b=0
xrtn4   SN     VSS    VSS  rppd w=1u l=5.5u b=0
xrtn5   SN     VSS    VSS  rppd w=1u l=5.5u b=0
xrtn6   SN     VSS    VSS  rppd w=1u l=5.5u b=0
* 2 Rs: one unit, so each side sees Rs || R_T = 185 Ohm
xrs1   SP     SN     VSS  rppd w=1u l=5.5u b=0

* --------------------------------------------------------------------------
* Bleeders and common-mode trims
* --------------------------------------------------------------------------
* They feed the cascode sources, not the outputs. There they take the same
* share of the pair current off RL, with 0.7 V of VSD and behind the
* cascode, so neither their gds nor their drain capacitance reaches the
* output. At the outputs they had set HD3 (-44.7 dBc at ss_1v08_85) and a
* third of tau.
* bleeders: 4 fingers of the bias diode's 6u PMOS, a third of the pair current
xm5    DN    VBP   VDDA  VDDA  sg13_lv_pmos w=24u l=1u ng=4 ad=6.96p as=6.96p pd=50.32u ps=50.32u
xm6    DP    VBP   VDDA  VDDA  sg13_lv_pmos w=24u l=1u ng=4 ad=6.96p as=6.96p pd=50.32u ps=50.32u
* trims: the rest of the pair current, 0 to about 150 uA, set by the
* common-mode loop
xm7    DN    VTRIM VDDA  VDDA  sg13_lv_pmos w=72u l=1u ng=12 ad=20.88p as=20.88p pd=151u ps=151u
xm8    DP    VTRIM VDDA  VDDA  sg13_lv_pmos w=72u l=1u ng=12 ad=20.88p as=20.88p pd=151u ps=151u

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* RL: nine units, 13.3 kOhm, in parallel with the sense string for a
* differential load of six units (8.9 kOhm)
xrlp1   VDDA   LP1    VSS  rppd w=1u l=5.5u b=0
xrlp2   LP1    LP2    VSS  rppd w=1u l=5.5u b=0
xrlp3   LP2    LP3    VSS  rppd w=1u l=5.5u b=0
xrlp4   LP3    LP4    VSS  rppd w=1u l=5.5u b=0
xrlp5   LP4    LP5    VSS  rppd w=1u l=5.5u b=0
xrlp6   LP5    LP6    VSS  rppd w=1u l=5.5u b=0
xrlp7   LP6    LP7    VSS  rppd w=1u l=5.5u b=0
xrlp8   LP7    LP8    VSS  rppd w=1u l=5.5u b=0
xrlp9   LP8    OUTP   VSS  rppd w=1u l=5.5u b=0
xrln1   VDDA   LN1    VSS  rppd w=1u l=5.5u b=0
xrln2   LN1    LN2    VSS  rppd w=1u l=5.5u b=0
xrln3   LN2    LN3    VSS  rppd w=1u l=5.5u b=0
xrln4   LN3    LN4    VSS  rppd w=1u l=5.5u b=0
xrln5   LN4    LN5    VSS  rppd w=1u l=5.5u b=0
xrln6   LN5    LN6    VSS  rppd w=1u l=5.5u b=0
xrln7   LN6    LN7    VSS  rppd w=1u l=5.5u b=0
xrln8   LN7    LN8    VSS  rppd w=1u l=5.5u b=0
xrln9   LN8    OUTN   VSS  rppd w=1u l=5.5u b=0

* common-mode sense: eighteen units a side to CMS, which carries no DC
xrcp1   OUTP   CP1    VSS  rppd w=1u l=5.5u b=0
xrcp2   CP1    CP2    VSS  rppd w=1u l=5.5u b=0
xrcp3   CP2    CP3    VSS  rppd w=1u l=5.5u b=0
xrcp4   CP3    CP4    VSS  rppd w=1u l=5.5u b=0
xrcp5   CP4    CP5    VSS  rppd w=1u l=5.5u b=0
xrcp6   CP5    CP6    VSS  rppd w=1u l=5.5u b=0
xrcp7   CP6    CP7    VSS  rppd w=1u l=5.5u b=0
xrcp8   CP7    CP8    VSS  rppd w=1u l=5.5u b=0
xrcp9   CP8    CP9    VSS  rppd w=1u l=5.5u b=0
xrcp10  CP9    CP10   VSS  rppd w=1u l=5.5u b=0
xrcp11  CP10   CP11   VSS  rppd w=1u l=5.5u b=0
xrcp12  CP11   CP12   VSS  rppd w=1u l=5.5u b=0
xrcp13  CP12   CP13   VSS  rppd w=1u l=5.5u b=0
xrcp14  CP13   CP14   VSS  rppd w=1u l=5.5u b=0
xrcp15  CP14   CP15   VSS  rppd w=1u l=5.5u b=0
xrcp16  CP15   CP16   VSS  rppd w=1u l=5.5u b=0
xrcp17  CP16   CP17   VSS  rppd w=1u l=5.5u b=0
xrcp18  CP17   CMS    VSS  rppd w=1u l=5.5u b=0
xrcn1   OUTN   CN1    VSS  rppd w=1u l=5.5u b=0
xrcn2   CN1    CN2    VSS  rppd w=1u l=5.5u b=0
xrcn3   CN2    CN3    VSS  rppd w=1u l=5.5u b=0
xrcn4   CN3    CN4    VSS  rppd w=1u l=5.5u b=0
xrcn5   CN4    CN5    VSS  rppd w=1u l=5.5u b=0
xrcn6   CN5    CN6    VSS  rppd w=1u l=5.5u b=0
xrcn7   CN6    CN7    VSS  rppd w=1u l=5.5u b=0
xrcn8   CN7    CN8    VSS  rppd w=1u l=5.5u b=0
xrcn9   CN8    CN9    VSS  rppd w=1u l=5.5u b=0
xrcn10  CN9    CN10   VSS  rppd w=1u l=5.5u b=0
xrcn11  CN10   CN11   VSS  rppd w=1u l=5.5u b=0
xrcn12  CN11   CN12   VSS  rppd w=1u l=5.5u b=0
xrcn13  CN12   CN13   VSS  rppd w=1u l=5.5u b=0
xrcn14  CN13   CN14   VSS  rppd w=1u l=5.5u b=0
xrcn15  CN14   CN15   VSS  rppd w=1u l=5.5u b=0
xrcn16  CN15   CN16   VSS  rppd w=1u l=5.5u b=0
xrcn17  CN16   CN17   VSS  rppd w=1u l=5.5u b=0
xrcn18  CN17   CMS    VSS  rppd w=1u l=5.5u b=0

.ends residue_amp_core

* --------------------------------------------------------------------------
* Master of the gain lock
* --------------------------------------------------------------------------
* A quarter of the main amplifier at the same current density, with unit
* counts four times larger. It has no sense string, so its differential
* load is 36 units against four times the main amplifier's 6 (RL || sense),
* and its gain is exactly 1.5 times the main one's by unit counts. Its
* output common mode follows the main one's, because RL drops the same.
.subckt residue_amp_master INP INN OUTP OUTN VCAS VBP VTRIM VDDA VSS
xm1    DN    INP   SP    VSS   sg13_lv_nmos w=6u l=0.3u ng=3 ad=1.74p as=1.74p pd=13.74u ps=13.74u
xm2    DP    INN   SN    VSS   sg13_lv_nmos w=6u l=0.3u ng=3 ad=1.74p as=1.74p pd=13.74u ps=13.74u
xm3    OUTN  VCAS  DN    VSS   sg13_lv_nmos w=12u l=0.2u ng=6 ad=3.48p as=3.48p pd=27.48u ps=27.48u
xm4    OUTP  VCAS  DP    VSS   sg13_lv_nmos w=12u l=0.2u ng=6 ad=3.48p as=3.48p pd=27.48u ps=27.48u
* tails: three strings of two units a side, four times the main ones
xrtpa1   SP     TPA1   VSS  rppd w=1u l=5.5u b=0
xrtpa2   TPA1   VSS    VSS  rppd w=1u l=5.5u b=0
xrtpb1   SP     TPB1   VSS  rppd w=1u l=5.5u b=0
xrtpb2   TPB1   VSS    VSS  rppd w=1u l=5.5u b=0
xrtpc1   SP     TPC1   VSS  rppd w=1u l=5.5u b=0
xrtpc2   TPC1   VSS    VSS  rppd w=1u l=5.5u b=0
xrtna1   SN     TNA1   VSS  rppd w=1u l=5.5u b=0
xrtna2   TNA1   VSS    VSS  rppd w=1u l=5.5u b=0
xrtnb1   SN     TNB1   VSS  rppd w=1u l=5.5u b=0
xrtnb2   TNB1   VSS    VSS  rppd w=1u l=5.5u b=0
xrtnc1   SN     TNC1   VSS  rppd w=1u l=5.5u b=0
xrtnc2   TNC1   VSS    VSS  rppd w=1u l=5.5u b=0
xrs1   SP     SM1    VSS  rppd w=1u l=5.5u b=0
xrs2   SM1    SM2    VSS  rppd w=1u l=5.5u b=0
xrs3   SM2    SM3    VSS  rppd w=1u l=5.5u b=0
xrs4   SM3    SN     VSS  rppd w=1u l=5.5u b=0
* bleeders and trims a quarter of the main ones
xm5    DN    VBP   VDDA  VDDA  sg13_lv_pmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm6    DP    VBP   VDDA  VDDA  sg13_lv_pmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm7    DN    VTRIM VDDA  VDDA  sg13_lv_pmos w=18u l=1u ng=3 ad=5.22p as=5.22p pd=37.74u ps=37.74u
xm8    DP    VTRIM VDDA  VDDA  sg13_lv_pmos w=18u l=1u ng=3 ad=5.22p as=5.22p pd=37.74u ps=37.74u
* RL four times the main amplifier's, so both drop the same voltage
xrlp1   VDDA   LP1    VSS  rppd w=1u l=5.5u b=0
xrlp2   LP1    LP2    VSS  rppd w=1u l=5.5u b=0
xrlp3   LP2    LP3    VSS  rppd w=1u l=5.5u b=0
xrlp4   LP3    LP4    VSS  rppd w=1u l=5.5u b=0
xrlp5   LP4    LP5    VSS  rppd w=1u l=5.5u b=0
xrlp6   LP5    LP6    VSS  rppd w=1u l=5.5u b=0
xrlp7   LP6    LP7    VSS  rppd w=1u l=5.5u b=0
xrlp8   LP7    LP8    VSS  rppd w=1u l=5.5u b=0
xrlp9   LP8    LP9    VSS  rppd w=1u l=5.5u b=0
xrlp10  LP9    LP10   VSS  rppd w=1u l=5.5u b=0
xrlp11  LP10   LP11   VSS  rppd w=1u l=5.5u b=0
xrlp12  LP11   LP12   VSS  rppd w=1u l=5.5u b=0
xrlp13  LP12   LP13   VSS  rppd w=1u l=5.5u b=0
xrlp14  LP13   LP14   VSS  rppd w=1u l=5.5u b=0
xrlp15  LP14   LP15   VSS  rppd w=1u l=5.5u b=0
xrlp16  LP15   LP16   VSS  rppd w=1u l=5.5u b=0
xrlp17  LP16   LP17   VSS  rppd w=1u l=5.5u b=0
xrlp18  LP17   LP18   VSS  rppd w=1u l=5.5u b=0
xrlp19  LP18   LP19   VSS  rppd w=1u l=5.5u b=0
xrlp20  LP19   LP20   VSS  rppd w=1u l=5.5u b=0
xrlp21  LP20   LP21   VSS  rppd w=1u l=5.5u b=0
xrlp22  LP21   LP22   VSS  rppd w=1u l=5.5u b=0
xrlp23  LP22   LP23   VSS  rppd w=1u l=5.5u b=0
xrlp24  LP23   LP24   VSS  rppd w=1u l=5.5u b=0
xrlp25  LP24   LP25   VSS  rppd w=1u l=5.5u b=0
xrlp26  LP25   LP26   VSS  rppd w=1u l=5.5u b=0
xrlp27  LP26   LP27   VSS  rppd w=1u l=5.5u b=0
xrlp28  LP27   LP28   VSS  rppd w=1u l=5.5u b=0
xrlp29  LP28   LP29   VSS  rppd w=1u l=5.5u b=0
xrlp30  LP29   LP30   VSS  rppd w=1u l=5.5u b=0
xrlp31  LP30   LP31   VSS  rppd w=1u l=5.5u b=0
xrlp32  LP31   LP32   VSS  rppd w=1u l=5.5u b=0
xrlp33  LP32   LP33   VSS  rppd w=1u l=5.5u b=0
xrlp34  LP33   LP34   VSS  rppd w=1u l=5.5u b=0
xrlp35  LP34   LP35   VSS  rppd w=1u l=5.5u b=0
xrlp36  LP35   OUTP   VSS  rppd w=1u l=5.5u b=0
xrln1   VDDA   LN1    VSS  rppd w=1u l=5.5u b=0
xrln2   LN1    LN2    VSS  rppd w=1u l=5.5u b=0
xrln3   LN2    LN3    VSS  rppd w=1u l=5.5u b=0
xrln4   LN3    LN4    VSS  rppd w=1u l=5.5u b=0
xrln5   LN4    LN5    VSS  rppd w=1u l=5.5u b=0
xrln6   LN5    LN6    VSS  rppd w=1u l=5.5u b=0
xrln7   LN6    LN7    VSS  rppd w=1u l=5.5u b=0
xrln8   LN7    LN8    VSS  rppd w=1u l=5.5u b=0
xrln9   LN8    LN9    VSS  rppd w=1u l=5.5u b=0
xrln10  LN9    LN10   VSS  rppd w=1u l=5.5u b=0
xrln11  LN10   LN11   VSS  rppd w=1u l=5.5u b=0
xrln12  LN11   LN12   VSS  rppd w=1u l=5.5u b=0
xrln13  LN12   LN13   VSS  rppd w=1u l=5.5u b=0
xrln14  LN13   LN14   VSS  rppd w=1u l=5.5u b=0
xrln15  LN14   LN15   VSS  rppd w=1u l=5.5u b=0
xrln16  LN15   LN16   VSS  rppd w=1u l=5.5u b=0
xrln17  LN16   LN17   VSS  rppd w=1u l=5.5u b=0
xrln18  LN17   LN18   VSS  rppd w=1u l=5.5u b=0
xrln19  LN18   LN19   VSS  rppd w=1u l=5.5u b=0
xrln20  LN19   LN20   VSS  rppd w=1u l=5.5u b=0
xrln21  LN20   LN21   VSS  rppd w=1u l=5.5u b=0
xrln22  LN21   LN22   VSS  rppd w=1u l=5.5u b=0
xrln23  LN22   LN23   VSS  rppd w=1u l=5.5u b=0
xrln24  LN23   LN24   VSS  rppd w=1u l=5.5u b=0
xrln25  LN24   LN25   VSS  rppd w=1u l=5.5u b=0
xrln26  LN25   LN26   VSS  rppd w=1u l=5.5u b=0
xrln27  LN26   LN27   VSS  rppd w=1u l=5.5u b=0
xrln28  LN27   LN28   VSS  rppd w=1u l=5.5u b=0
xrln29  LN28   LN29   VSS  rppd w=1u l=5.5u b=0
xrln30  LN29   LN30   VSS  rppd w=1u l=5.5u b=0
xrln31  LN30   LN31   VSS  rppd w=1u l=5.5u b=0
xrln32  LN31   LN32   VSS  rppd w=1u l=5.5u b=0
xrln33  LN32   LN33   VSS  rppd w=1u l=5.5u b=0
xrln34  LN33   LN34   VSS  rppd w=1u l=5.5u b=0
xrln35  LN34   LN35   VSS  rppd w=1u l=5.5u b=0
xrln36  LN35   OUTN   VSS  rppd w=1u l=5.5u b=0
.ends residue_amp_master

* --------------------------------------------------------------------------
* Error amplifiers
* --------------------------------------------------------------------------
* gain lock: (MOP - MON) against (LTP - LTN). Each pair compares a master
* output with the tap beside it, so at balance both see only the few mV
* between the master's output common mode and the ladder's, and their gm
* mismatch hardly counts.
.subckt residue_amp_lockea MOP MON LTP LTN VLK VBN VDDA VSS
* first stage: each pair degenerated by 70 kOhm, about 0.3 V of linear
* range, so the comparison stays valid while the master's output common
* mode is far from the ladder's, as during start-up
xm1    EA    LTP   S1    VSS   sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm2    Y     MOP   S2    VSS   sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xr1   S1    S2    VSS  rppd w=0.5u l=135u b=0
xm3    EA    MON   S3    VSS   sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm4    Y     LTN   S4    VSS   sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xr2   S3    S4    VSS  rppd w=0.5u l=135u b=0
xm5    S1    VBN   VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm6    S2    VBN   VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm7    S3    VBN   VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm8    S4    VBN   VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm9    EA    EA    VDDA  VDDA  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm10   Y     EA    VDDA  VDDA  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* second stage, for DC gain and an output from rail to rail
xm11   VLK   Y     VDDA  VDDA  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm12   VLK   VBN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* Miller capacitor, the lock's dominant pole far below the clock
xc    Y     VLK   cap_cmim w=14u l=14u
.ends residue_amp_lockea

* output common mode: CMS against VOCM
.subckt residue_amp_cmea CMS VOCM VTRIM VBN VDDA VSS
xm1    EA    CMS   T     VSS   sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm2    VTRIM VOCM  T     VSS   sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm3    T     VBN   VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm4    EA    EA    VDDA  VDDA  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm5    VTRIM EA    VDDA  VDDA  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* dominant pole, well below the output pole of RL with the fine flash
xc    VTRIM VDDA  cap_cmim w=50u l=50u
.ends residue_amp_cmea

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------
* In power-down ra_bias turns off every current of the core and holds VCAS
* low, so no pair conducts; the master's input strings are opened here.
.subckt residue_amp INP INN OUTP OUTN VREFP VREFN VCMI VOCM LTP LTN VBN VBP VCAS VLK PD VDDA VSS
xmain INP INN OUTP OUTN CMS VCAS VBP VTRIM VDDA VSS residue_amp_core
xmaster MIP MIN MOP MON VCAS VBP VTRIM VDDA VSS residue_amp_master
xlock MOP MON LTP LTN VLK VBN VDDA VSS residue_amp_lockea
xcm   CMS VOCM VTRIM VBN VDDA VSS residue_amp_cmea

* master input, VCMI + (VREFP - VCMI) / 30.5 and VCMI + (VREFN - VCMI) / 30.5
* 29.5 units from each reference and one from VCMI put the master's input
* common mode at VCMI + (VCM - VCMI) / 30.5, where ra_bias holds the top
* plates, and its differential input at 16.4 mV. Against the lock's target
* of sixteen fine segments this sets the main amplifier's DC gain near
* 10.65, which with alpha of 0.728 to 0.765 (stage_gain, four corners)
* centres the stage gain on 8. The power-down switches sit at the reference
* ends, 0.2% of the string.
xms1   KP    PD    VREFP VDDA  sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=42.32u ps=42.32u
xdqh1   KP     KPH    VSS  rppd w=1u l=20u b=0
xdqh2   KP     KPH    VSS  rppd w=1u l=20u b=0
xdq1   KPH    DQ1    VSS  rppd w=1u l=20u b=0
xdq2   DQ1    DQ2    VSS  rppd w=1u l=20u b=0
xdq3   DQ2    DQ3    VSS  rppd w=1u l=20u b=0
xdq4   DQ3    DQ4    VSS  rppd w=1u l=20u b=0
xdq5   DQ4    DQ5    VSS  rppd w=1u l=20u b=0
xdq6   DQ5    DQ6    VSS  rppd w=1u l=20u b=0
xdq7   DQ6    DQ7    VSS  rppd w=1u l=20u b=0
xdq8   DQ7    DQ8    VSS  rppd w=1u l=20u b=0
xdq9   DQ8    DQ9    VSS  rppd w=1u l=20u b=0
xdq10  DQ9    DQ10   VSS  rppd w=1u l=20u b=0
xdq11  DQ10   DQ11   VSS  rppd w=1u l=20u b=0
xdq12  DQ11   DQ12   VSS  rppd w=1u l=20u b=0
xdq13  DQ12   DQ13   VSS  rppd w=1u l=20u b=0
xdq14  DQ13   DQ14   VSS  rppd w=1u l=20u b=0
xdq15  DQ14   DQ15   VSS  rppd w=1u l=20u b=0
xdq16  DQ15   DQ16   VSS  rppd w=1u l=20u b=0
xdq17  DQ16   DQ17   VSS  rppd w=1u l=20u b=0
xdq18  DQ17   DQ18   VSS  rppd w=1u l=20u b=0
xdq19  DQ18   DQ19   VSS  rppd w=1u l=20u b=0
xdq20  DQ19   DQ20   VSS  rppd w=1u l=20u b=0
xdq21  DQ20   DQ21   VSS  rppd w=1u l=20u b=0
xdq22  DQ21   DQ22   VSS  rppd w=1u l=20u b=0
xdq23  DQ22   DQ23   VSS  rppd w=1u l=20u b=0
xdq24  DQ23   DQ24   VSS  rppd w=1u l=20u b=0
xdq25  DQ24   DQ25   VSS  rppd w=1u l=20u b=0
xdq26  DQ25   DQ26   VSS  rppd w=1u l=20u b=0
xdq27  DQ26   DQ27   VSS  rppd w=1u l=20u b=0
xdq28  DQ27   DQ28   VSS  rppd w=1u l=20u b=0
xdq29  DQ28   MIP    VSS  rppd w=1u l=20u b=0
xdp1   MIP    VCMI   VSS  rppd w=1u l=20u b=0
xms2   KN    PDB   VREFN VSS   sg13_lv_nmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=42.32u ps=42.32u
xdmh1   KN     KNH    VSS  rppd w=1u l=20u b=0
xdmh2   KN     KNH    VSS  rppd w=1u l=20u b=0
xdm1   KNH    DM1    VSS  rppd w=1u l=20u b=0
xdm2   DM1    DM2    VSS  rppd w=1u l=20u b=0
xdm3   DM2    DM3    VSS  rppd w=1u l=20u b=0
xdm4   DM3    DM4    VSS  rppd w=1u l=20u b=0
xdm5   DM4    DM5    VSS  rppd w=1u l=20u b=0
xdm6   DM5    DM6    VSS  rppd w=1u l=20u b=0
xdm7   DM6    DM7    VSS  rppd w=1u l=20u b=0
xdm8   DM7    DM8    VSS  rppd w=1u l=20u b=0
xdm9   DM8    DM9    VSS  rppd w=1u l=20u b=0
xdm10  DM9    DM10   VSS  rppd w=1u l=20u b=0
xdm11  DM10   DM11   VSS  rppd w=1u l=20u b=0
xdm12  DM11   DM12   VSS  rppd w=1u l=20u b=0
xdm13  DM12   DM13   VSS  rppd w=1u l=20u b=0
xdm14  DM13   DM14   VSS  rppd w=1u l=20u b=0
xdm15  DM14   DM15   VSS  rppd w=1u l=20u b=0
xdm16  DM15   DM16   VSS  rppd w=1u l=20u b=0
xdm17  DM16   DM17   VSS  rppd w=1u l=20u b=0
xdm18  DM17   DM18   VSS  rppd w=1u l=20u b=0
xdm19  DM18   DM19   VSS  rppd w=1u l=20u b=0
xdm20  DM19   DM20   VSS  rppd w=1u l=20u b=0
xdm21  DM20   DM21   VSS  rppd w=1u l=20u b=0
xdm22  DM21   DM22   VSS  rppd w=1u l=20u b=0
xdm23  DM22   DM23   VSS  rppd w=1u l=20u b=0
xdm24  DM23   DM24   VSS  rppd w=1u l=20u b=0
xdm25  DM24   DM25   VSS  rppd w=1u l=20u b=0
xdm26  DM25   DM26   VSS  rppd w=1u l=20u b=0
xdm27  DM26   DM27   VSS  rppd w=1u l=20u b=0
xdm28  DM27   DM28   VSS  rppd w=1u l=20u b=0
xdm29  DM28   MIN    VSS  rppd w=1u l=20u b=0
xdn1   MIN    VCMI   VSS  rppd w=1u l=20u b=0

* power-down
xmi1   PDB   PD    VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmi2   PDB   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp1   VTRIM PDB   VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends residue_amp
