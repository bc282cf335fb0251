* pohreu5_core: the drawn core of Pohreu's 5 GHz variant, the current-reuse LNA for the 5 GHz ISM
* band (5.725 to 5.875 GHz, every row at 5.8 GHz) on IHP SG13G2.
* Ports: IN (after Lg) SRC (to Ls) TANK and TAP (across L1) RFOUT VDD VSS EN, as pohreu_core.
* The same topology, bias block (pohreu_bias), stack current (0.95 mA at tt) and output stage as
* the 2.45 GHz core (circuits/pohreu_core.spice, whose comments give the reasons that both share);
* this file gives the variant's own sizes and why. The three inductors are lumped ind_q10 models
* with Q 10 at 5.8 GHz outside this cell (circuits/pohreu5.spice).
* At 5.8 GHz each femtofarad weighs 2.4 times what it does at 2.45 GHz, and the RF card's fingers
* carry about 2 fF of gate overlap each to source and to drain: M1 is a third of the 2.45 GHz
* core's and M2 half, so that M1's wT/w and the tank's capacitance (M1's drain and Cgd, CC in series
* with M2's gate) leave room for the gain (review R18; python3 -m pohreu.design, its variant
* case). The replicas M1R, M2R (1/8) and MD (1/192 of M2) follow M1 and M2.
* MIMs: the first pin is the top plate (TopMetal1), the second the bottom plate (Metal5).
.subckt pohreu5_core IN SRC TANK TAP RFOUT VDD VSS EN

* --- input stage: inductively degenerated common source ------------------------------------
* CIN: DC block, 1.2 pF, -j23 ohm at 5.8 GHz, 15 times Ct; 0.6 pF (20 um) left the band's S11 at
* ff_hot 2 to 4 dB worse on the schematic.
XCIN G1 IN cap_cmim w=28u l=28u
* M1: 32 um in 8 fingers of 4 um at the stack's 0.95 mA (30 uA/um): gm1 about 11 mS, Cgg about
* 38 fF, so wT/w near 8 at 5.8 GHz; the 2.45 GHz core's 96 um gave wT/w near 3 and S21 6 to 7 dB
* (16 fingers 9 dB) on the schematic at tt with the inductors retuned.
XM1_1 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_2 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_3 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_4 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_5 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_6 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_7 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_8 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* CM: 13.5 fF (3 x 3 um), the least that keeps the published design's capacitor: at 5.8 GHz the
* loop resonates with Lg + Ls of about 6.7 nH, so its reason, a smaller Lg, weighs little, and
* every fF of Ct lowers the input stage's Gm = gm1 / (2 Rs w Ct). 37 fF (5 um) gave 0.6 dB less
* S21 at tt on the schematic.
XCM G1 SRC cap_cmim w=3u l=3u
* Secondary ESD clamp at M1's gate (review R17), as in the 2.45 GHz core, half as wide (20 um
* each, about 22 fF at G1): CIN is half the 2.45 GHz core's, so it hands on about half the strike's
* current, and each fF at G1 costs gain and noise here.
XCL1 CX VDD G1 CX sg13_lv_pmos w=20u l=0.13u ng=5
XCL2 VSS VDD CX VSS sg13_lv_pmos w=20u l=0.13u ng=5
XCL3 G1 VSS VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5
* RB1: feeds VB1 to the gate, as in the 2.45 GHz core (23 kohm of rhigh).
XRB1 VB1 G1 VSS rhigh w=0.5u l=7u

* --- tank at TANK, across the lumped L1 -----------------------------------------------------
* CT: 24 fF (4 x 4 um): the tank's capacitance is mostly the devices' (M1's drain and Cgd, CC with
* M2's gate) at 5.8 GHz; CT only trims it.
XCT TANK TAP cap_cmim w=4u l=4u
* RT: 4 kohm of rppd beside L1's Q-10 loss (about 1.5 kohm) and M1's rds (about 3 kohm): Req
* about 0.8 kohm. 2 kohm gave 1.2 dB less S21 at tt. The loaded Q (about 5) is higher than the
* 2.45 GHz tank's, but the capacitance it holds is the devices', not the MIMs' (+-10 %).
XRT TANK TAP VSS rppd w=1u l=15u

* --- second stage: common source M2, source at TAP (AC ground through CB) -----------------
* CC: 1.35 pF, as the 2.45 GHz core's, about 12 times M2's gate: with L1's loss the larger part of
* Req, the tank's voltage gain grows with CC's share of the divider (0.6 pF gave 0.3 dB less).
* Bottom plate on TANK.
XCC G2 TANK cap_cmim w=30u l=30u
XRB2 VB2 G2 VSS rhigh w=0.5u l=7u
* M2: 96 um in 24 fingers of 4 um, half the 2.45 GHz core's (review R18): its gate, about 0.15 pF
* with Cgd's Miller part, instead of the 2.45 GHz core's 0.3 pF; gm2 about 12 mS. 64 um gave
* 0.2 dB more S21 at tt but left VB2 0.136 V under VDD at ss_cold (budget 0.15 V; 0.164 V here):
* its VGS rises with the density, and TAP follows MD at the same density.
XM2_1 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_2 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_3 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_4 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_5 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_6 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_7 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_8 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_9 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_10 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_11 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_12 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_13 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_14 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_15 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_16 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_17 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_18 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_19 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_20 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_21 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_22 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_23 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_24 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* CB: TAP at AC ground, 9.8 pF as in the 2.45 GHz core (-j2.8 ohm at 5.8 GHz).
XCB1 TAP VSS cap_cmim w=57u l=57u
XCB2 TAP VSS cap_cmim w=57u l=57u

* --- output ---------------------------------------------------------------------------------
* RM: 66 ohm of rppd, as in the 2.45 GHz core: M2's drain load beside the 50 ohm load.
XRM VDD D2 VSS rppd w=4u l=0.75u
* COUT: output DC block, 8.4 pF as in the 2.45 GHz core. 3 pF would do at 5.8 GHz, but it leaves
* |S22| near 1 at 0.1 GHz: |delta| reached 0.978 at ff_cold (limit 1), 0.88 with 8.4 pF.
XCOUT D2 RFOUT cap_cmim w=75u l=75u
* Secondary ESD clamp at M2's drain (review R17), as in the 2.45 GHz core (80 um each, 98 fF at
* D2, -j280 ohm at 5.8 GHz beside RM): COUT is the same 8.4 pF, so D2 receives the same 50 to
* 130 mA of a strike, and the layout's wiring budget for that current (layout/pohreu_core.py)
* refused 40 um (Via1 25 cuts, 10 mA against 13 mA).
XCL4 VDD D2 D2 VDD sg13_lv_pmos w=80u l=0.13u ng=20
XCL5 D2 VSS VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20
* CDEC: supply decoupling, as in the 2.45 GHz core.
XCDEC1 VDD VSS cap_cmim w=57u l=57u
XCDEC2 VDD VSS cap_cmim w=57u l=57u

* --- the stack's replicas, fed by the bias (drawn in M1's and M2's rows) --------------------
* M2R: 1/8 of M2 (3 fingers of 4 um), gate at VB2, its source holding M1R's drain at TAP.
XM2R_1 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_2 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_3 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* M1R: 1/8 of M1, one finger of 4 um (0.52 um2, sigma VT 5.4 mV: the stack current's spread is
* wider than the 2.45 GHz core's, 3.1 mV there; s21_mismatch judges it).
XM1R_1 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* MD: M2's density (1/192 of its width), one 0.5 um finger, a diode from VB2 into the bias's
* rppd resistor (TR).
XMD VB2 VB2 TR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 rfmode=1

* --- bias: the same block as the 2.45 GHz core's --------------------------------------------
XBIAS VDD VSS EN VB1 VB2 TR pohreu_bias
.ends pohreu5_core
