* pohreu5_core: the drawn core of Pohreu's 5 GHz variant, the current-reuse LNA for the 5 GHz ISM
* band (5.725 to 5.875 GHz, every row at 5.8 GHz) on IHP SG13G2.
* Ports: IN (after Lg) SRC (to Ls) TANK and TAP (across L1) RFOUT VDD VSS EN, as pohreu_core.
* The same topology, M1, bias block (pohreu_bias) and output stage as the 2.45 GHz core
* (circuits/pohreu_core.spice, whose comments give the reasons shared by both); this file gives
* the variant's own sizes and why. The three inductors are lumped ind_q10 models with Q 10 at
* 5.8 GHz outside this cell (circuits/pohreu5.spice).
* At 5.8 GHz each femtofarad weighs 2.4 times what it does at 2.45 GHz: M2 is half the 2.45 GHz
* core's, so that the tank's capacitance (M1's drain, CC in series with Cgs2, the wiring) leaves
* room for a Req that gives the gain (review R18; python3 -m pohreu.design, its variant case).
* MIMs: the first pin is the top plate (TopMetal1), the second the bottom plate (Metal5).
.subckt pohreu5_core IN SRC TANK TAP RFOUT VDD VSS EN

* --- input stage: inductively degenerated common source ------------------------------------
* CIN: DC block, 1.2 pF, -j23 ohm at 5.8 GHz: seven times Ct, so the loop hardly sees it, and half
* the 2.45 GHz core's bottom plate (9 fF) on IN.
XCIN G1 IN cap_cmim w=28u l=28u
* M1: as the 2.45 GHz core's (96 um in 24 fingers of 4 um, 0.95 mA, gm1 about 12.6 mS): its Cgg
* (about 0.13 pF with G1's wiring) is most of Ct here, and the replica M1R and the bias follow it
* unchanged.
XM1_1 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_2 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_3 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_4 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_5 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_6 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_7 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_8 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_9 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_10 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_11 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_12 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_13 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_14 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_15 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_16 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_17 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_18 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_19 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_20 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_21 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_22 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_23 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_24 TANK G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* CM: 37 fF (5 x 5 um). At 5.8 GHz the loop resonates with about 4.5 nH in all, so the published
* reason for CM, a smaller Lg, weighs little; a large CM would lower wT/w (gm1 / w Ct) and the gain
* of the input loop. It is kept small, part of Ct with the clamp, for the same layout.
XCM G1 SRC cap_cmim w=5u l=5u
* Secondary ESD clamp at M1's gate (review R17), as in the 2.45 GHz core, half as wide (20 um
* each, about 22 fF at G1): CIN is half the 2.45 GHz core's, so it hands on about half the strike's
* current, and each fF at G1 costs gain and noise here.
XCL1 CX VDD G1 CX sg13_lv_pmos w=20u l=0.13u ng=5
XCL2 VSS VDD CX VSS sg13_lv_pmos w=20u l=0.13u ng=5
XCL3 G1 VSS VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5
* RB1: feeds VB1 to the gate, as in the 2.45 GHz core (23 kohm of rhigh).
XRB1 VB1 G1 VSS rhigh w=0.5u l=7u

* --- tank at TANK, across the lumped L1 -----------------------------------------------------
* CT: 24 fF (4 x 4 um): the tank's capacitance is mostly the devices' (M1's drain, CC with Cgs2)
* at 5.8 GHz; CT only trims it.
XCT TANK TAP cap_cmim w=4u l=4u
* RT: 2 kohm of rppd beside L1's Q-10 loss and M1's rds: Req about 0.45 kohm, loaded Q near 3.
XRT TANK TAP VSS rppd w=1u l=7.5u

* --- second stage: common source M2, source at TAP (AC ground through CB) -----------------
* CC: 0.6 pF, five times Cgs2 (M2 at 96 um); bottom plate on TANK.
XCC G2 TANK cap_cmim w=20u l=20u
XRB2 VB2 G2 VSS rhigh w=0.5u l=7u
* M2: 96 um in 24 fingers of 4 um, half the 2.45 GHz core's (review R18): Cgs2 about 0.12 pF, so
* the CC-Cgs2 branch puts about 0.1 pF on the tank instead of 0.2 pF; at the same 0.95 mA gm2 is
* about 12.6 mS. Its VGS rises with the density; TAP follows MD at the same density.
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
* COUT: output DC block, 3.0 pF, -j9 ohm at 5.8 GHz; its bottom plate (about 20 fF) on RFOUT.
XCOUT D2 RFOUT cap_cmim w=45u l=45u
* Secondary ESD clamp at M2's drain (review R17), as in the 2.45 GHz core, half as wide (40 um
* each): COUT is about a third of the 2.45 GHz core's.
XCL4 VDD D2 D2 VDD sg13_lv_pmos w=40u l=0.13u ng=10
XCL5 D2 VSS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10
* CDEC: supply decoupling, as in the 2.45 GHz core.
XCDEC1 VDD VSS cap_cmim w=57u l=57u
XCDEC2 VDD VSS cap_cmim w=57u l=57u

* --- the stack's replicas, fed by the bias (drawn in M1's and M2's rows) --------------------
* M2R: 1/8 of M2 (3 fingers of 4 um), gate at VB2, its source holding M1R's drain at TAP.
XM2R_1 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_2 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_3 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* M1R: 1/8 of M1 (3 fingers of 4 um), as in the 2.45 GHz core.
XM1R_1 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1R_2 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1R_3 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* MD: M2's density (1/192 of its width), one 0.5 um finger, a diode from VB2 into the bias's rppd
* resistor (TR).
XMD VB2 VB2 TR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 rfmode=1

* --- bias: the same block as the 2.45 GHz core's --------------------------------------------
XBIAS VDD VSS EN VB1 VB2 TR pohreu_bias
.ends pohreu5_core
