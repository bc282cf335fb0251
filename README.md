# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2

Pohreu is a low-noise amplifier for the 2.4 GHz ISM radio of an industrial sensor-node chip on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). Two common-source stages share one
DC current of about 1 mA: an inductively degenerated input stage with a gate-source capacitor
(CM) into an LC tank, and a second stage stacked on it into an rppd output resistor that matches
50 ohm. A constant-gm bias with a DC start-up sets the current; EN is a static pin. It carries a
published 0.18 um, 1 V design (Journal of Integrated Circuits and Systems, 2013, vol. 8 no. 1,
pp. 32-42, sections III and IV) into SG13G2. There is no logic and no trim.

Status: every locked row is met at the five locked corners on the drawn and extracted core, the
model's rows by the Verilog-A model fitted to it at each corner; the core's DRC, LVS and
capacitance extraction pass. Both sign-off runs end **SIGNOFF PASS**. `signoff/pending` holds
only the 5 GHz variant, a later release. The user guide is `doc/datasheet.md`.

## Block diagram

```
          Lg (lumped)         pohreu_core (drawn)                                  VDD
 RFIN ---[Lg]--- IN --||-- G1 ---+                                                  |
                     CIN         |  CM (cap_cmim) G1-SRC                      RM (rppd, 66 ohm)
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
| `pohreu` | `circuits/pohreu.spice` | RFIN RFOUT VDD VSS EN (the core inside Lg 8.0 nH, Ls 2.6 nH, L1 8.2 nH, and the wire loads of the nets that leave it) |
| `ind_q10` | `circuits/ind_q10.spice` | A B, param l (ideal L and R = 2 pi 2.45 GHz l / 10: Q 10) |
| `pohreu_core` | `circuits/pohreu_core.spice` | IN SRC TANK TAP RFOUT VDD VSS EN (drawn: `layout/pohreu_core.py`, 300 x 240 um) |
| `pohreu_bias` | `circuits/pohreu_bias.spice` | VDD VSS EN VB1 VB2 (drawn: `layout/pohreu_bias.py`, inside the core) |

## Results

Every locked row of `signoff/pohreu.limits.toml`, at 2.45 GHz with 50 ohm ports, from the
sign-off run `signoff run signoff/pohreu.toml` (as `.ci/run` calls it) on the commit that last
changed this table (2026-12-24). Every figure marked **extracted** is on the drawn core
(`build/gds/pohreu_core.gds`, capacitance-only extraction by signoff) inside the lumped
inductors and their wire loads; **schematic** marks the `--schematic` run of the same benches
(`signoff sim signoff/pohreu.toml sparam noise supply --schematic --samples 0`); the model's rows
are from the model bench (the Verilog-A model fitted at each corner to the extracted core).

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| s21_low, s21_high: S21 (dB), extracted | 8 to 14 | 10.91 | 10.56 | 10.62 | 10.98 | 9.92 | met |
| S21 (dB), schematic | (9 to 13 aimed) | 11.32 | 11.05 | 11.27 | 11.33 | 9.88 | |
| s21_spread_db (goal), extracted | at most 4 dB | | | | | | 1.06 dB, met |
| s21_mismatch: S21, 20 fixed seeds at tt, extracted | 8 to 14 dB | 10.20 at worst (sample 3), 10.20 to 11.54, sigma 0.33 | | | | | met |
| nf: noise figure (dB), extracted | at most 5 | 2.59 | 3.32 | 2.21 | 2.10 | 3.36 | met |
| s11_band: S11, 2.40 to 2.4835 GHz, worst (dB), extracted | at most -8 | -17.26 | -13.37 | -12.38 | -16.02 | -11.81 | met |
| k_min: Rollett K, least, 0.1 to 20 GHz, extracted | at least 1 | 6.01 | 5.96 | 5.85 | 6.36 | 5.92 | met |
| delta_max: abs(delta), greatest, extracted | at most 1 | 0.861 | 0.835 | 0.831 | 0.886 | 0.878 | met |
| power: supply power (mW), extracted (schematic 1.48 at tt) | at most 2.6 at tt | 1.45 | | | | | met |
| bias_start: stack current after a supply ramp (mA), extracted | at least 0.3 | 1.059 | 1.141 | 0.813 | 1.041 | 1.083 | met |
| ip1db: input P1dB (dBm), the Verilog-A model by transient | at least -40 | -29.63 | -28.42 | -30.92 | -29.88 | -28.60 | met |
| model_s21: abs(model S21 - transistors' S21) (dB) | at most 0.7 | 0.036 | 0.037 | 0.035 | 0.035 | 0.042 | met |
| nf_typ (stretch): NF at tt, extracted | at most 3.5 dB | 2.59 | | | | | met |
| s11_typ (stretch): S11 at tt, extracted | at most -12 dB | -19.62 | | | | | met |
| s21_core (`signoff/pohreu_core.toml`): S21 (dB), extracted | 8 to 14 | 10.91 | 10.56 | 10.62 | 10.98 | 9.92 | met |
| input P1dB of the transistors (dBm), transient, extracted (`make compression`; no row) | (-37 aimed) | -29.45 | -28.30 | -30.79 | -29.73 | -28.46 | |

Corners (locked): tt 1.2 V 27 C; ss_hot 1.08 V 125 C (res, cap, hbt wcs); ss_cold 1.08 V -40 C
(wcs); ff_cold 1.32 V -40 C (bcs); ff_hot 1.08 V 125 C (res wcs, cap and hbt bcs). Other figures
of the same run, extracted: S12 -34.2 dB and S22 -9.35 dB at tt (S22 -9.0 dB at worst, ss_cold:
no row judges it; `doc/design-notes.md`); S21 peak 2.426 GHz at tt; supply current 1.21 mA at tt
(stack 1.06 mA, bias 0.15 mA); leakage with EN low 0.04 uA at tt, 1.16 uA at ff_hot. The
sign-off run also plants `tests/faults/no_startup.patch` (the start-up removed from the circuit
and the layout, GDS rebuilt), which bias_start catches, and `tests/faults/rfout_load_unit.patch`
(RFOUT's wire load written 35p for 35f), which s21_low catches. The core's run
(`signoff run signoff/pohreu_core.toml`) passes DRC (the kit's main and maximal decks), LVS and
extraction, and plants `tests/faults/m1_source_via.patch` (M1's source via stack left out),
which LVS catches. Mismatch at ff_hot (`make mismatch-ff-hot`, 20 seeds, extracted): 9.23 dB at
worst. The 20 crossings of the specification's ranges (`make crossings`, extracted) meet every
row; their table is in `doc/design-notes.md`. The model's IIP3 (its cubic's, P1dB + 9.6 dB) is
-20.0 dBm at tt; `doc/datasheet.md` compares every figure with the published design's.

![S21 and S11 at the five corners](doc/sparam.png)
![noise figure at the five corners](doc/nf.png)
![gain compression of the model and the transistors at tt](doc/compression.png)
![the drawn core](doc/layout.png)

The plots are drawn by `make plots` from the sign-off run's bench folders (the run above) and
from the GDS.

## Set-up and the two commands

The machine needs ngspice 45, OpenVAF, Magic, Netgen and KLayout with its Python module (klayout.db), the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the `signoff` command and Python 3 with
the packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`; `.ci/run` does
it).

```
make sim     # the LNA's benches at typical (S-parameters, noise, start-up and power at tt), on the
             # extracted core: builds build/gds/pohreu_core.gds and build/pohreu.osdi first
make test    # the tests: measurement code known answers, design script worked cases, the
             # model's known answers, the layout rule script on its cases and the built core
```

Other targets: `make gds` (the drawn core), `make model` (the Verilog-A model, compiled by
OpenVAF), `make design` (the design script), `make plots` (the plots above), `make compression`
(transient IP1dB of the transistors at the five corners), `make mismatch-ff-hot` (20 seeds at
ff_hot), `make crossings` and `make crossings-compression` (the crossings of the specification's
ranges), `make s2p` (a Touchstone file a corner), `make gm-temp` and `make sensitivity` (the
datasheet's runs), `make signoff` (both sign-off runs). `python3 -m pohreu.netlist_check`
compares the design script's equations with the circuit's sizes; `python3 -m layout.rules GDS
[--paths GDS.paths.json]` measures the kit's LU.b and wide-line spacing rules on a GDS, fails a
MIM over Activ, GatPoly or a resistor body, and, given the paths file the layout script writes
beside the GDS, counts each listed current path's via cuts at the kit's LEF figures (1 ohm a path,
half the kit's DC limit a cut; metal is taken as ideal).

**signoff** is a tool this project needs: the machine's sign-off command (`signoff help`). It
judges the layout and the benches against the locked rows; the project does not wrap or
reimplement it. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means every failure is on `signoff/pending`. `.ci/run` installs what the project uses, builds the
GDS and the model, runs `make test`, then `signoff run signoff/pohreu_core.toml` and
`signoff run signoff/pohreu.toml`, prints `signoff/pending` and its own wall time, and fails on
anything but PASS or OPEN from either.

## Layout of the repository

- `circuits/`: the four blocks, hand-written SPICE, one a file, with the reason for each size
  beside the device.
- `model/`: the Verilog-A model (`pohreu.va`); its fit and closed forms are `pohreu/model.py`,
  its bench `pohreu/model_bench.py`.
- `layout/`: klayout.db scripts that draw the core (`pohreu_core.py`, which places the bias of
  `pohreu_bias.py`) with the kit's PCells, small drawing helpers (`parts.py`), the rule script
  (`rules.py`) and the picture (`picture.py`).
- `benches/`: plain ngspice decks (sparam, noise, supply, compression, gm); each writes raw files,
  and a Python post in `pohreu/post_*.py` computes and prints its figures from them.
- `pohreu/`: measurement code (`rawfile`, `rf`, `noisefig`, `picks`), the design script
  (`design`), the netlist reader and check (`netlist`, `netlist_check`), the kit runner and
  device runs for tests (`spice`), tables, plots and the datasheet's sweeps (`table`, `plots`,
  `sweeps`).
- `tests/`: pytest known-answer tests; `tests/cases/` the rule script's drawn cases;
  `tests/faults/` the planted faults.
- `signoff/`: the configurations `pohreu.toml` (every row, extracted core) and `pohreu_core.toml`
  (the drawn core: DRC, LVS, s21_core), the locked `pohreu.limits.toml` and
  `pohreu_core.limits.toml` (copied unchanged from the shared lock), `crossings.toml` (a design
  run, not a sign-off), and `pending`.
- `doc/datasheet.md`: the user guide and datasheet.
- `doc/design_review.rst`: the design review's findings R1 to R14 and the run or test that
  covers each; `doc/design-notes.md`: each design failure met, with its cause and fix.
