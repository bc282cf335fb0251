# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2, datasheet

Pohreu is a low-noise amplifier for the 2.4 GHz ISM band (2.40 to 2.4835 GHz) of an industrial
sensor node's radio on IHP SG13G2, with the kit's 1.2 V devices (sg13_lv; the two amplifying
devices in the kit's RF mode). It gives about 11 dB of gain from about 1.3 mW, from a 1.08 to
1.32 V supply and from -40 to 125 C, with its input and output matched to 50 ohm. Two
common-source stages share one DC current of about 0.94 mA: an
inductively degenerated input stage with a gate-source capacitor (CM) into an LC tank, and a
second stage stacked on the first, into an rppd resistor that matches the output. A constant-gm
bias with a DC start-up sets the current. There is no logic and no trim: every figure below is
untrimmed. It carries a published 0.18 um, 1 V design into SG13G2 (section "What changed").

Figures are marked **extracted** (the drawn core, `build/gds/pohreu_core.gds`, extracted with
capacitance only, simulated inside the lumped inductors and their wire loads), **schematic** (the
same benches on the circuit files), or **model** (the Verilog-A model, `model/pohreu.va`). Each
names its run, by the letters of the list under Results.

## Pins and ports

The IP is `pohreu` (`circuits/pohreu.spice`): the drawn core `pohreu_core` inside three lumped
inductors that the user provides (the kit has no inductor model; each is an ideal inductor with
the series loss of Q = 10 at 2.45 GHz in every figure here).

| pin | direction | what it is |
|---|---|---|
| RFIN | input | RF input, 50 ohm; to the core's IN through Lg (8.7 nH); DC-blocked inside (CIN) |
| RFOUT | output | RF output, 50 ohm, DC-blocked inside (COUT); drives a 50 ohm load |
| VDD | supply | 1.08 to 1.32 V (1.2 V typical); 1.08 mA at tt, enabled |
| VSS | ground | ground and substrate. Every figure here has VSS at the ground of the 50 ohm source and load, with no inductance between them. The input stage's degeneration and the output's return share VSS, so inductance there (a bond wire) feeds the output back into the input and can make the LNA oscillate: give VSS a low-inductance connection to the RF ground (many down-bonds, an exposed pad or flip-chip) |
| EN | input | static CMOS level at VDD: high runs the LNA; low holds the bias off (both gates at VSS), and the LNA draws leakage only (0.04 uA at tt, 1.82 uA at ff_hot, run S) |

The drawn core `pohreu_core` (`layout/pohreu_core.py`, 300 x 240 um, 0.072 mm2 without pads or
inductors) has the ports below; the three inductors and the routes to them and to the pads are
outside it (their wire loads are in `circuits/pohreu.spice`).

| core port | edge | connects to |
|---|---|---|
| IN | left | Lg's core end (Lg's other end is RFIN) |
| SRC | left | Ls (2.6 nH) to VSS: M1's source degeneration |
| TANK, TAP | top | the two ends of L1 (9.4 nH), the tank; DC flows through L1 from TAP to TANK |
| RFOUT | right | the RFOUT pad |
| VDD, VSS, EN | bottom | supply, ground, enable |

The RF pins are pads, `pohreu_pad` (`layout/pohreu_pad.py`, 110 x 80 um each): the kit's 80 um
octagonal bondpad on TopMetal2 alone, with the kit's diodevdd_2kv to VDD and diodevss_2kv from
VSS on TopMetal1 VDD and VSS rails, wired for the 1.33 A of a 2 kV human-body strike. Each loads
its pin with about 117 fF at tt: 62.7 fF of wiring (Magic; 25.4 fF of it the bondpad) and 54.7 fF
of junction (the kit's models at the pin's 0 V bias). Every figure below has both pads drawn and
extracted, and the match (Lg, L1) is set through them. Behind CIN and COUT the core holds
secondary ESD clamps (section ESD).

Operating range: supply 1.08 to 1.32 V, junction temperature -40 to 125 C; the five locked
corners below span it (process tt, ss, ff; resistors and MIMs each at their own extremes).
Start-up: the bias starts from a 0 to VDD ramp whether EN rises with VDD or later (review R8).

## Results

Runs: **S** is the sign-off run `signoff run signoff/pohreu.toml` (as `.ci/run` calls it) at
commit 2ae2b0d, SIGNOFF PASS; **C** the core's run `signoff run signoff/pohreu_core.toml` and
**F** the pad's `signoff run signoff/pohreu_pad.toml`, both at 2ae2b0d, SIGNOFF PASS;
**P** `make compression`; **M** `make mismatch-ff-hot`; **X** `make crossings`;
**K** `signoff sim signoff/pohreu.toml sparam noise supply --schematic --samples 0`;
**T** `make gm-temp`; **E** `make sensitivity`; **A** `make antenna`; **D** `make esd`, all at
2ae2b0d (E and T with this document's edits uncommitted, which their titles show as
2ae2b0d-dirty); **G** `make ygate` and `make bracket`, run before the pads and clamps (at the
re-centring, see `doc/design-notes.md`) and not since. All at 2.45 GHz with 50 ohm ports unless
said; every extracted figure has the core and both RF pads drawn and extracted.

Corners (locked): tt 1.2 V 27 C; ss_hot 1.08 V 125 C (res, cap wcs); ss_cold 1.08 V -40 C (res,
cap wcs); ff_cold 1.32 V -40 C (res, cap bcs); ff_hot 1.08 V 125 C (res wcs, cap bcs).

| row (limit) | kind | run | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21 (8 to 14 dB) | extracted | S | 10.99 | 10.57 | 10.56 | 11.05 | 9.67 |
| S21 (not the judged netlist: below) | schematic | K | 9.79 | 9.35 | 8.99 | 9.84 | 8.94 |
| S21 spread over corners (at most 4 dB) | extracted | S | 1.38 | | | | |
| noise figure (at most 5 dB; stretch 3.5 at tt) | extracted | S | 2.67 | 3.42 | 2.29 | 2.16 | 3.50 |
| S11, worst in the band (at most -8 dB) | extracted | S | -17.40 | -13.92 | -12.85 | -18.99 | -12.54 |
| S11 at 2.45 GHz (stretch: at most -12 dB at tt) | extracted | S | -19.96 | -15.73 | -14.54 | -25.83 | -15.82 |
| Rollett K, least, 0.1 to 20 GHz (above 1) | extracted | S | 10.34 | 10.43 | 10.37 | 11.00 | 10.43 |
| abs(delta), greatest, 0.1 to 20 GHz (below 1) | extracted | S | 0.861 | 0.844 | 0.847 | 0.886 | 0.877 |
| supply power (at most 2.6 mW at tt) | extracted | S | 1.29 | 1.24 | 0.90 | 1.40 | 1.13 |
| supply power | schematic | K | 1.31 | | | | |
| stack current after a supply ramp (at least 0.3 mA) | extracted | S | 0.940 | 1.003 | 0.725 | 0.926 | 0.913 |
| input P1dB (at least -40 dBm) | model | S | -30.93 | -29.76 | -31.85 | -31.21 | -30.01 |
| input P1dB of the transistors (no row) | extracted | P | -30.83 | -29.69 | -31.84 | -31.06 | -29.98 |
| model S21 against the transistors' (at most 0.7 dB) | model | S | 0.025 | 0.024 | 0.013 | 0.023 | 0.037 |
| IIP3 of the model's cubic (no row) | model | S | -21.50 | -20.24 | -22.50 | -21.79 | -20.51 |
| S12 (no row) | extracted | S | -38.89 | -38.70 | -38.66 | -39.37 | -38.10 |
| S22 (no row) | extracted | S | -8.38 | -8.23 | -8.24 | -8.60 | -8.00 |
| S21 peak (GHz, no row) | extracted | S | 2.387 | 2.369 | 2.336 | 2.402 | 2.457 |
| S21 (s21_core: the core extracted, the pads' schematic) | extracted | C | 11.04 | 10.61 | 10.59 | 11.12 | 9.76 |
| S21 (s21_pad: the core and the pads extracted) | extracted | F | 10.99 | 10.57 | 10.56 | 11.05 | 9.67 |

Mismatch (the kit's mismatch models, 20 fixed seeds, extracted): at tt (run S) S21 from 10.44 to
11.35 dB, sigma 0.24 dB; at ff_hot (run M) from 9.13 to 10.00 dB, sigma 0.23 dB. Every sample is
within 8 to 14 dB (8.5 dB or more was aimed at).

The 20 crossings of the specification's ranges beyond the corners (run X: ss and ff with the
resistors and MIMs at each other extreme, sf and fs, tt at 1.08 and 1.32 V, ff at 1.08 V hot and
cold) meet every row; the least S21 is 9.51 dB (ff, 1.08 V, 125 C, res and cap wcs), the worst
band S11 -12.21 dB; the table is in `doc/design-notes.md`.

Not in the specification, but expected by a user: S22 is -8.0 to -8.6 dB. The output is matched
by RM beside M2's drain capacitance, and the RFOUT pad (about 117 fF) and the output's ESD clamp
(98 fF and 34 fF of its wiring) add about 250 fF across it: S22 was -9.7 to -10.5 dB before them.
A system that needs a better output match adds a shunt inductor at RFOUT (about 17 nH resonates
250 fF at 2.45 GHz) or its own matching network (not simulated here). The leakage with EN low is 0.04 uA at tt and
1.82 uA at ff_hot (the clamps and the pads' diodes at 125 C). The schematic view (run K) writes
M1 and M2 one finger an instance as the extraction does, but with the kit's pre-layout setting
its RF card gives each single finger more gate capacitance (31 % over the device in its plain
mode, against 20 % for the extraction's fingers with their wiring: `make ygate`), so its S21
peak sits at 2.27 GHz (2.39 GHz extracted), its band S11 at ss_cold is -8.75 dB and at ss_hot
-9.55 dB: use the extracted view for tuning; every figure judged here is extracted.

Layout checks (runs C and F): the kit's DRC deck `ihp-sg13g2.drc` with its recommended rules and
its maximal deck `sg13g2_maximal.drc` (as signoff runs them) find no error on the core or the
pad; LVS matches (the pad by the kit's KLayout deck, which extracts the ESD diodes). Density
rules were not run: the fill is the chip's, not the core's. signoff runs no antenna rules; the
kit's antenna deck (run A) finds no violation on either. The project's rule script (`make test`)
finds no MIM over a device or resistor, and counts every current path of the stack and every
MIM-plate-to-gate path at 0.08 to 0.73 ohm by its via cuts at the kit's LEF figures (metal taken
as ideal), every cut at 5 % of its half DC limit or less at 1.2 mA.

![S21 and S11 at the five corners, extracted](sparam.png)
![noise figure at the five corners, extracted](nf.png)
![gain compression of the model against the transistors, tt](compression.png)

## What changed from the published design, and why

The published design is a 2.45 GHz current-reuse LNA in 0.18 um CMOS at 1 V (Journal of
Integrated Circuits and Systems, 2013, vol. 8 no. 1, pp. 32-42; the copy at hand begins at its
abstract and carries no title line, so it is cited here by journal and section). Its section III,
"Current Reuse Low Power LNA", gives the topology and the design equations (input impedance (18),
voltage and power gain (20) to (22)) and, in "B. Low Power LNA Design", the design point; its
section IV, "Results", the simulated and measured figures and Table I ("Low Power LNAs
performance comparison"); its section IV.A, "Discussion", why the measured gain came in 5 dB
under the simulation.

| | published (section III, IV) | Pohreu | why |
|---|---|---|---|
| supply | 1 V | 1.2 V typical, 1.08 to 1.32 V | SG13G2's sg13_lv devices are 1.2 V devices; at 1.08 V and -40 C the two stacked devices each keep VDS of Vdsat + 0.1 V or more |
| devices | 0.18 um, gm1 = gm2 = 15 mS at 1 mA | 0.13 um; M1 96 um (24 x 4 um), M2 192 um (48 x 4 um), both in the kit's RF mode; gm1 12.4 mS and gm2 15.0 mS at tt (extracted, run G), gm1 10.7 to 11.8 mS and gm2 12.9 to 14.2 mS at ss and ff from -40 to 125 C (schematic, run T) | at SG13G2's density the 0.13 um device gives the least gate capacitance per mS; M2 twice M1 gives more gm2 at the same current and less VGS for headroom (M2's body is at VSS, its source at TAP) |
| stack current, power | 1 mA, 1.1 mW | 0.94 mA, 1.29 mW at tt (0.73 mA at ss_cold) | the specification's "about 1.3 mW" at 1.2 V: the stack 0.95 mA and the bias 0.13 mA aimed at; the input P1dB stays inside its -37 dBm budget at every corner from each corner's own current (-31.9 dBm at ss_cold, model, run S), so no corner needs a current floor |
| CM (gate-source capacitor) | 0.4 pF with Cgs1 = 50 fF, Ls = 2 nH | 0.26 pF (cap_cmim 13 x 13 um) beside the G1 clamp's 45 fF (0.30 pF, 14 x 14 um, before the clamp), 71 % of Cgs1 + CM with it; Ls 2.6 nH, Lg 8.7 nH | a larger CM share keeps Cgs1's corner spread out of the input resonance; the design script's NF against CM (`doc/nf_vs_cm.png`) is flat within 0.1 dB from its optimum (0.17 pF) to there, and Lg stays under 10 nH |
| tank at the shared node | L1 with Req = 333 ohm (rds 1 kohm beside a 500 ohm tank loss) | L1 9.4 nH with CT 0.11 pF and RT 1.6 kohm (rppd): Req about 0.42 kohm, loaded Q about 3.2 | without CT, L1 resonating the device capacitance alone would be near 25 nH with S21 above 20 dB (review R1); RT and RM in rppd like the bias resistor, so the resistor corner moves gain opposite to gm and cancels |
| output | RM to match | RM 66 ohm (rppd) and COUT 8.4 pF | |
| bias | not given (gain fell with gm 1.14 times low: section IV.A) | constant-gm beta multiplier (rppd) summed with a VGS/R current, 72 % PTAT, fed through a 1/8 replica of the stack to M1's gate; TAP from a diode at M2's density | holds gm1 within -3.1 to +0.0 % of its 27 C value from -40 to 125 C at ff and -2.0 to +0.0 % at ss (run T, plot below; -2.7 to +0.5 % at ff before the ESD clamps, whose leakage at 125 C lowers it): the published LNA lost 1.8 dB of its gain to a transconductance 1.14 times low |
| RF devices and drawing | not given | M1, M2 and their bias replicas in the kit's RF mode (rfmode=1: gate resistance, non-quasi-static channel, substrate network), written one finger an instance as the extraction simulates them; every finger's gate contacted at both ends, a substrate ring round each row; every current path of the stack and every MIM-plate-to-gate path 1 ohm or less by its via cuts | the kit's RF card gives each instance about 40 ohm of gate resistance whatever its fingers: one 24-finger M1 shows 42.7 ohm, the 24 fingers 4.65 ohm (run G); one instance each costs 1.3 to 2.0 dB of S21 (run G) |

![gm1 and S21 against temperature at ss and ff](gm_temp.png)

## Against the published figures

| figure | published, simulated (Table I and section IV unless said) | published, measured (Table I and section IV) | Pohreu, extracted, tt (runs S, P) | Pohreu, worst of five corners (run S) |
|---|---|---|---|---|
| S21 | about 10.6 dB (Monte Carlo mean 10.85 dB, section IV.A) | 5.6 dB (section IV) | 10.99 dB | 9.67 dB (ff_hot) |
| NF | 2.8 dB | 4.8 dB | 2.67 dB | 3.50 dB (ff_hot) |
| S11 at 2.45 GHz | -15.5 dB | -10.5 dB | -19.96 dB | -14.54 dB (ss_cold); in the band -12.54 dB (ff_hot) |
| S12 | -38.8 dB | -25.5 dB | -38.89 dB | -38.10 dB (ff_hot) |
| S22 | not given in the copy at hand | below -15 dB | -8.38 dB | -8.00 dB (ff_hot) |
| input P1dB | about -31 dBm (7 dB under the measured, section IV) | -23.9 dBm (section IV) | -30.93 dBm (model); -30.83 dBm (transistors) | -31.85 dBm (model, ss_cold) |
| IIP3 | not given | about -14.2 dBm (estimated from P1dB, section IV) | -21.50 dBm (model, cubic: P1dB + 9.6 dB) | -22.50 dBm (model, ss_cold) |
| supply power | 1.1 mW at 1 V | 1.1 mW | 1.29 mW at 1.2 V | 1.40 mW (ff_cold, 1.32 V) |
| area | 0.95 mm2 (Table I, with its on-chip inductors and pads, as read from a garbled copy) | | 0.072 mm2 core, 0.0088 mm2 each RF pad (inductors outside) | |

The second published design at hand, an inductively degenerated cascode LNA in 0.18 um CMOS at
2.4 GHz (simulated only: S21 18.82 dB, NF 1.99 dB, in its abstract), trades about twice
Pohreu's gain and lower noise for its own power; it is cited only as the alternative topology.

## Sensitivity to the lumped inductors

S21 at 2.45 GHz and the worst S11 in the band with each inductor 5 % off, one at a time
(run E, extracted; each inductor's Q-10 loss scales with it):

S21 at 2.45 GHz and the worst S11 from 2.40 to 2.4835 GHz, extracted core, one inductor changed at a time (its Q-10 loss scales with it); 2ae2b0d-dirty

| inductor | change | corner | S21 dB | delta S21 dB | S11 band dB |
|---|---|---|---|---|---|
| none | 0 % | tt | 10.99 | +0.00 | -17.40 |
| none | 0 % | ff_hot | 9.66 | +0.00 | -12.54 |
| Lg (8.7 nH) | -5 % | tt | 11.07 | +0.08 | -16.88 |
| Lg (8.7 nH) | -5 % | ff_hot | 9.65 | -0.01 | -10.51 |
| Lg (8.7 nH) | +5 % | tt | 10.86 | -0.13 | -14.14 |
| Lg (8.7 nH) | +5 % | ff_hot | 9.63 | -0.04 | -14.88 |
| Ls (2.6 nH) | -5 % | tt | 11.12 | +0.14 | -16.84 |
| Ls (2.6 nH) | -5 % | ff_hot | 9.80 | +0.13 | -12.09 |
| Ls (2.6 nH) | +5 % | tt | 10.85 | -0.14 | -17.91 |
| Ls (2.6 nH) | +5 % | ff_hot | 9.53 | -0.13 | -12.97 |
| L1 (9.4 nH) | -5 % | tt | 10.86 | -0.12 | -17.49 |
| L1 (9.4 nH) | -5 % | ff_hot | 9.39 | -0.28 | -11.17 |
| L1 (9.4 nH) | +5 % | tt | 10.98 | -0.01 | -16.48 |
| L1 (9.4 nH) | +5 % | ff_hot | 9.79 | +0.12 | -14.29 |

The input inductors move the band's S11 most (Lg 5 % low leaves -10.51 dB at ff_hot); L1 moves
S21 most (L1 5 % low: -0.28 dB at ff_hot). Every case meets S21 of 8 dB and S11 of -8 dB.

## Views

| view | where | made by |
|---|---|---|
| SPICE, schematic | `circuits/pohreu.spice` (top, with the inductors, pads and wire loads), `circuits/pohreu_core.spice`, `circuits/pohreu_bias.spice`, `circuits/pohreu_pad.spice`, `circuits/ind_q10.spice` | hand-written |
| SPICE, extracted | `build/signoff/pohreu_core/netlists/pohreu_core.spice` (Magic's extraction, capacitance only; not committed); the pad's own, `build/extracted_own/pohreu_pad.spice` (the kit's LVS deck's diodes and Magic's wiring capacitance; not committed) | `signoff run signoff/pohreu_core.toml`, or `signoff extract signoff/pohreu_core.toml pohreu_core` (`build/extracted/`); `make gds` for the pad |
| GDS | `build/gds/pohreu_core.gds`, `build/gds/pohreu_pad.gds` (not committed) | `make gds` |
| Verilog-A model | `model/pohreu.va`; compiled `build/pohreu.osdi` | `make model` (OpenVAF) |
| Touchstone, one a corner | `build/s2p/pohreu_CORNER.s2p` (not committed) | `make s2p` |

The model's pins are those of `pohreu` (rfin rfout vdd vss en); its parameters, fitted at each
corner by the model bench, are in that run's `model_params.txt`:

```
# Pohreu model (model/pohreu.va) fitted at corner tt (1.2 V, 27 C), extracted core
# python3 -m pohreu.model_bench; SI units as in the Verilog-A
.model pohreu_tt pohreu gm=0.03201426842 rin=40.32297578 lin=1.24034961e-08 cin=3.564434182e-13 gout=0.01553581775 cout=7.764086454e-13 cf=2.938776841e-14 a3=3.470882691 rn=42.40292759 idd=0.001076299454
#
# figure                    transistors        model
# S21 at 2.45 GHz (dB)           10.986       10.962
# S11 at 2.45 GHz (dB)          -19.965      -19.698
# S12 at 2.45 GHz (dB)          -38.888      -38.913
# S22 at 2.45 GHz (dB)           -8.383       -8.359
# NF at 2.45 GHz (dB)             2.667        2.667
# IP1dB (dBm)                   -30.826      -30.930
```

The model's S11 is within 0.09 to 0.67 dB of the transistors' and its NF equal to theirs at
2.45 GHz (its noise is one input voltage, so it holds for a 50 ohm source only); it has no tank,
so away from the band its S21 falls off differently from the transistors'. Its IP1dB is 0.10 to
0.12 dB under the transistors' own short sweep in the model bench (run S; the compressed output
fed back through cf).

## ESD

Each RF pin is a `pohreu_pad`: the kit's diodevdd_2kv from the pin to VDD and diodevss_2kv from
VSS to the pin take a strike into the rails; the chip's rail clamp joins the rails (taken here as
1 ohm each way, an assumption about the chip, not part of this IP). Behind CIN, the core's clamp
at M1's gate (XCL1 and XCL2: two p+ junctions of PMOS devices in series from G1 to VSS, their
gates at VDD; XCL3: a grounded-gate NMOS from G1 back) holds G1; behind COUT, the clamp at M2's
drain (XCL4: p+ to VDD; XCL5: a grounded-gate NMOS to VSS) holds D2. They add 45 fF at G1 and
98 fF at D2 (the models) and 14.5 fF and 34 fF of wiring (Magic), all inside the match.

The human-body model (run D: 100 pF at 2 kV through 1.5 kohm, 2 ns rise, unpowered; tt,
schematic; the extraction adds only wiring capacitance beside the tester's 100 pF), peaks:

| strike | pad (V) | diode current (A) | G1-SRC | G1-VSS | G1-TANK | D2-VSS | D2-TAP | G2-D2 |
|---|---|---|---|---|---|---|---|---|
| RFIN +2 kV to VSS | 12.35 | 1.21 (diodevdd_2kv) | 2.07 | 1.96 | 2.06 | 1.21 | 1.21 | -1.15 |
| RFIN -2 kV to VSS | -8.56 | 1.29 (diodevss_2kv) | -1.18 | -0.95 | -0.99 | -0.01 | 0.01 | -0.05 |
| RFOUT +2 kV to VSS | 12.35 | 1.21 (diodevdd_2kv) | 0.11 | 0.11 | 0.17 | 2.05 | 2.03 | -1.93 |
| RFOUT -2 kV to VSS | -8.56 | 1.29 (diodevss_2kv) | -0.08 | -0.10 | 0.47 | -0.90 | -0.81 | 0.69 |
| RFIN +2 kV to VDD | 11.77 | 1.29 (diodevdd_2kv) | 1.97 | 1.90 | 1.97 | -0.03 | -0.04 | -0.14 |
| RFIN -2 kV to VDD | -9.85 | 1.29 (diodevss_2kv) | 1.20 | 1.20 | 1.20 | 1.29 | 1.29 | -1.22 |
| RFOUT +2 kV to VDD | 11.77 | 1.29 (diodevdd_2kv) | 0.02 | 0.05 | -0.16 | 1.00 | 0.99 | -1.06 |
| RFOUT -2 kV to VDD | -9.84 | 1.29 (diodevss_2kv) | 0.09 | 0.09 | 0.48 | 1.31 | 1.58 | -1.45 |

Without the clamps the same bench gives G1 +9.8 and -6.8 V over VSS and D2 4.0 V over TAP. With
them the thin oxide still sees up to 2.07 V on a positive strike, over the 1.6 V that the kit's
model card allows (VGS_MAX); this is not met, and stays on `signoff/pending` (esd) with three
recorded attempts (`doc/design-notes.md`). The pad diodes' models (level 1, series resistance
8.3 and 5.7 ohm) run far outside their fitted range at an ampere: these peaks are what the kit's
models say, not a qualification of silicon, which only a tester can give. At 125 C and the ff
corner the G1 clamp leaks 0.19 uA through RB1, which lowers the stack current by 4.5 % there
(included in every figure above).

![the drawn core, 300 x 240 um, with an RF pad (110 x 80 um) beside it](layout.png)
