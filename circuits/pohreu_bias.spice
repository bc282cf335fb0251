* pohreu_bias: bias of the Pohreu current-reuse LNA.
* Ports: VDD VSS EN VB1 VB2 TR. EN is a static VDD-level CMOS input: high runs the LNA; low turns
* every branch off, pulls VB1 and VB2 to VSS and disables the start-up (leakage only).
* VB1 drives M1's gate through RB1 and sets the stack current; VB2 drives M2's gate through RB2
* and sets the shared node TAP, which splits the supply between M1 and M2. Neither draws DC.
*
* Blocks (figures at tt, 27 C, with the core's M1 96u and M2 192u):
* 1. PTAT: a constant-gm beta multiplier with an rppd resistor, 3.2 uA a branch, I*R 116 mV;
*    its PMOS diode is rail PA.
* 2. CTAT: a VGS/R cell with an rppd resistor, 1.7 uA a branch; its PMOS diode is rail PC.
*    The beta multiplier alone gives a nearly PTAT current (x0.76 at -40 C, x1.43 at 125 C) and
*    0.62 of it at ss_cold; M1 at its density needs x0.93 and x1.23 for constant gm. The first cut
*    summed the two at 62 % PTAT by current; hot and fast (ff_hot: low VT, so a small VGS/R
*    current, and a high rppd) it lost 17 % of gm1 and S21 fell to 7.85 dB. Now 72 % PTAT, with
*    the stack 0.94 mA at tt and 0.73 mA at ss_cold (extracted core).
* 3. VB1: a 1/8 replica of the stack (in the core). M1R under M2R, each at its stack device's finger, L and
*    current density, fed with 27 units of PA and 20 of PC (119 uA) into M2R's drain, which is
*    M1R's gate (VB1): M1R then carries the feed with its drain at the replica's TAP, within
*    40 mV of the stack's TAP (M1's rds makes that matter: about 1 %/10 mV).
*    This works because TAP is low (about 0.3 V): VB1 - TAP leaves M2R above its Vdsat.
* 4. VB2: a diode MD (in the core) at M2's density on an rppd resistor fed with one unit of each rail, so
*    VB2 = I*R + VGS2 and TAP = I*R + 30 mV (MD's narrow-finger offset): 0.29 V at ss_cold
*    (M1 needs Vdsat + 0.1 = 0.24 V; VB2 then sits 0.21 V under VDD), 0.37 V at ss_hot.
* 5. Start-up, in DC: while either rail carries no current, S is high and injects current into
*    both loops, so no zero-current state (of either loop) is a DC solution; running, S is at VSS.
* 6. Enable: an inverter makes ENB; EN gates the rails, the start-up and the gate pull-downs.
* Bias current 136 uA at tt (budget 130 uA: stack/8 and 15 uA for the cells, doc/design-notes.md);
* with EN low the whole LNA (this block, the core, its clamps and the pads' diodes) draws 0.04 uA
* at tt and 1.82 uA at ff_hot (pohreu5: 1.67 uA; sign-off runs at e70c068).
* Stack current spread (kit mismatch, 20 seeds at tt, extracted): sigma 3.9 %, 0.87 to 1.01 mA;
* M1R's 3 mV sigma VT is the main term.
*
* The stack's replicas, M1R and M2R (1/8 of M1 and M2) and MD (1/192 of M2), are the core's
* devices (pohreu_core, pohreu5_core), drawn in M1's and M2's rows: they follow the stack devices
* of each variant, and this block, the same for both, feeds them. The replica pair hangs from VB1
* (M2R's drain, M1R's gate) and MD from VB2 into TR (the rppd resistor below).
* Matched groups are separate instances (copies made with m share one mismatch draw in the kit).
* sigma VT: sg13_lv_nmos 3.9 mV/sqrt(W*L/um2), sg13_lv_pmos 2.2 mV/sqrt(W*L/um2).
.subckt pohreu_bias VDD VSS EN VB1 VB2 TR

* --- enable: ENB = not EN (static CMOS, no DC current) -------------------------------------
* PMOS twice the NMOS's width: a switching threshold near mid-rail.
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- 1. PTAT: constant-gm beta multiplier ---------------------------------------------------
* K = 8 units of 4u/4u (W/L 1): moderate inversion at 3.2 uA, so I*R is 116 mV (weak inversion
* would need K near 24); 16 um2 a unit, sigma VT 1.0 mV beside 116 mV: PTAT current spread 1.6 %.
* Diode side, one unit:
XMNA NB NB VSS VSS sg13_lv_nmos w=4u l=4u
* Resistor side, eight units as separate instances (drawn interdigitated around XMNA):
XMNB1 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB2 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB3 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB4 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB5 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB6 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB7 PA NB NR VSS sg13_lv_nmos w=4u l=4u
XMNB8 PA NB NR VSS sg13_lv_nmos w=4u l=4u
* 36 kohm of rppd (not rhigh: +170 ppm/K and +-10 % against -2300 ppm/K and +-25 %), 1 um wide
* for matching; it sets 3.2 uA at tt.
XRBM NR VSS VSS rppd w=1u l=140u
* PMOS unit 8u/1u (W/L 8), the same in both rails: Vdsat 0.11 V at ss_cold, 0.17 V at ss_hot,
* so one unit can feed VB2 at 0.2 V under VDD; 8 um2 (sigma VT 0.8 mV) for the mirrors.
* Rail A diode, and its 1:1 copy into the diode side:
XMPA PA PA VDD VDD sg13_lv_pmos w=8u l=1u
XMPB NB PA VDD VDD sg13_lv_pmos w=8u l=1u
* EN low: rail A pulled to VDD (off) and NB to VSS.
XMEA PA EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMEB NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- 2. CTAT: VGS/R cell ------------------------------------------------------------------
* MC1's VGS (weak inversion: 0.26 V at tt, 0.34 V at ss_cold, falling about 0.8 mV/K) sits across
* RC through the follower MC2; the PMOS mirror returns RC's current to MC1. The positive loop
* through RC has a gain of 1/(gm1*RC), under 1, so the cell settles; the start-up leaves it.
* MC1: 8 um2, sigma VT 1.4 mV beside 0.26 V (0.7 % current spread).
XMC1 D1 G VSS VSS sg13_lv_nmos w=4u l=2u
* 156 kohm of rppd: 1.7 uA at tt.
XRC G VSS VSS rppd w=0.5u l=300u
* MC2: W/L 4, weak inversion, so D1 = VGS1 + VGS2 stays 0.35 V under VDD at ss_cold.
XMC2 PC D1 G VSS sg13_lv_nmos w=4u l=1u
* Rail C diode and its 1:1 copy into MC1 (the same unit as rail A):
XMPC2 PC PC VDD VDD sg13_lv_pmos w=8u l=1u
XMPC1 D1 PC VDD VDD sg13_lv_pmos w=8u l=1u
* EN low: rail C pulled to VDD (off) and D1 to VSS (MC2 off).
XMEC PC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMED D1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- 5. start-up (acts in DC, gated by EN) ---------------------------------------------------
* SA (SC) is high only while rail A (C) carries current: a half-unit copy of the rail (up to
* 1.6 uA) against a long, narrow pull-down (0.2 uA, the start-up's only cost while running; a
* 20 um one drew 1 uA). S = NAND(SA, SC).
XMSA SA PA VDD VDD sg13_lv_pmos w=4u l=1u
XMSWA SA VDD VSS VSS sg13_lv_nmos w=0.15u l=100u
XMSC SC PC VDD VDD sg13_lv_pmos w=4u l=1u
XMSWC SC VDD VSS VSS sg13_lv_nmos w=0.15u l=100u
XMS1 S SA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS2 S SC VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS3 S SA SX VSS sg13_lv_nmos w=0.5u l=0.13u
XMS4 SX SC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Kicks, each in series with an EN-gated switch: S high draws rail A's diode into NB (both sides
* of the beta multiplier turn on) and pulls rail C's diode down. Running, S is at VSS and their
* VGS is 0 V or below; L 0.5 um keeps the kick moderate.
XMKA PA S KA VSS sg13_lv_nmos w=0.5u l=0.5u
XMKA2 KA EN NB VSS sg13_lv_nmos w=0.5u l=0.13u
XMKC PC S KC VSS sg13_lv_nmos w=0.5u l=0.5u
XMKC2 KC EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- 3. VB1: replica of the stack, 1/8 --------------------------------------------------------
* Feed: 27 units of rail A (86 uA at tt, the PTAT part) and 20 of rail C (33 uA, the CTAT part):
* the stack at 0.95 mA for 1.3 mW at tt (1.06 mA and 1.45 mW before; the cold corners need no
* current floor for compression, doc/design-notes.md).
XMRA VB1 PA VDD VDD sg13_lv_pmos w=216u l=1u ng=27
XMRC VB1 PC VDD VDD sg13_lv_pmos w=160u l=1u ng=20
* EN low: VB1 at VSS.
XMEV1 VB1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 1 pF: the replica loop's unity gain near 200 MHz, far below the band (1.2 GHz without it).
XCV1 VB1 VSS cap_cmim w=26u l=26u

* --- 4. VB2: a diode at M2's density on an rppd resistor --------------------------------------
* Feed: one unit of each rail (4.9 uA at tt), so TAP rises mildly with temperature, as M1's
* Vdsat does.
XMBA VB2 PA VDD VDD sg13_lv_pmos w=8u l=1u
XMBC VB2 PC VDD VDD sg13_lv_pmos w=8u l=1u
* 62 kohm of rppd: TAP 0.29 V at ss_cold, 0.33 V at tt, 0.37 V at ss_hot.
XRT TR VSS VSS rppd w=0.5u l=120u
* EN low: VB2 at VSS.
XMEV2 VB2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 1 pF: VB2 quiet at RF (MD alone is about 17 kohm).
XCV2 VB2 VSS cap_cmim w=26u l=26u

.ends pohreu_bias
