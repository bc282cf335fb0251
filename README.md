# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2

Pohreu is a low-noise amplifier for the 2.4 GHz ISM radio of an industrial sensor-node chip on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). Two common-source stages share one
DC current of about 1 mA: an inductively degenerated input stage with a gate-source capacitor
(CM) into an LC tank, and a second stage stacked on it into an rppd output resistor that matches
50 ohm. A constant-gm bias with a DC start-up sets the current; EN is a static pin. It carries a
published 0.18 um, 1 V design (Journal of Integrated Circuits and Systems, 2013, vol. 8 no. 1,
pp. 32-42, sections III and IV) into SG13G2. There is no logic and no trim.

Status: the whole LNA works in transistors at every corner on the schematic (issue 2). The drawn
and extracted core, the Verilog-A model and the datasheet are not built yet; `signoff/pending`
lists them. Only **SIGNOFF PASS** is signed off, and the project is not there yet: its sign-off
run ends SIGNOFF OPEN.

## Block diagram

```
          Lg (lumped)         pohreu_core (drawn)                                  VDD
 RFIN ---[Lg]--- IN --||-- G1 ---+                                                  |
                     CIN         |  CM (cap_cmim) G1-SRC                      RM (rppd, 53 ohm)
              VB1 --[RB1 rhigh]--+                                                  |
                                M1 (CS, 96/0.13 um, drain = TANK)    G2 --- M2 (CS, 192/0.13 um)
                                 | SRC                               |        |  drain D2 --||-- RFOUT
                                [Ls] (lumped) to VSS   TANK --||-----+        |            COUT
                                                            CC   VB2--[RB2]   source = TAP --[CB]-- VSS
                         TANK ---[L1 (lumped)]--- TAP
                         TANK ---[CT cap_cmim]--- TAP     tank: L1, CT and RT in parallel
                         TANK ---[RT rppd]------- TAP
 DC: VDD -> RM -> M2 -> TAP -> L1 -> TANK -> M1 -> Ls -> VSS: one current, two gain stages.
 pohreu_bias (in the core): beta multiplier + VGS/R cell, DC start-up, EN, VB1 from a 1/8
 replica of the stack, VB2 from a diode at M2's density that sets TAP.
```

| block | file | ports |
|---|---|---|
| `pohreu` | `circuits/pohreu.spice` | RFIN RFOUT VDD VSS EN (the core inside Lg 8.85 nH, Ls 2.5 nH, L1 6.8 nH) |
| `ind_q10` | `circuits/ind_q10.spice` | A B, param l (ideal L and R = 2 pi 2.45 GHz l / 10: Q 10) |
| `pohreu_core` | `circuits/pohreu_core.spice` | IN SRC TANK TAP RFOUT VDD VSS EN |
| `pohreu_bias` | `circuits/pohreu_bias.spice` | VDD VSS EN VB1 VB2 |

## Results

Every locked row of `signoff/pohreu.limits.toml`, at 2.45 GHz with 50 ohm ports. "Typical" is
from `signoff sim signoff/pohreu.toml sparam noise supply --corner tt` (`make sim`); "worst" and
its corner are from the sign-off run `signoff run signoff/pohreu.toml` (as `.ci/run` calls it),
both on the commit that last changed this table (2026-12-23, issue 2). All figures are on the
schematic: the rows say "extracted", and the core is not drawn yet (`signoff/pending`: layout).

| row | limit | typical (tt) | worst | worst at | status |
|---|---|---|---|---|---|
| s21_low, s21_high: S21 | 8 to 14 dB | 9.76 dB | 9.22 / 9.98 dB | ss_hot / ss_cold | met on the schematic |
| s21_spread_db (goal) | at most 4 dB | | 0.75 dB | over corners | met on the schematic |
| s21_mismatch: S21, 20 fixed seeds | 8 to 14 dB | 9.76 dB (sigma 0.37 dB) | 8.85 dB | tt sample 12 | met on the schematic |
| nf: noise figure | at most 5 dB | 2.81 dB | 3.61 dB | ss_hot | met on the schematic |
| s11_band: S11, 2.40 to 2.4835 GHz | at most -8 dB | -19.73 dB | -12.59 dB | ss_cold | met on the schematic |
| k_min: Rollett K, 0.1 to 20 GHz | at least 1 | 10.2 | 10.0 | ss_cold | met on the schematic |
| delta_max: abs(delta), 0.1 to 20 GHz | at most 1 | 0.880 | 0.901 | ff_cold | met on the schematic |
| power: supply power | at most 2.6 mW (tt) | 1.41 mW | 1.41 mW | tt | met on the schematic |
| bias_start: stack current after a supply ramp | at least 0.3 mA | 1.03 mA | 0.84 mA | ss_cold | met on the schematic |
| ip1db: input P1dB from the model | at least -40 dBm | | | | open: the model is issue 3 (transistors: see below) |
| model_s21: model against transistors | at most 0.7 dB | | | | open: the model is issue 3 |
| nf_typ (stretch): NF at tt | at most 3.5 dB | 2.81 dB | | tt | met on the schematic |
| s11_typ (stretch): S11 at tt | at most -12 dB | -34.58 dB | | tt | met on the schematic |

Each corner of the same sign-off run; the last row is from the compression bench instead
(`make compression`, a signoff sim at each corner), which has no locked row, so the sign-off
run does not run it:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 (dB) | 9.76 | 9.22 | 9.98 | 9.85 |
| NF (dB) | 2.81 | 3.61 | 2.34 | 2.29 |
| S11, worst in band (dB) | -19.73 | -15.21 | -12.59 | -14.33 |
| Rollett K, least | 10.2 | 10.9 | 10.0 | 10.4 |
| abs(delta), greatest | 0.880 | 0.857 | 0.853 | 0.901 |
| stack current after the ramp, lesser case (mA) | 1.026 | 1.057 | 0.842 | 1.036 |
| input P1dB of the transistors, transient (dBm) | -29.48 | -28.56 | -30.65 | -29.51 |

Corners (locked): tt 1.2 V 27 C; ss_hot 1.08 V 125 C (res, cap, hbt wcs); ss_cold 1.08 V -40 C
(wcs); ff_cold 1.32 V -40 C (bcs). Other figures of the same runs: S12 -37.9 dB and S22
-13.3 dB at tt; S21 peak 2.485 GHz at tt (review R1); supply current 1.17 mA at tt (stack
1.03 mA, bias 0.15 mA); leakage with EN low 0.04 uA at tt, 0.21 uA at ss_hot.
The sign-off run also plants the fault of `tests/faults/no_startup.patch` (the start-up
removed); bias_start then fails, so the fault is caught.

![S21 and S11 at the four corners](docs/sparam.png)
![noise figure at the four corners](docs/nf.png)

The plots are drawn by `make plots` from the sign-off run's bench folders (the run above).

## Set-up and the two commands

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the
`signoff` command and Python 3 with the packages of `requirements.txt`
(`python3 -m pip install -r requirements.txt`; `.ci/run` does it).

```
make sim     # the LNA's benches at typical: S-parameters, noise, start-up and power at tt
make test    # the tests: measurement code known answers, design script worked cases
```

Other targets: `make design` (the design script), `make plots` (the two plots above), `make compression` (transient IP1dB at tt,
ss_cold and ff_cold), `make signoff` (the whole sign-off run, every corner and the 20 mismatch
samples).

**signoff** is a tool this project needs: the machine's sign-off command (`signoff help`). It
judges the benches against the locked rows; the project does not wrap or reimplement it. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on
`signoff/pending`. `.ci/run` installs the Python packages, runs `make test`, then
`signoff run signoff/pohreu.toml`, prints `signoff/pending` and fails on anything but PASS or
OPEN.

## Layout of the repository

- `circuits/`: the four blocks, hand-written SPICE, one a file, with the reason for each size
  beside the device.
- `benches/`: plain ngspice decks (sparam, noise, supply, compression); each writes raw files,
  and a Python post in `pohreu/post_*.py` computes and prints its figures from them.
- `pohreu/`: measurement code (`rawfile`, `rf`, `noisefig`, `picks`), the design script
  (`design`), the kit runner for tests (`spice`).
- `tests/`: pytest known-answer tests; `tests/faults/` the planted fault.
- `signoff/`: the configuration `pohreu.toml`, the locked `pohreu.limits.toml` (copied unchanged
  from the shared lock), and `pending`.
- `docs/review.md`: the design review's findings R1 to R9 and the run or test that closes each;
  `docs/design-notes.md`: each design failure met, with its cause and fix.
