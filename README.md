# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2, and its 5 GHz variant

Pohreu is a low-noise amplifier for the 2.4 GHz ISM radio of an industrial sensor-node chip on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). Two common-source stages share one
DC current of about 1 mA: an inductively degenerated input stage with a gate-source capacitor
(CM) into an LC tank, and a second stage stacked on it into an rppd output resistor that matches
50 ohm. A constant-gm bias with a DC start-up sets the current; EN is a static pin. It carries a
published 0.18 um, 1 V design (Journal of Integrated Circuits and Systems, 2013, vol. 8 no. 1,
pp. 32-42, sections III and IV) into SG13G2. There is no logic and no trim. The 5 GHz variant
(`pohreu5`, the specification's later release) serves the 5 GHz ISM band, 5.725 to 5.875 GHz,
with every row at 5.8 GHz and the same limits at the same five corners: the same topology, bias
block, pads, output stage and stack current, its own M1, M2, passives and inductors.

Status: M1, M2 and their replicas are the kit's RF transistors (rfmode=1, one finger an
instance, as the extraction simulates them), drawn with every finger's gate contacted at both ends
in a substrate ring; every current path of the stack and every MIM-plate-to-gate path is 1 ohm or
less by via count; no MIM lies over a device. The RF pins are drawn pads (`pohreu_pad`: the kit's
bondpad on TopMetal2 with its 2 kV ESD diodes, extracted by the project's own netlist of the
kit's LVS deck and Magic), and M1's gate and M2's drain have drawn secondary ESD clamps. Every
locked row is met at the five locked corners with the core and both pads drawn and extracted, the
model's rows by the Verilog-A model fitted at each corner, at 1.29 mW. DRC (the kit's main deck
with its recommended rules and its maximal deck, as signoff runs them), LVS and capacitance
extraction pass on the core and the pad; the kit's antenna deck finds no violation on either
(`make antenna`: signoff runs no antenna rules); density rules are the chip's (its fill) and are
not run. The 5 GHz variant is drawn by the same layout script from its own circuit file and meets
every row of its locked `signoff/pohreu5.limits.toml` and `pohreu5_core.limits.toml` the same
way, at 1.29 mW. The five sign-off runs (`pohreu_core`, `pohreu_pad`, `pohreu`, `pohreu5_core`,
`pohreu5`) end **SIGNOFF PASS** (`.ci/run` in a fresh clone of b5f93b1 with `../shared` beside it,
only the system's tools on PATH, `/usr/local/bin:/usr/bin:/bin`, and an empty HOME: green in
1663 s on 8 cores, `make test` 498 passed, `make esd` OVER as the listed miss). Not met: the human-body model (`make esd`) leaves 2.07 V on M1's
gate oxide and 2.05 V on M2's drain (the variant: 1.96 and 2.05 V), over the kit's 1.6 V (three
recorded attempts; `signoff/pending`: esd). `signoff/pending` also holds the open review
findings, whose parts are not built yet (the system designers' model, the datasheet's readings,
pin-triggered clamps, the output match). The user guide is `doc/datasheet.md` (the 2.45 GHz LNA;
the variant's figures are in this README and `doc/design-notes.md`).

## Block diagram

```
 pohreu_pad (drawn)  Lg (lumped)    pohreu_core | pohreu5_core (drawn)                        VDD
 RFIN --+--[Lg]-- IN --||-- G1 --+-- ESD clamp XCL1, XCL2 (p+ twice to VSS),                   |
        |             CIN        |   XCL3 (n+ back)                                  RM (rppd, 66 ohm)
 diodevdd_2kv to VDD             +-- CM (cap_cmim) to SRC                                       |
 diodevss_2kv from VSS           +--[RB1 rhigh]-- VB1                  G2 -- M2 (RF, 48 | 24 x 4/0.13)
                                 |                                           |     drain D2, source TAP
                     M1 (RF, 24 | 8 x 4/0.13 um)                             |     TAP --[CB]-- VSS
                  drain TANK ----+--||-- CC ---------------------------------+
                                 |           VB2 --[RB2 rhigh]-- G2     D2 --+-- ESD clamp XCL4 (p+ to
                  source SRC --[Ls] (lumped) to VSS                          |   VDD), XCL5 (n+ to VSS)
                                                                             +--||-- RFOUT --+ pohreu_pad
                                                                               COUT              (drawn)
 TANK ---[L1 (lumped)]--- TAP
 TANK ---[CT cap_cmim]--- TAP     tank: L1, CT and RT in parallel
 TANK ---[RT rppd]------- TAP
 DC: VDD -> RM -> M2 -> TAP -> L1 -> TANK -> M1 -> Ls -> VSS: one current, two gain stages.
 a | b: the 2.45 GHz LNA (pohreu) | the 5 GHz variant (pohreu5); the table below gives every size.
 pohreu_bias (in the core): beta multiplier + VGS/R cell, DC start-up, EN, VB1 from a 1/8
 replica of the stack, VB2 from a diode at M2's density that sets TAP.
 A 2 kV strike: each pad's diodes take the ampere into the rails; CIN (COUT) hands its edge on
 to G1 (D2), where the clamp holds the thin oxide near 2 V (benches/esd.sp, make esd).
```

| block | file | ports |
|---|---|---|
| `pohreu` | `circuits/pohreu.spice` | RFIN RFOUT VDD VSS EN (the core inside Lg, Ls and L1, the RF pads, and the wire loads of the nets that leave it) |
| `pohreu5` | `circuits/pohreu5.spice` | the same, the 5 GHz variant around `pohreu5_core` |
| `ind_q10` | `circuits/ind_q10.spice` | A B, params l and fq (ideal L and R = 2 pi fq l / 10: Q 10 at fq, 2.45 GHz by default, 5.8 GHz in `pohreu5`) |
| `pohreu_core` | `circuits/pohreu_core.spice` | IN SRC TANK TAP RFOUT VDD VSS EN (drawn: `layout/pohreu_core.py`, 300 x 240 um, with the paths file `build/gds/pohreu_core.paths.json`) |
| `pohreu5_core` | `circuits/pohreu5_core.spice` | the same ports (drawn by the same script, `--cell pohreu5_core`, 300 x 240 um, `build/gds/pohreu5_core.gds` and its paths file) |
| `pohreu_bias` | `circuits/pohreu_bias.spice` | VDD VSS EN VB1 VB2 TR (drawn: `layout/pohreu_bias.py`, inside either core; the stack's replicas M1R, M2R and MD are the cores' own devices, drawn in M1's and M2's rows) |
| `pohreu_pad` | `circuits/pohreu_pad.spice` | PAD VDD VSS (drawn: `layout/pohreu_pad.py`, 110 x 80 um; its own extracted netlist from `layout/pad_extract.py`; both LNAs use it) |

The two LNAs' sizes (the reasons stand beside each device in the circuit files):

| part | `pohreu`, 2.45 GHz | `pohreu5`, 5.8 GHz | why the variant differs |
|---|---|---|---|
| Lg, Ls, L1 (Q 10 at the band) | 8.7, 2.6, 9.4 nH | 5.65, 1.1, 3.35 nH | the band |
| CIN | 2.4 pF (40 um) | 1.2 pF (28 um) | 15 times Ct is enough |
| M1 (RF, fingers of 4/0.13 um) | 24 fingers, 96 um | 8 fingers, 32 um | wT/w and Cgd1's Miller part at 5.8 GHz (review R18) |
| CM | 0.26 pF (13 um) | 13.5 fF (3 um) | each fF of Ct lowers Gm; Lg is small anyway |
| G1 clamp XCL1 to XCL3 | 40 um each | 20 um each | half of CIN's strike current |
| CT, RT | 0.11 pF, 1.6 kohm | 24 fF, 4 kohm | the tank's capacitance is the devices' |
| CC | 1.35 pF | 1.35 pF | |
| M2 | 48 fingers, 192 um | 24 fingers, 96 um | the tank's capacitance (review R18); VB2's headroom at ss_cold |
| M1R, M2R, MD | 3 and 6 fingers, 1 um | 1 and 3 fingers, 0.5 um | 1/8, 1/8 and 1/192 of M1, M2 |
| CB, CDEC, RM, COUT, D2 clamp, bias, stack current | 9.8 pF, 9.8 pF, 66 ohm, 8.4 pF, 80 um, `pohreu_bias`, 0.94 mA | the same | |

## Results

Every locked row of `signoff/pohreu.limits.toml` (at 2.45 GHz) and of
`signoff/pohreu5.limits.toml` (the 5 GHz variant, at 5.8 GHz), with 50 ohm ports and VSS at
their ground, from the sign-off runs `signoff run signoff/pohreu.toml` and `signoff run
signoff/pohreu5.toml` (as `.ci/run` calls them) at commit e70c068 (2026-12-24, each SIGNOFF
PASS; the 2.45 GHz figures are the same to the printed digit as at 2ae2b0d, before the variant).
Every figure marked **extracted** is on the drawn core and both drawn RF pads
(`build/gds/pohreu_core.gds` or `pohreu5_core.gds` with capacitance-only extraction by signoff;
`build/extracted_own/pohreu_pad.spice`, the pad's own netlist) inside the lumped inductors and the
routes' wire loads; **schematic** marks the `--schematic` run of the same benches (`signoff sim
signoff/pohreu.toml sparam noise supply --schematic --samples 0` at 2ae2b0d; the same for
`signoff/pohreu5.toml` at 2404011); the model's rows are from the model bench (the Verilog-A
model fitted at each corner to the extracted LNA, at its band's centre). Both LNAs need VSS at
the ground of the source and load: inductance between them (a bond wire) feeds the output back
into the input and can make the LNA oscillate, and the 5 GHz variant is the more sensitive of the
two (the datasheet's pin table, VSS).

| row | limit | 2.45 GHz: tt | ss_hot | ss_cold | ff_cold | ff_hot | 5.8 GHz: tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s21_low, s21_high: S21 (dB), extracted | 8 to 14 | 10.99 | 10.57 | 10.56 | 11.05 | 9.67 | 11.20 | 10.79 | 10.77 | 11.10 | 9.94 | met |
| S21 (dB), schematic (not the judged netlist: see below) | | 9.79 | 9.35 | 8.99 | 9.84 | 8.94 | 11.34 | 11.14 | 10.69 | 10.94 | 10.44 | |
| s21_spread_db (goal), extracted | at most 4 dB | 1.38 | | | | | 1.26 | | | | | met |
| s21_mismatch: S21, 20 fixed seeds at tt, extracted | 8 to 14 dB | 10.44 to 11.35 (worst sample 3), sigma 0.23 | | | | | 10.76 to 11.78 (worst sample 3), sigma 0.27 | | | | | met |
| nf: noise figure (dB), extracted | at most 5 | 2.67 | 3.42 | 2.29 | 2.16 | 3.50 | 2.98 | 3.76 | 2.47 | 2.47 | 3.90 | met |
| s11_band: S11 over the band, worst (dB), extracted (2.40 to 2.4835; 5.725 to 5.875 GHz) | at most -8 | -17.40 | -13.92 | -12.85 | -18.99 | -12.54 | -15.31 | -15.67 | -13.78 | -14.68 | -13.11 | met |
| k_min: Rollett K, least, 0.1 to 20 GHz, extracted | at least 1 | 10.34 | 10.43 | 10.37 | 11.00 | 10.43 | 5.08 | 5.18 | 4.58 | 5.41 | 5.31 | met |
| delta_max: abs(delta), greatest, extracted | at most 1 | 0.861 | 0.844 | 0.847 | 0.886 | 0.877 | 0.859 | 0.831 | 0.828 | 0.885 | 0.876 | met |
| power: supply power (mW), extracted (schematic 1.31 at tt, both) | at most 2.6 at tt | 1.29 | | | | | 1.29 | | | | | met |
| bias_start: stack current after a supply ramp (mA), extracted | at least 0.3 | 0.940 | 1.003 | 0.725 | 0.926 | 0.913 | 0.938 | 1.001 | 0.725 | 0.927 | 0.928 | met |
| ip1db: input P1dB (dBm), the Verilog-A model by transient | at least -40 | -30.93 | -29.76 | -31.85 | -31.21 | -30.01 | -31.04 | -30.15 | -32.09 | -31.12 | -30.34 | met |
| model_s21: abs(model S21 - transistors' S21) (dB) | at most 0.7 | 0.025 | 0.024 | 0.013 | 0.023 | 0.037 | 0.008 | 0.009 | 0.010 | 0.008 | 0.009 | met |
| nf_typ (stretch): NF at tt, extracted | at most 3.5 dB | 2.67 | | | | | 2.98 | | | | | met |
| s11_typ (stretch): S11 at the band's centre at tt, extracted | at most -12 dB | -19.96 | | | | | -18.06 | | | | | met |
| s21_core (`signoff/pohreu_core.toml`, `signoff/pohreu5_core.toml`; the pads' schematic): S21 (dB), extracted core | 8 to 14 | 11.04 | 10.61 | 10.59 | 11.12 | 9.76 | 11.35 | 10.96 | 10.92 | 11.24 | 10.15 | met |
| s21_pad (`signoff/pohreu_pad.toml`): S21 (dB), core and pads extracted | 8 to 14 | 10.99 | 10.57 | 10.56 | 11.05 | 9.67 | | | | | | met |
| S22 (dB), extracted (no row) | | -8.38 | -8.23 | -8.24 | -8.60 | -8.00 | -5.94 | -5.65 | -5.90 | -6.27 | -5.55 | |
| S21 peak (GHz), extracted (no row) | | 2.387 | 2.369 | 2.336 | 2.402 | 2.457 | 5.620 | 5.649 | 5.562 | 5.581 | 5.726 | |
| input P1dB of the transistors (dBm), transient, extracted (no row; 2.45 GHz: `make compression` at 2ae2b0d; 5.8 GHz: the model bench's eight-step sweep) | (-37 aimed) | -30.83 | -29.69 | -31.84 | -31.06 | -29.98 | -30.88 | -29.98 | -31.95 | -30.96 | -30.13 | |
| thin-oxide peak at 2 kV HBM (V), schematic (`make esd` at dd97a99; not a row of the specification) | 1.6 (the kit's card) | 2.07 | | | | | 2.05 | | | | | not met: `signoff/pending` esd |

Corners (locked): tt 1.2 V 27 C; ss_hot 1.08 V 125 C (res, cap, hbt wcs); ss_cold 1.08 V -40 C
(wcs); ff_cold 1.32 V -40 C (bcs); ff_hot 1.08 V 125 C (res wcs, cap and hbt bcs). Other figures
of the same run, extracted: S12 -38.9 dB and S22 -8.38 dB at tt (S22 -8.00 dB at worst, ff_hot:
no row judges it; the pads and the output clamp cost about 2 dB of it); S21 peak 2.387 GHz at tt
(2.336 to 2.457 GHz over the corners); supply current 1.076 mA at tt (stack 0.940 mA, bias
0.136 mA); leakage with EN low 0.04 uA at tt, 1.82 uA at ff_hot. The sign-off run also plants
`tests/faults/no_startup.patch` (the start-up removed from the circuit and the layout, GDS
rebuilt), which bias_start catches, and `tests/faults/rfout_load_unit.patch` (RFOUT's wire load
written 10p for 10f), which s21_low catches. The core's run (`signoff run
signoff/pohreu_core.toml`) passes DRC (the kit's `ihp-sg13g2.drc` with its recommended rules and
`sg13g2_maximal.drc`; no density or antenna rules), LVS and extraction, and plants
`tests/faults/m1_source_via.patch` (M1's source via array left out), which LVS catches. The pad's
run (`signoff run signoff/pohreu_pad.toml`) passes DRC and LVS (the kit's KLayout deck, which
extracts the ESD diodes) on the pad, and plants `tests/faults/pad_no_vss_diode.patch`
(diodevss_2kv's pad pin left unwired in the layout script), which LVS catches. `make antenna`
(the kit's antenna deck, run by `.ci/run`) finds no violation on the core or the pad. The rule
script (`make test`) measures every listed current path on the GDS by its via cuts: 0.08 to 0.73
ohm (1 ohm budget), every cut at 5 % of its half DC limit or less at 1.2 mA; a 1 x 1 via stack
planted in a copy of the layout script fails it. Mismatch at ff_hot (`make mismatch-ff-hot`, 20
seeds, extracted): 9.13 dB at worst. The 20 crossings of the specification's ranges (`make
crossings`, extracted) meet every row (S21 9.51 dB at least); their table is in
`doc/design-notes.md`. The model's IIP3 (its cubic's, P1dB + 9.6 dB) is -21.5 dBm at tt;
`doc/datasheet.md` compares every figure with the published design's.

The 5 GHz variant, from the same runs (e70c068): S12 -34.5 dB and S22 -5.94 dB at tt (S22 -5.55
dB at worst, ff_hot, no row: the pad's and D2's clamp's capacitance weigh 2.4 times what they do at
2.45 GHz; review R30 plans the output match); supply current 1.074 mA at tt (stack 0.938 mA);
leakage with EN low 0.04 uA at tt, 1.67 uA at ff_hot. Its run plants
`tests/faults/no_startup.patch` (the shared bias and layout script), caught by bias_start, and
`tests/faults/rfout_load_unit5.patch` (the same slip in `circuits/pohreu5.spice`), caught by
s21_low; its core's run (`signoff run signoff/pohreu5_core.toml`, SIGNOFF PASS) passes DRC, LVS
and extraction and catches the shared `tests/faults/m1_source_via.patch` by LVS. `make antenna`
finds no violation on its core, and the rule script finds every listed path on its GDS 1 ohm or
less (`make antenna` and `make test` in the CI run at b5f93b1 named above). Mismatch at ff_hot (`make mismatch-ff-hot5` at 2404011, 20 seeds, extracted): 9.53 to
10.44 dB, sigma 0.25 dB. Its 20 crossings (`make crossings5` at dd97a99, extracted) meet every
row (S21 9.76 dB at least). The design script's variant case (`python3 -m pohreu.design
--variant 5`) and the design notes give why its sizes are what they are (review R18): at
5.8 GHz M1's gate-drain overlap capacitance, through its Miller part, caps the input stage's
gain, so M1 is a third of the 2.45 GHz one's width and M2 half.

ESD (`make esd` at dd97a99, the human-body model at 2 kV through 1.5 kohm, 2 ns rise, on each RF
pin of both LNAs, both polarities, to VSS and to VDD, tt, schematic): each pad's diode takes
1.21 A; behind CIN the clamp holds G1 at 2.07 V over SRC and 1.96 V over VSS (9.8 V with no
clamp), behind COUT D2 at 2.05 V over VSS (4.0 V with no clamp); every negative strike stays
within 1.6 V (1.2 V at G1). The variant: G1 1.96 V over SRC, 1.95 V over VSS; D2 2.05 V over
VSS. The kit's
1.6 V is not held: `signoff/pending` (esd) keeps the miss with three recorded attempts, and
`doc/design-notes.md` gives them. The kit's diode models run far outside their fitted range at an
ampere, so these figures are the models', not silicon's.

The gate's resistance and capacitance (`make ygate`, `make bracket`, review R15) are in
`doc/design-notes.md` (run before the pads and clamps; the fingers' own figures). The schematic
writes M1 and M2 one finger an instance as the extraction does, but with pre_layout=1 the kit's
RF card gives a single finger 40 nm more charge length, so the schematic's M1 holds 31 % more
gate capacitance than the device at rfmode=0, where the extraction's fingers with their wiring
hold 20 % more: its S21 peak sits at 2.27 GHz at tt (2.39 GHz extracted) and its band S11 at
ss_cold is -8.75 dB (-12.85 dB extracted). The rows and the tuning are the extracted LNA's.

![S21 and S11 at the five corners](doc/sparam.png)
![noise figure at the five corners](doc/nf.png)
![gain compression of the model and the transistors at tt](doc/compression.png)
![the drawn core with an RF pad beside it](doc/layout.png)
![the 5 GHz variant: S21 and S11 at the five corners](doc/sparam5.png)
![the 5 GHz variant: noise figure at the five corners](doc/nf5.png)
![the 5 GHz variant: gain compression of the model and the transistors at tt](doc/compression5.png)
![the 5 GHz variant's drawn core with an RF pad beside it](doc/layout5.png)

The plots are drawn by `make plots` and `make plots5` from the sign-off runs' bench folders (the
runs above, at e70c068) and from the GDS.

## Set-up and the two commands

The machine needs ngspice 45, OpenVAF, Magic, Netgen and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), the `signoff` command and a Python 3 with its `venv` module.
The project's Python runs in a virtual environment that the Makefile makes under `build/venv`
from `/usr/bin/python3` (Debian's `python3-venv` installed where `venv` is missing), with the
packages of `requirements.txt` and KLayout's own-version `klayout` module (`make venv`; every
target that needs it makes it first, and puts its `bin` first on PATH so that signoff's posts run
in it too).

```
make sim     # the LNA's benches at typical (S-parameters, noise, start-up and power at tt), on the
             # extracted core: makes the venv, builds the GDS and build/pohreu.osdi first
make test    # the tests: measurement code known answers, design script worked cases, the
             # model's known answers, the layout rule script on its cases and the built core
```

Other targets: `make gds` (both drawn cores and their paths files, the RF pad and its own
extracted netlist; each layout run with a temporary folder of its own under `build/tmp`, since
the kit's PCell library writes one fixed file there: review R26), `make antenna` (the kit's
antenna deck on both cores and the pad), `make esd` (the human-body model on both RF pins of both
LNAs, both polarities, to VSS and to VDD, at tt: every thin-oxide peak, each pad diode's current,
and a check that fails on a peak over 1.6 V), the variant's `make sim5`, `make compression5`,
`make mismatch-ff-hot5`, `make crossings5`, `make s2p5`, `make plots5` and `make signoff5`, `make ygate` and `make bracket` (the gate's Y11 and the one-instance
bracketing run), `make model` (the Verilog-A model, compiled by
OpenVAF), `make design` (the design script), `make plots` (the plots above), `make compression`
(transient IP1dB of the transistors at the five corners), `make mismatch-ff-hot` (20 seeds at
ff_hot), `make crossings` and `make crossings-compression` (the crossings of the specification's
ranges), `make s2p` (a Touchstone file a corner), `make gm-temp` and `make sensitivity` (the
datasheet's runs), `make signoff` (the 2.45 GHz LNA's three sign-off runs). `python3 -m pohreu.netlist_check`
compares the design script's equations with the circuit's sizes; `python3 -m layout.rules GDS
[--paths GDS.paths.json]` measures the kit's LU.b and wide-line spacing rules on a GDS, fails a
MIM over Activ, GatPoly or a resistor body, and, given the paths file the layout script writes
beside the GDS, counts each listed current path's via cuts at the kit's LEF figures (1 ohm a path,
half the kit's DC limit a cut; metal is taken as ideal).

**signoff** is a tool this project needs: the machine's sign-off command (`signoff help`). It
judges the layout and the benches against the locked rows; the project does not wrap or
reimplement it. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means every failure is on `signoff/pending`. `.ci/run` installs what the project uses, builds the
GDS and the model, runs `make test`, `make antenna` and `make esd` (a peak over 1.6 V is a listed
miss while `signoff/pending` holds the row esd, and fails CI otherwise), then `signoff run` of
`signoff/pohreu_core.toml`, `signoff/pohreu_pad.toml`, `signoff/pohreu.toml`,
`signoff/pohreu5_core.toml` and `signoff/pohreu5.toml`, prints
`signoff/pending` and its own wall time, and fails on anything but PASS or OPEN from any.

## Layout of the repository

- `circuits/`: the seven blocks, hand-written SPICE, one a file, with the reason for each size
  beside the device.
- `model/`: the Verilog-A model (`pohreu.va`); its fit and closed forms are `pohreu/model.py`,
  its bench `pohreu/model_bench.py`.
- `layout/`: klayout.db scripts that draw either core from its circuit file (`pohreu_core.py`,
  `--cell pohreu_core` or `pohreu5_core`, which places the bias of
  `pohreu_bias.py`, draws the ESD clamps and writes the paths file of the current paths beside
  the GDS) and the RF pad (`pohreu_pad.py`) with the kit's PCells, the pad's own extraction
  (`pad_extract.py`: the kit's KLayout LVS deck for the ESD diodes, Magic for the wiring), small drawing helpers (`parts.py`), the rule script (`rules.py`), the kit's antenna
  deck's runner (`antenna.py`) and the picture (`picture.py`).
- `benches/`: plain ngspice decks (sparam, noise, supply, compression, gm, esd), one set for both
  LNAs: the configuration's band file (`band_2g45.spice`, `band_5g8.spice`, read back by
  `pohreu/band.py`) picks the LNA and its frequencies; each writes raw files,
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
- `signoff/`: the configurations `pohreu.toml` and `pohreu5.toml` (every row of each LNA, its
  core and pads extracted), `pohreu_core.toml` and `pohreu5_core.toml` (each drawn core: DRC,
  LVS, s21_core) and `pohreu_pad.toml` (the pad with the core: DRC, LVS, s21_pad), the locked
  limits files (copied unchanged from the shared lock), `crossings.toml` and `crossings5.toml`
  with their shared corners `crossing_corners.toml` (design runs, not sign-offs), and `pending`.
- `doc/datasheet.md`: the user guide and datasheet.
- `doc/design_review.rst`: the design review's findings R1 to R31 and the run or test that
  covers each (R17 open on its 1.6 V; R19, R23, R24 and R27 to R31 open, for the parts not built
  yet); `doc/design-notes.md`: each design failure met, with its cause and fix.
