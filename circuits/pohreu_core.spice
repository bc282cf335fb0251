* pohreu_core: the drawn core of Pohreu, the 2.45 GHz current-reuse LNA on IHP SG13G2.
* Ports: IN (after Lg) SRC (to Ls) TANK and TAP (across L1) RFOUT VDD VSS EN.
* DC: VDD -> RM -> M2 -> TAP -> L1 -> TANK -> M1 -> Ls -> VSS, one current (about 1 mA at tt)
* amplified twice: M1 into the tank at TANK, M2 (gate fed from TANK through CC) into RM || 50 ohm.
* The three inductors are lumped ind_q10 models outside this cell (circuits/pohreu.spice).
* Sizes were re-centred over the five locked corners (the runs are named in doc/design-notes.md);
* the design script (python3 -m pohreu.design) gives the first-order values they started from.
* MIMs: the first pin is the top plate (TopMetal1), the second the bottom plate (Metal5, about
* 7 aF/um2 and 27.5 aF/um of edge to substrate); each bottom plate faces the less sensitive node.
.subckt pohreu_core IN SRC TANK TAP RFOUT VDD VSS EN

* --- input stage: inductively degenerated common source ------------------------------------
* CIN: DC block between the pad side (IN) and M1's gate; 2.4 pF, -j27 ohm at 2.45 GHz, counted
* in the series input loop with Lg + Ls (a larger one only costs area). Bottom plate on IN,
* where its 17 fF adds to the pad side's wire instead of to Cgs1 + CM.
XCIN G1 IN cap_cmim w=40u l=40u
* M1: L = 0.13 um (lowest Cgg per gm: the kit's 0.13 um device carries less current per um
* than 0.2 um at the same gm/Id, but per gate area it is the same and Cgd is less); W = 96 um in
* 24 fingers of 4 um; at 0.95 mA gm1 is about 12.6 mS (gm/Id 13), Cgg with overlaps about 0.12 pF.
* The kit's RF device (rfmode=1: gate resistance, NQS channel, substrate network), written one
* finger an instance, as signoff's extraction simulates it: the RF card's per-instance gate
* resistance offset then divides among the fingers in both netlists (doc/design-notes.md).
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
* CM: the gate-source capacitor of the published design; 0.26 pF, with the ESD clamp's 45 fF
* below about 71 % of Ct = Cgs1 + CM + clamp, so Cgs1's process spread moves the input resonance
* little, and Lg stays under 10 nH (0.30 pF before the clamp took 45 fF of it).
XCM G1 SRC cap_cmim w=13u l=13u
* Secondary ESD clamp at M1's gate (review R17): CIN hands a strike on RFIN to G1 (85 % of it,
* 9.8 V at 2 kV without a clamp: benches/esd.sp), against the card's 1.6 V. Two diodes in series
* from G1 to VSS (0.25 V each at G1's 0.5 V bias: off) and one back. Each diode is the p+ or n+
* junction of a MOS whose channel is held off: the PSP card models the junction in forward
* conduction, where the kit's antenna diodes are fitted in reverse only (their series resistance,
* 1.7e5 ohm um2, holds a 100 um2 one to 0.2 mA at 1.2 V; doc/design-notes.md). CIN (2.4 pF)
* passes the pad's edge, about 15 to 40 mA; 40 um each: four times as wide lowered the peak by
* 0.08 V for four times the capacitance. Together 45 fF at G1 (part of CM's 0.30 pF before),
* Q over 1000, and 0.22 uA of leakage at ff_hot (5 mV across RB1).
* XCL1: p+ (G1) into its n-well (CX); XCL2: p+ (CX) into an n-well at VSS. Their gates sit at VDD,
* 0.7 V over their sources: off at 125 C too (gates at their sources leaked 0.8 uA there).
XCL1 CX VDD G1 CX sg13_lv_pmos w=40u l=0.13u ng=10
XCL2 VSS VDD CX VSS sg13_lv_pmos w=40u l=0.13u ng=10
* XCL3: n+ (G1) in the substrate, gate at VSS (a grounded-gate NMOS): carries G1 back up from
* below VSS when the pad falls.
XCL3 G1 VSS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10
* RB1: feeds VB1 to the gate; 23 kohm of rhigh, 460 times the source resistance, so its
* thermal noise current at the gate is small beside the source's.
XRB1 VB1 G1 VSS rhigh w=0.5u l=7u

* --- tank at TANK (node x of the published design), across the lumped L1 (9.4 nH) -----------
* CT: 0.11 pF across L1 (bottom plate on TAP, an AC ground). With M1's drain capacitance, CC's
* bottom plate and the CC-Cgs2 branch the tank resonates above the band on purpose: the series
* input loop's response falls with frequency, so the product of the two peaks in the band (S21
* peak 2.39 GHz at tt, 2.46 GHz at ff_hot, extracted) and stays flat across it. L1 went from 6.8
* to 8.2 nH with CT from 0.26 to 0.11 pF (a higher Req for the gain that the corners lost), then to
* 9.2 nH for the RF mode's extraction and the gates' added wiring, and to 9.4 nH for the ESD
* clamps.
XCT TANK TAP cap_cmim w=8.5u l=8.5u
* RT: 1.6 kohm of rppd beside L1's Q-10 loss (1.4 kohm) and M1's rds (about 0.95 kohm): Req about
* 0.42 kohm, loaded Q about 3.2; RT keeps the gain's spread over the corners under 1 dB. RT and
* RM are rppd like the bias resistor, so their corner moves the gain opposite to gm and cancels.
XRT TANK TAP VSS rppd w=1u l=6u

* --- second stage: common source M2, source at TAP (AC ground through CB) -----------------
* CC: carries the tank voltage to M2's gate; 1.35 pF, about 5 times Cgs2, so little is lost.
* Bottom plate on TANK (10 fF of the tank's 0.3 pF), not on M2's gate behind the divider.
XCC G2 TANK cap_cmim w=30u l=30u
* RB2: feeds VB2 to M2's gate; 23 kohm of rhigh, 70 times Req, so it barely loads the tank.
XRB2 VB2 G2 VSS rhigh w=0.5u l=7u
* M2: W = 192 um in 48 fingers (twice M1): at the same 1 mA its gm/Id is higher (gm2 about
* 16 mS, for gain without a larger Req), and its VGS lower, for headroom at ss_cold with its
* body effect (its source sits at TAP, its body at VSS). RF device, one finger an instance, as M1.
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
XM2_25 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_26 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_27 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_28 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_29 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_30 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_31 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_32 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_33 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_34 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_35 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_36 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_37 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_38 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_39 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_40 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_41 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_42 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_43 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_44 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_45 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_46 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_47 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_48 D2 G2 TAP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* CB: holds TAP at AC ground for M2's source and the tank; 9.8 pF, -j6.7 ohm at 2.45 GHz,
* small beside 1/gm2 (about 65 ohm). Two MIMs of 57 x 57 um: the kit allows 75 x 75 um a device.
XCB1 TAP VSS cap_cmim w=57u l=57u
XCB2 TAP VSS cap_cmim w=57u l=57u

* --- output ---------------------------------------------------------------------------------
* RM: 66 ohm of rppd (the kit adds end resistance), M2's drain load in parallel with the 50 ohm
* load: sets the output match (S22 about -10 dB) and RL = RM || 50 ohm for the gain.
XRM VDD D2 VSS rppd w=4u l=0.75u
* COUT: output DC block; 8.4 pF, -j7.7 ohm at 2.45 GHz (a 2.4 pF one left S22 near -10 dB).
* Bottom plate (50 fF) on RFOUT, the 50 ohm side, not on M2's drain.
XCOUT D2 RFOUT cap_cmim w=75u l=75u
* Secondary ESD clamp at M2's drain (review R17): COUT hands a strike on RFOUT to D2 (4.0 V over
* TAP at 2 kV without a clamp, M2's VDS and VGD against the card's 1.6 V). A diode from D2 to VDD
* (off: D2 sits RM's drop under VDD; its gate at D2 turns its channel on too above VDD) and one
* back from VSS, junctions of MOS as at G1; COUT (8.4 pF) passes about 50 to 130 mA at the pad's
* edge: 80 um each, 98 fF at D2 beside M2's drain.
XCL4 VDD D2 D2 VDD sg13_lv_pmos w=80u l=0.13u ng=20
XCL5 D2 VSS VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20
* CDEC: supply decoupling inside the core, 9.8 pF, so RM's top is at AC ground on chip; two MIMs
* of 57 x 57 um like CB.
XCDEC1 VDD VSS cap_cmim w=57u l=57u
XCDEC2 VDD VSS cap_cmim w=57u l=57u

* --- the stack's replicas, fed by the bias (drawn in M1's and M2's rows) --------------------
* VB1 comes from a 1/8 replica of the stack: M1R under M2R, each at its stack device's finger, L
* and current density, fed by the bias (119 uA at tt) into M2R's drain, which is M1R's gate (VB1).
* M2R: 1/8 of M2 (6 fingers of 4 um), gate at VB2, body at VSS like M2: its source holds M1R's
* drain at TAP. The replicas and MD are RF devices written one finger an instance like M1 and M2:
* the RF card moves a single finger's effective length, so a replica in the other mode would not
* track its stack device in DC.
XM2R_1 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_2 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_3 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_4 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_5 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2R_6 VB1 VB2 TAPR VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* M1R: 1/8 of M1 (3 fingers of 4 um, M1's finger and L), 1.56 um2 (sigma VT 3.1 mV, the main
* term of the stack current's spread; N = 8 holds the bias to its 150 uA budget, N = 6 would
* give about 4 % for 40 uA more). Its gate closes the loop: 45 dB, phase margin 94 deg.
XM1R_1 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1R_2 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1R_3 TAPR VB1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
* MD: M2's density (1/192 of its width), one 1 um finger, a diode from VB2 into the bias's rppd
* resistor (TR): VB2 = I*R + VGS2, so TAP = I*R + 30 mV (MD's narrow-finger offset); TAP sigma
* 10 mV.
XMD VB2 VB2 TR VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1

* --- bias: constant-gm beta multiplier, start-up, enable, the replicas' feeds, VB2's resistor -
XBIAS VDD VSS EN VB1 VB2 TR pohreu_bias
.ends pohreu_core
