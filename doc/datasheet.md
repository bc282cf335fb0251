# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2, datasheet

Pohreu is a low-noise amplifier for the 2.4 GHz ISM band (2.40 to 2.4835 GHz) of an industrial
sensor node's radio on IHP SG13G2, with the kit's 1.2 V devices (sg13_lv). It gives about 11 dB
of gain from about 1.45 mW, from a 1.08 to 1.32 V supply and from -40 to 125 C, with its input
and output matched to 50 ohm. Two common-source stages share one DC current of about 1 mA: an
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
| RFIN | input | RF input, 50 ohm; to the core's IN through Lg (8.0 nH); DC-blocked inside (CIN) |
| RFOUT | output | RF output, 50 ohm, DC-blocked inside (COUT); drives a 50 ohm load |
| VDD | supply | 1.08 to 1.32 V (1.2 V typical); 1.21 mA at tt, enabled |
| VSS | ground | ground and substrate |
| EN | input | static CMOS level at VDD: high runs the LNA; low holds the bias off (both gates at VSS), and the LNA draws leakage only (0.04 uA at tt, 1.2 uA at ff_hot) |

The drawn core `pohreu_core` (`layout/pohreu_core.py`, 300 x 240 um, 0.072 mm2 without pads or
inductors) has the ports below; the three inductors and the routes to them and to the pads are
outside it (their wire loads are in `circuits/pohreu.spice`).

| core port | edge | connects to |
|---|---|---|
| IN | left | Lg's core end (Lg's other end is RFIN) |
| SRC | left | Ls (2.6 nH) to VSS: M1's source degeneration |
| TANK, TAP | top | the two ends of L1 (8.2 nH), the tank; DC flows through L1 from TAP to TANK |
| RFOUT | right | the RFOUT pad |
| VDD, VSS, EN | bottom | supply, ground, enable |

Operating range: supply 1.08 to 1.32 V, junction temperature -40 to 125 C; the five locked
corners below span it (process tt, ss, ff; resistors and MIMs each at their own extremes).
Start-up: the bias starts from a 0 to VDD ramp whether EN rises with VDD or later (review R8).

## Results

Runs: **S** is the sign-off run `signoff run signoff/pohreu.toml` (as `.ci/run` calls it) on the
commit that last changed this table; **C** the core's run `signoff run signoff/pohreu_core.toml`;
**P** `make compression`; **M** `make mismatch-ff-hot`; **X** `make crossings`;
**K** `signoff sim signoff/pohreu.toml sparam noise supply --schematic --samples 0`;
**T** `make gm-temp`; **E** `make sensitivity`. All at 2.45 GHz with 50 ohm ports unless said.

Corners (locked): tt 1.2 V 27 C; ss_hot 1.08 V 125 C (res, cap wcs); ss_cold 1.08 V -40 C (res,
cap wcs); ff_cold 1.32 V -40 C (res, cap bcs); ff_hot 1.08 V 125 C (res wcs, cap bcs).

| row (limit) | kind | run | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21 (8 to 14 dB) | extracted | S | 10.91 | 10.56 | 10.62 | 10.98 | 9.92 |
| S21 | schematic | K | 11.32 | 11.05 | 11.27 | 11.33 | 9.88 |
| S21 spread over corners (at most 4 dB) | extracted | S | 1.06 | | | | |
| noise figure (at most 5 dB; stretch 3.5 at tt) | extracted | S | 2.59 | 3.32 | 2.21 | 2.10 | 3.36 |
| S11, worst in the band (at most -8 dB) | extracted | S | -17.26 | -13.37 | -12.38 | -16.02 | -11.81 |
| S11 at 2.45 GHz (stretch: at most -12 dB at tt) | extracted | S | -19.62 | -15.29 | -14.17 | -22.06 | -15.08 |
| Rollett K, least, 0.1 to 20 GHz (above 1) | extracted | S | 6.01 | 5.96 | 5.85 | 6.36 | 5.92 |
| abs(delta), greatest, 0.1 to 20 GHz (below 1) | extracted | S | 0.861 | 0.835 | 0.831 | 0.886 | 0.878 |
| supply power (at most 2.6 mW at tt) | extracted | S | 1.45 | 1.41 | 1.01 | 1.57 | 1.33 |
| supply power | schematic | K | 1.48 | | | | |
| stack current after a supply ramp (at least 0.3 mA) | extracted | S | 1.059 | 1.141 | 0.813 | 1.041 | 1.083 |
| input P1dB (at least -40 dBm) | model | S | -29.63 | -28.42 | -30.92 | -29.88 | -28.60 |
| input P1dB of the transistors (no row) | extracted | P | -29.45 | -28.30 | -30.79 | -29.73 | -28.46 |
| model S21 against the transistors' (at most 0.7 dB) | model | S | 0.036 | 0.037 | 0.035 | 0.035 | 0.042 |
| IIP3 of the model's cubic (no row) | model | S | -20.00 | -18.74 | -21.41 | -20.29 | -18.92 |
| S12 (no row) | extracted | S | -34.21 | -33.90 | -33.73 | -34.75 | -33.60 |
| S22 (no row) | extracted | S | -9.35 | -9.20 | -9.00 | -9.59 | -9.04 |
| S21 (s21_core of the core's own configuration) | extracted | C | 10.91 | 10.56 | 10.62 | 10.98 | 9.92 |

Mismatch (the kit's mismatch models, 20 fixed seeds, extracted): at tt (run S) S21 from 10.20 to
11.54 dB, sigma 0.33 dB; at ff_hot (run M) from 9.23 to 10.49 dB, sigma 0.32 dB. Every sample is
within 8 to 14 dB (8.5 dB or more was aimed at).

The 20 crossings of the specification's ranges beyond the corners (run X: ss and ff with the
resistors and MIMs at each other extreme, sf and fs, tt at 1.08 and 1.32 V, ff at 1.08 V hot and
cold) meet every row; the least S21 is 9.80 dB (ff, 1.08 V, -40 C, res wcs, cap bcs); the table
is in `doc/design-notes.md`.

Not in the specification, but expected by a user: S22 is -9.0 to -9.6 dB (the output is matched
by RM in parallel with M2's drain, whose 65 fF of extracted capacitance detunes it); the core's
DRC (the kit's main and maximal decks) and LVS pass (run C).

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
| devices | 0.18 um, gm1 = gm2 = 15 mS at 1 mA | 0.13 um; M1 96 um (24 x 4 um), M2 192 um (48 x 4 um); gm1 12.1 to 12.8 mS, gm2 14 to 15 mS (run T) | at SG13G2's density the 0.13 um device gives the least gate capacitance per mS; M2 twice M1 gives more gm2 at the same current and less VGS for headroom (M2's body is at VSS, its source at TAP) |
| stack current, power | 1 mA, 1.1 mW | 1.06 mA, 1.45 mW at tt (0.81 mA at ss_cold) | the input P1dB of -37 dBm budgeted at every corner needs 0.8 mA at ss_cold; the bias's temperature law sets tt from there |
| CM (gate-source capacitor) | 0.4 pF with Cgs1 = 50 fF, Ls = 2 nH | 0.30 pF (cap_cmim 14 x 14 um), 71 % of Cgs1 + CM; Ls 2.6 nH, Lg 8.0 nH | a larger CM share keeps Cgs1's corner spread out of the input resonance; the design script's NF against CM (`doc/nf_vs_cm.png`) is flat within 0.1 dB from its optimum (0.17 pF) to there, and Lg stays under 10 nH |
| tank at the shared node | L1 with Req = 333 ohm (rds 1 kohm beside a 500 ohm tank loss) | L1 8.2 nH with CT 0.11 pF and RT 1.6 kohm (rppd): Req about 0.41 kohm, loaded Q about 3.2 | without CT, L1 resonating the device capacitance alone would be near 25 nH with S21 above 20 dB (review R1); RT and RM in rppd like the bias resistor, so the resistor corner moves gain opposite to gm and cancels |
| output | RM to match | RM 66 ohm (rppd) and COUT 8.4 pF | |
| bias | not given (gain fell with gm 1.14 times low: section IV.A) | constant-gm beta multiplier (rppd) summed with a VGS/R current, 74 % PTAT, fed through a 1/8 replica of the stack to M1's gate; TAP from a diode at M2's density | holds gm1 within -3.1 to +0.7 % of its 27 C value from -40 to 125 C at ff and -2.4 to +0.1 % at ss (run T, plot below): the published LNA lost 1.8 dB of its gain to a transconductance 1.14 times low |

![gm1 and S21 against temperature at ss and ff](gm_temp.png)

## Against the published figures

| figure | published, simulated (Table I and section IV unless said) | published, measured (Table I and section IV) | Pohreu, extracted, tt (runs S, P) | Pohreu, worst of five corners (run S) |
|---|---|---|---|---|
| S21 | about 10.6 dB (Monte Carlo mean 10.85 dB, section IV.A) | 5.6 dB (section IV) | 10.91 dB | 9.92 dB (ff_hot) |
| NF | 2.8 dB | 4.8 dB | 2.59 dB | 3.36 dB (ff_hot) |
| S11 at 2.45 GHz | -15.5 dB | -10.5 dB | -19.62 dB | -14.17 dB (ss_cold); in the band -11.81 dB (ff_hot) |
| S12 | -38.8 dB | -25.5 dB | -34.21 dB | -33.60 dB (ff_hot) |
| S22 | not given in the copy at hand | below -15 dB | -9.35 dB | -9.00 dB (ss_cold) |
| input P1dB | about -31 dBm (7 dB under the measured, section IV) | -23.9 dBm (section IV) | -29.63 dBm (model); -29.45 dBm (transistors) | -30.92 dBm (model, ss_cold) |
| IIP3 | not given | about -14.2 dBm (estimated from P1dB, section IV) | -20.00 dBm (model, cubic: P1dB + 9.6 dB) | -21.41 dBm (model, ss_cold) |
| supply power | 1.1 mW at 1 V | 1.1 mW | 1.45 mW at 1.2 V | 1.57 mW (ff_cold, 1.32 V) |
| area | 0.95 mm2 (Table I, with its on-chip inductors and pads, as read from a garbled copy) | | 0.072 mm2 (core only: inductors and pads are outside) | |

The second published design at hand, an inductively degenerated cascode LNA in 0.18 um CMOS at
2.4 GHz (simulated only: S21 18.82 dB, NF 1.99 dB, in its abstract), trades about twice
Pohreu's gain and lower noise for its own power; it is cited only as the alternative topology.

## Sensitivity to the lumped inductors

S21 at 2.45 GHz and the worst S11 in the band with each inductor 5 % off, one at a time
(run E, extracted; each inductor's Q-10 loss scales with it):

S21 at 2.45 GHz and the worst S11 from 2.40 to 2.4835 GHz, extracted core, one inductor changed at a time (its Q-10 loss scales with it); 5e6fdd1

| inductor | change | corner | S21 dB | delta S21 dB | S11 band dB |
|---|---|---|---|---|---|
| none | 0 % | tt | 10.91 | +0.00 | -17.26 |
| none | 0 % | ff_hot | 9.92 | +0.00 | -11.81 |
| Lg (8.0 nH) | -5 % | tt | 10.98 | +0.07 | -15.69 |
| Lg (8.0 nH) | -5 % | ff_hot | 9.90 | -0.03 | -10.04 |
| Lg (8.0 nH) | +5 % | tt | 10.80 | -0.10 | -14.44 |
| Lg (8.0 nH) | +5 % | ff_hot | 9.90 | -0.02 | -13.91 |
| Ls (2.6 nH) | -5 % | tt | 11.08 | +0.17 | -16.48 |
| Ls (2.6 nH) | -5 % | ff_hot | 10.09 | +0.17 | -11.30 |
| Ls (2.6 nH) | +5 % | tt | 10.74 | -0.17 | -17.97 |
| Ls (2.6 nH) | +5 % | ff_hot | 9.75 | -0.17 | -12.29 |
| L1 (8.2 nH) | -5 % | tt | 10.65 | -0.26 | -16.15 |
| L1 (8.2 nH) | -5 % | ff_hot | 9.52 | -0.40 | -10.44 |
| L1 (8.2 nH) | +5 % | tt | 11.01 | +0.11 | -15.66 |
| L1 (8.2 nH) | +5 % | ff_hot | 10.16 | +0.24 | -13.58 |

The input inductors move the band's S11 most (Lg 5 % low leaves -10.04 dB at ff_hot); L1 moves
S21 most (L1 5 % low: -0.40 dB at ff_hot). Every case meets S21 of 8 dB and S11 of -8 dB.

## Views

| view | where | made by |
|---|---|---|
| SPICE, schematic | `circuits/pohreu.spice` (top, with the inductors and wire loads), `circuits/pohreu_core.spice`, `circuits/pohreu_bias.spice`, `circuits/ind_q10.spice` | hand-written |
| SPICE, extracted | `build/signoff/pohreu_core/netlists/pohreu_core.spice` (Magic's extraction, capacitance only; not committed) | `signoff run signoff/pohreu_core.toml`, or `signoff extract signoff/pohreu_core.toml pohreu_core` (`build/extracted/`) |
| GDS | `build/gds/pohreu_core.gds` (not committed) | `make gds` |
| Verilog-A model | `model/pohreu.va`; compiled `build/pohreu.osdi` | `make model` (OpenVAF) |
| Touchstone, one a corner | `build/s2p/pohreu_CORNER.s2p` (not committed) | `make s2p` |

The model's pins are those of `pohreu` (rfin rfout vdd vss en); its parameters, fitted at each
corner by the model bench, are in that run's `model_params.txt`:

```
# Pohreu model (model/pohreu.va) fitted at corner tt (1.2 V, 27 C), extracted core
# python3 -m pohreu.model_bench; SI units as in the Verilog-A
.model pohreu_tt pohreu gm=0.02781657067 rin=36.55730708 lin=1.304631733e-08 cin=3.348319959e-13 gout=0.01631422864 cout=6.101326749e-13 cf=5.193920767e-14 a3=1.633218788 rn=40.76202175 idd=0.001211209265
#
# figure                    transistors        model
# S21 at 2.45 GHz (dB)           10.909       10.872
# S11 at 2.45 GHz (dB)          -19.620      -19.534
# S12 at 2.45 GHz (dB)          -34.210      -34.258
# S22 at 2.45 GHz (dB)           -9.351       -9.323
# NF at 2.45 GHz (dB)             2.589        2.589
# IP1dB (dBm)                   -29.419      -29.631
```

The model's S11 is within 0.03 to 0.11 dB of the transistors' and its NF equal to theirs at
2.45 GHz (its noise is one input voltage, so it holds for a 50 ohm source only); it has no tank,
so away from the band its S21 falls off differently from the transistors'. Its IP1dB is 0.17 to
0.23 dB under the transistors' own (run S; the compressed output fed back through cf).

![the drawn core, 300 x 240 um](layout.png)
