# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2

Pohreu is a low-noise amplifier for the 2.4 GHz ISM radio of an industrial sensor-node chip on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). Two common-source stages share one
DC current of about 1 mA: an inductively degenerated input stage with a gate-source capacitor
(CM) into an LC tank, and a second stage stacked on it into an rppd output resistor that matches
50 ohm. A constant-gm bias with a DC start-up sets the current; EN is a static pin. It carries a
published 0.18 um, 1 V design (Journal of Integrated Circuits and Systems, 2013, vol. 8 no. 1,
pp. 32-42, sections III and IV) into SG13G2. There is no logic and no trim.

Status: M1, M2 and their replicas are the kit's RF transistors (rfmode=1, one finger an
instance, as the extraction simulates them), drawn with every finger's gate contacted at both ends
in a substrate ring; every current path of the stack and every MIM-plate-to-gate path is 1 ohm or
less by via count; no MIM lies over a device. Every locked row is met at the five locked corners
on the drawn and extracted core, the model's rows by the Verilog-A model fitted to it at each
corner, at 1.29 mW. The core's DRC (the kit's main deck with its recommended rules and its maximal
deck, as signoff runs them), LVS and capacitance extraction pass; the kit's antenna deck finds no
violation (`make antenna`: signoff runs no antenna rules); density rules are the chip's (its fill)
and are not run on the core. Both sign-off runs end **SIGNOFF PASS**. The RF pads (`pohreu_pad`:
the kit's bondpad on TopMetal2 with its 2 kV ESD diodes, drawn and extracted) have their own run,
`signoff run signoff/pohreu_pad.toml`, which ends **SIGNOFF PASS** (DRC, LVS, row s21_pad at the
five corners). `signoff/pending` holds the parts not built yet: the 5 GHz variant, and the open
review findings (among them R17's secondary clamp and ESD bench). The user guide is
`doc/datasheet.md`.

## Block diagram

```
          Lg (lumped)         pohreu_core (drawn)                                  VDD
 RFIN ---[Lg]--- IN --||-- G1 ---+                                                  |
                     CIN         |  CM (cap_cmim) G1-SRC                      RM (rppd, 66 ohm)
              VB1 --[RB1 rhigh]--+                                                  |
                                M1 (RF, 24 x 4/0.13 um, d = TANK)    G2 --- M2 (RF, 48 x 4/0.13)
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
| `pohreu` | `circuits/pohreu.spice` | RFIN RFOUT VDD VSS EN (the core inside Lg 8.45 nH, Ls 2.6 nH, L1 9.2 nH, and the wire loads of the nets that leave it) |
| `ind_q10` | `circuits/ind_q10.spice` | A B, param l (ideal L and R = 2 pi 2.45 GHz l / 10: Q 10) |
| `pohreu_core` | `circuits/pohreu_core.spice` | IN SRC TANK TAP RFOUT VDD VSS EN (drawn: `layout/pohreu_core.py`, 300 x 240 um, with the paths file `build/gds/pohreu_core.paths.json`) |
| `pohreu_bias` | `circuits/pohreu_bias.spice` | VDD VSS EN VB1 VB2 (drawn: `layout/pohreu_bias.py`, inside the core) |
| `pohreu_pad` | `circuits/pohreu_pad.spice` | PAD VDD VSS (drawn: `layout/pohreu_pad.py`, 110 x 80 um; its own extracted netlist from `layout/pad_extract.py`) |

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
| s21_low, s21_high: S21 (dB), extracted | 8 to 14 | 11.14 | 10.76 | 10.73 | 11.19 | 10.13 | met |
| S21 (dB), schematic (not the judged netlist: see below) | (9 to 13 aimed) | 9.86 | 9.43 | 9.06 | 9.93 | 9.29 | |
| s21_spread_db (goal), extracted | at most 4 dB | | | | | | 1.05 dB, met |
| s21_mismatch: S21, 20 fixed seeds at tt, extracted | 8 to 14 dB | 10.71 at worst (sample 5), 10.71 to 11.63, sigma 0.24 | | | | | met |
| nf: noise figure (dB), extracted | at most 5 | 2.68 | 3.44 | 2.32 | 2.17 | 3.44 | met |
| s11_band: S11, 2.40 to 2.4835 GHz, worst (dB), extracted | at most -8 | -18.61 | -14.19 | -12.73 | -18.72 | -12.93 | met |
| k_min: Rollett K, least, 0.1 to 20 GHz, extracted | at least 1 | 10.34 | 10.37 | 10.54 | 11.01 | 10.06 | met |
| delta_max: abs(delta), greatest, extracted | at most 1 | 0.860 | 0.834 | 0.829 | 0.885 | 0.877 | met |
| power: supply power (mW), extracted (schematic 1.31 at tt) | at most 2.6 at tt | 1.29 | | | | | met |
| bias_start: stack current after a supply ramp (mA), extracted | at least 0.3 | 0.940 | 1.010 | 0.725 | 0.926 | 0.957 | met |
| ip1db: input P1dB (dBm), the Verilog-A model by transient | at least -40 | -30.93 | -29.74 | -31.87 | -31.21 | -29.91 | met |
| model_s21: abs(model S21 - transistors' S21) (dB) | at most 0.7 | 0.029 | 0.030 | 0.020 | 0.027 | 0.038 | met |
| nf_typ (stretch): NF at tt, extracted | at most 3.5 dB | 2.68 | | | | | met |
| s11_typ (stretch): S11 at tt, extracted | at most -12 dB | -22.86 | | | | | met |
| s21_core (`signoff/pohreu_core.toml`): S21 (dB), extracted | 8 to 14 | 11.14 | 10.76 | 10.73 | 11.19 | 10.13 | met |
| input P1dB of the transistors (dBm), transient, extracted (`make compression`; no row) | (-37 aimed) | -30.82 | -29.67 | -31.86 | -31.06 | -29.87 | |

Corners (locked): tt 1.2 V 27 C; ss_hot 1.08 V 125 C (res, cap, hbt wcs); ss_cold 1.08 V -40 C
(wcs); ff_cold 1.32 V -40 C (bcs); ff_hot 1.08 V 125 C (res wcs, cap and hbt bcs). Other figures
of the same run, extracted: S12 -38.7 dB and S22 -10.19 dB at tt (S22 -9.73 dB at worst, ff_hot:
no row judges it); S21 peak 2.411 GHz at tt (2.359 to 2.478 GHz over the corners); supply
current 1.077 mA at tt (stack 0.940 mA, bias 0.136 mA); leakage with EN low 0.04 uA at tt,
1.13 uA at ff_hot. The sign-off run also plants `tests/faults/no_startup.patch` (the start-up
removed from the circuit and the layout, GDS rebuilt), which bias_start catches, and
`tests/faults/rfout_load_unit.patch` (RFOUT's wire load written 35p for 35f), which s21_low
catches. The core's run (`signoff run signoff/pohreu_core.toml`) passes DRC (the kit's
`ihp-sg13g2.drc` with its recommended rules and `sg13g2_maximal.drc`; no density or antenna rules),
LVS and extraction, and plants `tests/faults/m1_source_via.patch` (M1's source via array left
out), which LVS catches. `make antenna` (the kit's antenna deck, run by `.ci/run`) finds no
violation. The rule script (`make test`) measures every listed current path on the GDS by its
via cuts: 0.08 to 0.73 ohm (1 ohm budget), every cut at 5 % of its half DC limit or less at
1.2 mA; a 1 x 1 via stack planted in a copy of the layout script fails it.
Mismatch at ff_hot (`make mismatch-ff-hot`, 20 seeds, extracted): 9.79 dB at worst. The 20
crossings of the specification's ranges (`make crossings`, extracted) meet every row (S21 9.97 dB
at least); their table is in `doc/design-notes.md`. The model's IIP3 (its cubic's, P1dB + 9.6
dB) is -21.5 dBm at tt; `doc/datasheet.md` compares every figure with the published design's.
The gate's resistance and capacitance (`make ygate`, `make bracket`, review R15) are in
`doc/design-notes.md`. The schematic writes M1 and M2 one finger an instance as the extraction
does, but with pre_layout=1 the kit's RF card gives a single finger 40 nm more charge length, so
the schematic's M1 holds 31 % more gate capacitance than the device at rfmode=0, where the
extraction's fingers with their wiring hold 20 % more: its S21 peak sits at 2.30 GHz at tt
(2.41 GHz extracted) and its band S11 at ss_cold is -8.52 dB (-12.73 dB extracted). The rows and
the tuning are the extracted core's.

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

Other targets: `make gds` (the drawn core and its paths file), `make antenna` (the kit's
antenna deck on the core), `make ygate` and `make bracket` (the gate's Y11 and the one-instance
bracketing run), `make model` (the Verilog-A model, compiled by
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
GDS and the model, runs `make test` and `make antenna`, then `signoff run
signoff/pohreu_core.toml` and `signoff run signoff/pohreu.toml`, prints `signoff/pending` and its
own wall time, and fails on anything but PASS or OPEN from either.

## Layout of the repository

- `circuits/`: the four blocks, hand-written SPICE, one a file, with the reason for each size
  beside the device.
- `model/`: the Verilog-A model (`pohreu.va`); its fit and closed forms are `pohreu/model.py`,
  its bench `pohreu/model_bench.py`.
- `layout/`: klayout.db scripts that draw the core (`pohreu_core.py`, which places the bias of
  `pohreu_bias.py` and writes the paths file of the current paths beside the GDS) with the kit's
  PCells, small drawing helpers (`parts.py`), the rule script (`rules.py`), the kit's antenna
  deck's runner (`antenna.py`) and the picture (`picture.py`).
- `benches/`: plain ngspice decks (sparam, noise, supply, compression, gm); each writes raw files,
  and a Python post in `pohreu/post_*.py` computes and prints its figures from them. Two command
  benches: the model's (`pohreu/model_bench.py`) and the gate's (`pohreu/ygate_bench.py`, Y11 of
  M1's and M2's fingers as the judged netlist writes them; `pohreu/ygate_parts.py` splits it,
  `pohreu/bracket.py` writes the one-instance copy for `make bracket`).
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
- `doc/design_review.rst`: the design review's findings R1 to R24 and the run or test that
  covers each (R17 to R19, R23 and R24 open, for the parts not built yet); `doc/design-notes.md`: each design failure met, with its cause and fix.
