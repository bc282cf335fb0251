# Pohreu design notes

Each design failure met while building Pohreu, with its cause and its fix. Figures name the run
that made them. "Tuning run" below means an ngspice AC and .noise run of the whole LNA at tt
(kit models through `pohreu/spice.py`) with the bias block replaced by two ideal gate voltages
(VB1 0.54 V, VB2 1.0 V, stack current 1.04 mA): a scratch deck used while sizing, not kept in
the repository; the benches and the sign-off run replace its figures in README and
`doc/design_review.rst`.

## The LNA at typical (first circuit, four corners, schematic)

### Device choice for M1 (tuning run of the device alone)
- Seen: at the same gate voltage the kit's 0.13 um sg13_lv_nmos carries less current than the
  0.2 um one (W 20 um, VGS 0.6 V, VDS 0.5 V: 0.40 mA against 0.66 mA), so a first guess that the
  shortest device is the strongest was wrong.
- Cause: the halo implants' reverse short-channel effect raises VT at L = 0.13 um (VT 0.45 V).
- Fix: compared per gate capacitance instead: at gm/Id 13 to 15, Cgg with overlaps per mS of gm
  is lowest at L = 0.13 um (W 96 um: gm 13 mS at 1 mA, Cgg about 0.12 pF), so M1 stays at
  0.13 um; M2 too.

### Tank resonance low (tuning run)
- Seen: with CT 17 x 17 um (0.43 pF) and L1 6.8 nH the S21 peak sat at 2.325 GHz.
- Cause: the capacitance already at TANK (M1's drain junction and Cgd, CC in series with Cgs2,
  RT's and CT's parasitics) is about 0.2 pF, more than first counted.
- Fix: CT 13 x 13 um (0.26 pF) after M2 was doubled; the S21 peak is at 2.475 GHz in the
  tuning run.

### Input resistance low (tuning run)
- Seen: with Ls 1.2 nH from gm1 Ls / Ct = 35 ohm, Re Zin was 31 ohm (S11 -12.5 dB at 2.45 GHz).
- Cause: M1's Cgd (about 40 fF of overlap) sees the tank's gain near resonance; its Miller
  current shunts the gate, so the degeneration's real part comes out lower than gm1 Ls / Ct.
  The design script's first-order match does not hold this term.
- Fix: Ls 2.2 nH and Lg 8.6 nH: Re Zin 45.6 ohm, S11 -23.8 dB at 2.45 GHz, -16.0 dB at worst
  in the band.

### Output match (tuning run)
- Seen: S22 -10 dB, Zout 49.5 - j33 ohm.
- Cause: COUT of 2.4 pF is -j27 ohm at 2.45 GHz, in series with the output.
- Fix: COUT 8.4 pF (75 x 75 um): S22 -13.3 dB; what is left is M2's drain capacitance.

### Gain short with the planned tank (tuning run)
- Seen: S21 8.0 dB at 2.45 GHz with Req about 0.30 kohm and M2 equal to M1.
- Cause: the loaded Q of 3 or less caps Req near 3 w L1; L1's own Q-10 loss is then 30 % of
  the tank's conductance and M1's rds another 25 %, so "Req mostly RT" and more gain pull apart.
- Fix: M2 doubled to 192 um (gm2 12.6 -> 15.9 mS at the same current, and 15 mV less VGS for
  headroom) and RT raised to 0.97 kohm (Req about 0.33 kohm, loaded Q about 3.2): S21 10.1 dB at
  2.45 GHz, NF 2.78 dB. RT is the largest single conductance of the tank but not its majority;
  the rest (M1's rds) also scales as 1/I, so it tracks the bias resistor too.

### Bias block (circuits/pohreu_bias.spice; DC, transient and mismatch runs of the stack with the
### bias in scratch decks at the four corners, and signoff sim of the benches)
- Start-up never released (first try: 9.7 mA at tt, the VGS/R loop latched). Cause: the "weak"
  0.15/20 um NMOS pull-down of the sense node drew 1 uA, and two series PMOS sense copies starved
  each other. Fix: one sense per current rail with a 0.15/100 um pull-down (0.2 uA), combined by
  a NAND, and the kicks in series with EN-gated switches.
- A beta multiplier alone was too temperature-dependent: its current went x0.76 at -40 C and
  x1.43 at 125 C, and to 0.63 of its tt value at ss_cold, so gm1 moved -11 %/+8 % over
  temperature and the ss_cold stack fell near 0.66 mA (the compression budget needs 0.8 mA).
  Cause: at this density M1 needs x0.93 and x1.23 of the current for a constant gm, less than a
  beta multiplier's near-PTAT slope. Fix: a VGS/R cell (falling with temperature) feeds 38 % of
  the replica current: gm1 within 4 % (tt) and 6 % (ss) from -40 to 125 C, 0.85 mA at ss_cold.
- TAP from the beta-multiplier current alone ran 0.27 to 0.46 V over temperature and left no VB2
  headroom at ss_hot. Fix: TAP from the mixed current, one unit of each rail: 0.29 V at ss_cold,
  0.37 V at ss_hot; VB2 at least 0.20 V under VDD.
- A longer replica (L 0.26 um) for better matching did not track M1 (its current ratio to M1 ran
  3.05 to 4.54 over temperature). Fix: the replica keeps M1's length and 4 um fingers; N = 8
  (1.56 um2 a device). The stack current's mismatch sigma is then 5.1 to 5.7 % (20 seeds), over
  the 4 % first aimed at; N = 6 would give about 4.1 % for 40 uA more bias. N = 8 was kept: the
  locked mismatch row is met with room (S21 8.94 dB at worst of 20 seeds, sigma 0.38 dB, in the
  signoff sim sparam run at tt).
- When the core's M2 was doubled, TAP rose 44 mV: the replica M2R and the diode MD no longer sat
  at M2's current density. Fix: M2R 24 um (1/8 of M2) and MD 1 um (1/192 of M2).
- MD with a 0.5 um finger gave a TAP sigma of 13 mV. Fix: a 1 um finger (about 10 mV).

### Input match retuned after the design script's check (signoff sim sparam at tt)
- Seen: the transistor run's Zin at 2.45 GHz was 44.4 - j4.3 ohm (S11 -22.5 dB): 0.6 ohm under
  the 50 +- 5 ohm of review R5, though the design script's full Zin of the same sizes said 51 ohm.
- Cause: the script's loop leaves out the MIMs' parasitics and M1's gate resistance and
  non-reciprocal capacitances; the tuning had stopped at a good S11 rather than at 50 ohm.
- Fix: Ls 2.2 -> 2.5 nH, Lg 8.6 -> 8.85 nH: Zin 50.0 + j0.0 ohm in the tuning run with the real
  bias, S11 -34.6 dB and -19.7 dB at worst in band (signoff sim sparam at tt). The extra
  degeneration cost 0.5 dB of S21, bought back with RT 0.97 -> 1.15 kohm (S21 9.76 dB at tt;
  loaded Q about 3.5, over the plan's 3, with the corner spread of S21 0.75 dB in the sign-off
  run, so the plan's reason for Q 3, detuning over the MIM corner, is met).

### The tank sits above the band (design script's netlist check)
- Seen: the design script puts the tank's own resonance near 2.67 GHz (a transistor run of the
  tank as M1's drain sees it, without M1, crosses zero phase at 2.83 GHz), while the S21 peak is
  at 2.48 GHz; the core's first comment said CT resonates L1 at 2.45 GHz.
- Cause: the series input loop's response falls with frequency, so the product peaks below the
  tank; the tuning centred the S21 peak, not the tank.
- Fix: kept (a flat, stagger-tuned band: review R1 asks for the S21 peak in 2.40 to 2.50 GHz);
  the comment in circuits/pohreu_core.spice now says so.

### Design script against the transistors (python3 -m pohreu.netlist_check)
- NF predicted 0.66 dB high (3.44 against 2.78 dB): the script's noise terms leave out the
  feedback of M1's drain noise through Cgd1 (0.45 against 0.23 in F when solved with Cgd1 as a
  branch). Not changed in the equations; the script prints its figure beside the sign-off run's.
- S22 predicted 5 dB too good: output_impedance leaves out Cgd2's feedback from M2's drain to its
  gate (with it: Zout 50.1 - j21.1 ohm, S22 -13.7 dB; the transistors give 48.0 - j21.2 ohm).
  Not changed; reported.

### Supply bench stopped at ss_cold (signoff run)
- Seen: `TRAN: Timestep too small; time = 0.000200309 ... trouble with node "inb"`: case B's EN
  edge at ss_cold, after Ls and Lg were changed; bias_start gave no value at ss_cold and the
  planted fault could then catch nothing.
- Cause: ngspice's step control at the 1 us EN edge with 0.5 us as the largest step (the kit's MOS
  trap); the same deck passed with a 10 us edge, with trtol=1, or with 0.1 us steps.
- Fix: the largest step is 0.1 us (9 s a corner): all four corners and the fault run pass.

### Kit observation (not a Pohreu failure)
- The kit's resistors_mod_mismatch.lib draws nsmm_rsh, nsmm_w and nsmm_l as
  gauss(1, 1, ...), which in ngspice is a mean of 1 with a spread of 1, not a mean of 0: in the
  mismatch runs every resistor may sit about one mismatch sigma (rsh 1.5 %) off on average. The
  kit file is not the project's to change; the mismatch row uses the kit as it is.

### Measurement code (pytest known-answer tests)
- The poly-resistor noise check passed whatever the value. Cause: pytest.approx's default absolute
  tolerance (1e-12) is far above 4kT (1.7e-20). Fix: compare a ratio near 1, with Re Z from an AC
  run, since rhigh's impedance has about 15 degrees of phase.
- An ASCII raw file cut inside its last number still parsed. Cause: the count of values stays the
  same when only digits are lost. Fix: ngspice ends every point with a blank line, so a complete
  block must end in two newlines.
- Noise raw files broke the name parsing. Cause: noise vector names hold spaces ("body 1/f
  noise"), and PSP writes two vectors both named ..._flicker. Fix: the variable table is split on
  tabs; duplicated names stay reachable through items().
- The stack current was not found by its name. Cause: `write op.raw l.xdut.xls.l1#branch` stores
  it as i(l.xdut.xls.l1). Fix: the reader also tries that name.
- After a .noise sweep the current plot is the integrated noise, and a single-point run makes no
  integrated plot. Fix: the 2.45 GHz file is written straight after its run, the sweep's spectra
  come from `setplot previous`, and the post checks each plot's name.
- The series RLC test could not catch swapped ports (it is symmetric). Fix: an active stand-in
  with feedback, checked against scikit-rf's y2s.

### Noise shares (review R4; signoff run, noise bench at tt and ss_hot, noise_contrib.txt)
The five largest of each corner (share of F - 1):

| device | tt (NF 2.81 dB) | ss_hot (NF 3.61 dB) |
|---|---|---|
| Lg's Q-10 loss (r.xdut.xlg.r1) | 31.0 % | 28.9 % |
| M1 | 22.6 % | 25.1 % |
| RM | 11.2 % | 11.6 % |
| L1's loss | 9.9 % | 10.3 % |
| RT | 9.1 % | 8.6 % |
| (then Ls's loss, M2) | 7.4 %, 6.8 % | 6.8 %, 6.7 % |

The inductors' losses make 48 % of F - 1 at tt: the budget's 1.1 dB for them was about right.

### Compression bench run time
- Seen: with 4 ps steps and 31 power steps of 60 ns, one corner took 5 to 7 minutes once the real
  bias (about 50 devices) was in (the same deck took 25 s with ideal gate sources).
- Cause: PSP evaluations per time point, not convergence (2.5 iterations a point at tt and
  ss_hot alike).
- Fix: 8 ps steps (51 points a period), 26 steps of 50 ns from -42 dBm: 100 to 132 s a corner,
  and IP1dB moved from -29.58 to -29.49 dBm (signoff sim compression at tt, before and after, on
  the netlist before the input retune).

## Corners and mismatch (five corners, crossings), then the drawn core

Runs here are `signoff sim signoff/pohreu.toml sparam noise supply --samples 0` at the five
locked corners. Until the core was drawn they ran on the schematic with the wire loads and the
MIM bottom-plate loads (below); since then, on the extracted core, as the sign-off run does.

### Gain low at ff_hot (review R10)
- Seen: ff, 1.08 V, 125 C, res wcs, cap bcs gave S21 7.85 dB (the first circuit, centred at
  9.8 dB at tt); gm1 11.0 mS against 13.2 mS at tt, stack 0.96 mA; detuning by the low MIMs cost
  only about 0.2 dB of it.
- Cause: the bias summed 62 % PTAT (beta multiplier) with 38 % VGS/R current. Fast and hot, the
  VGS/R current is small (low VT, and VGS falls with temperature) and the high rppd lowers the
  PTAT part, so the stack got no more current at 125 C than at 27 C, where M1 needs x1.23 for the
  same gm.
- Tried first, no use: TAP raised 20 mV (bias XRT 120 -> 140 um) for M1's VDS: +0.05 dB at
  ff_hot; reverted.
- Tank and output re-centred: L1 6.8 -> 9 nH with CT 0.26 -> 0.11 pF (same resonance, more Req),
  RT 1.15 -> 1.6 kohm, RM 53 -> 66 ohm (RM of 72 ohm left S22 at -9.3 dB), Ls 2.5 -> 2.6 nH:
  S21 11.58 (tt), 10.91 (ss_hot), 11.61 (ss_cold), 11.84 (ff_cold), 10.07 dB (ff_hot).
- Fix in the bias: more of the replica's feed from the PTAT rail. 34 + 14 units (rail A + rail
  C) gave 11.84 dB at tt and 11.29 dB at ff_hot for 1.44 mW; 31 + 13 gave 11.33 and 10.75 dB for
  1.32 mW, but only 0.69 mA at ss_cold, under the architecture's 0.8 mA for the cold corners'
  compression. Kept: 31 + 22 (74 % PTAT), 0.81 mA at ss_cold, 1.06 mA and 1.45 mW at tt, within
  the 1.6 mW that the budget allows for the cold corners' compression. The bias then draws
  0.152 mA at tt, 2 uA over its 0.15 mA budget: its feed is 1/8 of the larger stack.

| S21 (dB) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first circuit, schematic (README's sign-off run then; ff_hot from the crossing run that found it) | 9.76 | 9.22 | 9.98 | 9.85 | 7.85 |
| tank, output, Ls re-centred, with plate loads, schematic | 11.58 | 10.91 | 11.61 | 11.84 | 10.07 |
| and Lg 8.45 nH, feed 31 + 13, schematic | 11.33 | 11.19 | 10.56 | 11.30 | 10.75 |
| the same, extracted core (feed 31 + 21) | 10.77 | 10.32 | 10.20 | 10.95 | 10.14 |
| Lg 8.0 nH, L1 8.2 nH, feed 31 + 22, extracted (kept) | 10.91 | 10.56 | 10.62 | 10.98 | 9.92 |
| the same, schematic (`--schematic`: no wiring or plate loads of the core) | 11.32 | 11.05 | 11.27 | 11.33 | 9.88 |

On the schematic, now without the core's plate loads, the inductors tuned for the extracted core
put the band's S11 at ff_hot at -7.43 dB (-11.37 dB at tt, -9.68 dB at ff_cold): the schematic
alone is no longer the netlist that the rows judge, and it misses the band's S11 there. Every
figure in the README is from the extracted core.

### The band's S11 at ss_cold with the MIMs' bottom plates (review R13)
- Seen: with the bottom-plate loads in the schematic (CIN's 16.4 fF on IN, CM's 3.3 fF on SRC)
  and Lg 8.85 nH, the band's S11 was -9.79 dB at ss_cold (cap wcs) against -13.4 dB at ff_hot.
- Cause: the input loop resonates low when the MIMs are high; the plates add to it.
- Fix: CIN turned so that its bottom plate is on IN (the pad side), not G1; Lg 8.85 -> 8.45 nH:
  -11.55 dB at ss_cold, -12.05 dB at ff_hot on the schematic. Extracted, with Lg 8.45 nH: -9.33 dB
  at ss_cold (G1 carries 21 fF of wiring, IN 19 fF); Lg 8.0 nH: -12.38 dB at ss_cold, -11.81 dB
  at ff_hot (kept).

### The drawn core (layout/pohreu_core.py, layout/pohreu_bias.py; signoff run of
### signoff/pohreu_core.toml: DRC, LVS, extraction)
- pSD.b between PMOS units 0.42 um apart, and pSD.b, EXTB.b, EXTB.c and Sal.b between rppd
  segments 0.6 um apart: each PCell draws its own implant and block layers. Fix: one pSD box over
  each PMOS row, one pSD, EXTBlock and SalBlock box over each resistor chain; the chain's segment
  count chosen so that the segments divide the length exactly on the 10 nm grid (a last segment
  10 nm longer left notches).
- M2.d (least Metal2 area): 1 x 2 via stacks on the tie strips and resistor pads left 0.14 um2
  of Metal2 (limit 0.144). Fix: 1 x 3 and 2 x 2 stacks, landing pads at least 0.75 um long.
- The ring around M1 and M2 was four bars joined only through the substrate: signoff's LVS said
  the net reached the rest of itself only through the substrate. Fix: Metal1 across the corners.
- First floorplan, M2 over CB at the bottom right: G2 carried 47 fF (34 fF to VSS) on a 200 um
  route, and full-length finger straps put 28.8 fF between SRC and TANK. Fix: M2 turned upright
  between CC and CB1, each finger contacted only at its bus end: G2 22.8 fF, SRC-TANK 14.7 fF;
  the core went from 300 x 300 to 300 x 240 um.
- Extracted, the S21 peak fell from 2.45 to 2.32 GHz and S21 lost 1.1 dB at tt (with Lg 8.45 nH,
  L1 9 nH). Cause: the wiring (TANK 39 fF, of it 15 fF to SRC; TAP 82 fF; D2 65 fF; G1 21 fF)
  and Magic's devices a finger each (the wiring alone, put on the schematic's devices, gave
  10.91 dB and a 2.39 GHz peak). Fix: the lumped inductors, which are not drawn: L1 9 -> 8.2 nH,
  Lg 8.45 -> 8.0 nH (peak 2.43 GHz at tt).
- Not fixed: S22 is -9.0 to -9.6 dB extracted (-10.3 dB on the schematic): D2's 65 fF, half of it
  to TAP through M2's own finger straps. No row judges S22; a smaller RM would buy it back at
  about 0.4 dB of S21.

### Crossings (`make crossings`: signoff/crossings.toml, sparam, noise and supply, extracted core)
Every crossing of the architecture's Corners section was run once; each meets every locked row
(S21 8 to 14 dB, NF 5 dB, band S11 -8 dB, K above 1, |delta| below 1, stack current after the
ramp 0.3 mA; the power row is the typical corner's, shown here for reference). Names: rb/rw and
cb/cw are the resistors and MIMs at bcs or wcs; sf and fs with typical passives.

| where | s21_low | nf | s11_band | k_min | delta_max | power | bias_start |
|---|---|---|---|---|---|---|---|
| ss_hot_rb_cb | 11.26 | 3.147 | -14.12 | 6.393 | 0.8894 | 1.823 | 1.473 |
| ss_hot_rb_cw | 11.22 | 3.183 | -13.91 | 6.505 | 0.8503 | 1.823 | 1.473 |
| ss_hot_rw_cb | 10.58 | 3.28 | -11.95 | 5.765 | 0.8783 | 1.409 | 1.141 |
| ss_cold_rb_cb | 11.31 | 2.075 | -15.94 | 6.3 | 0.8867 | 1.271 | 1.026 |
| ss_cold_rb_cw | 11.2 | 2.115 | -12.78 | 6.444 | 0.8459 | 1.271 | 1.026 |
| ss_cold_rw_cb | 10.73 | 2.171 | -13.4 | 5.634 | 0.8754 | 1.006 | 0.8129 |
| ff_cold_rw_cw | 10.32 | 2.25 | -11.85 | 5.857 | 0.8303 | 1.241 | 0.8221 |
| ff_cold_rb_cw | 10.84 | 2.148 | -12.29 | 6.501 | 0.8451 | 1.574 | 1.041 |
| ff_cold_rw_cb | 10.46 | 2.2 | -13.29 | 5.643 | 0.8748 | 1.241 | 0.8221 |
| ff_hot_rb_cb | 10.67 | 3.208 | -14.2 | 6.531 | 0.8892 | 1.736 | 1.406 |
| ff_hot_rw_cw | 9.854 | 3.409 | -12.64 | 6.133 | 0.8348 | 1.334 | 1.083 |
| ff_hot_rb_cw | 10.6 | 3.253 | -13.26 | 6.655 | 0.85 | 1.736 | 1.406 |
| sf_cold | 10.78 | 2.141 | -16.52 | 6.1 | 0.8601 | 1.128 | 0.9109 |
| sf_hot | 10.86 | 3.207 | -17.85 | 6.132 | 0.8638 | 1.598 | 1.293 |
| fs_cold | 10.12 | 2.214 | -15.83 | 6.356 | 0.8598 | 1.064 | 0.8606 |
| fs_hot | 10.35 | 3.277 | -17.08 | 6.306 | 0.8633 | 1.512 | 1.226 |
| ff_hot_typ | 10.34 | 3.273 | -17.12 | 6.267 | 0.8633 | 1.512 | 1.226 |
| tt_low | 10.57 | 2.625 | -17.05 | 6.179 | 0.8617 | 1.263 | 1.022 |
| tt_high | 11.23 | 2.559 | -17.44 | 5.861 | 0.8611 | 1.648 | 1.091 |
| ff_cold_low (added below) | 9.801 | 2.266 | -12.92 | 5.905 | 0.8752 | 0.9522 | 0.7708 |

Least S21 9.80 dB (ff_cold_low; 9.85 dB at ff_hot_rw_cw), greatest 11.31 dB (ss_cold_rb_cb); worst band S11 -11.85 dB
(ff_cold_rw_cw); the least stack current 0.77 mA (ff_cold_low; 0.81 mA at ss_cold_rw_cb, as at the locked ss_cold). None is
mended or listed: none misses a row. (The same crossings on the schematic, before the core was
drawn, with the plate loads: S21 10.22 to 11.95 dB, band S11 -10.75 dB at worst.)

One more crossing, ff at 1.08 V and -40 C (res wcs, cap bcs), has the least stack current of the
ff crossings, 0.77 mA, under the 0.8 mA that the compression budget sets at ss_cold; it was added
to signoff/crossings.toml as ff_cold_low, run with sparam, noise and supply (its line in the
table above) and the compression bench (`make crossings-compression`, extracted): S21 9.80 dB, band S11 -12.92 dB, IP1dB of the
transistors -30.73 dBm (ss_cold_rw_cb -30.99 dBm, ff_cold_rw_cw -30.64 dBm), within the -37 dBm
budget: the 0.8 mA is a means to that budget, not a row.

### Mismatch at ff_hot (`make mismatch-ff-hot`, 20 seeds, extracted core)
S21 from 9.23 dB (sample 3) to 10.49 dB, mean 9.93 dB, sigma 0.32 dB: every sample at least
8.5 dB. (On the schematic before the core was drawn, feed 31 + 13: 9.73 to 11.29 dB.)

## The Verilog-A model (model/pohreu.va, pohreu/model.py, pohreu/model_bench.py)

Runs: `signoff sim signoff/pohreu.toml model --corner C` (the model bench on the extracted core),
and the known-answer tests of `tests/test_model.py`.

- Fitting rin, lin, cin from the input admittance with the output shorted left the model's S11
  1.2 dB off the transistors' (4.6 dB with the other sign of gm). Cause: the model's feedback
  through cf does not follow the LNA's own reverse phase with the output shorted. Fix: the input
  network is fitted from Zin with 50 ohm at the output, counting the model's own feedback, and
  each group of parameters is refitted until none moves: S11 error 0.03 to 0.11 dB.
- The output current's sign: gm v injected into rfout matches the phase of the transistors'
  forward admittance; the other sign does not. Kept.
- The first least-squares fit of lin and cin came out near zero and hugely negative. Cause: the
  two columns differed by about 20 orders of magnitude. Fix: both scaled by w0.
- The model's transient at 8 ps steps lost 0.10 dB of gain against its AC result. Cause: the
  integration damps the input resonance (Q about 5). Fix: the model runs at 2 ps steps (0.01 dB);
  the transistors stay at 8 ps, as in the compression bench (their offset cancels in IP1dB).
- A pure cubic read off 2 dB steps put its 1 dB point up to 0.13 dB low. Fix: the model's sweep
  uses 1 dB steps (0.03 dB).
- The sweep's first step is itself 0.06 dB compressed, so the textbook a3 = 0.145 gm / A1dB^2
  put the model's IP1dB 0.24 dB off. Fix: a3 counts that reference step; it reduces to the
  textbook form as the step goes to zero.
- Not fixed: the model's IP1dB sits 0.17 to 0.23 dB under the transistors' short sweep at every
  corner. Cause: the compressed output fed back through cf; with cf = 0 the transient matches the
  closed form. Within review R9's 1 dB.
- The transistors' short sweep (-42 dBm, then 2 dB steps from -34 to -22 dBm, 40 ns a step) agrees
  with `make compression`'s 26 steps within 0.09 dB at every corner, in about 100 s a corner on
  the extracted core (review R14).

## The rule script (layout/rules.py, tests/test_rules.py)

### Limits no case could tell (review R22)
- Seen: four one-line changes to the script's limits (TopMetal2 wide-line width 5 to 2 um, M1.f
  run 10 to 2 um, Mn.e run 1.0 to 0.3 um, Mn.f width 10 to 3 um) left every test passing.
- Cause: the cases sat each side of the spaces, and of only some widths and runs, and those far
  from the limit.
- Fix: `tests/cases/edges.py` draws every space, width and run of every rule, and LU.b's reach,
  once at the number (passes) and once 1 nm past it (fails), with the rule's other two numbers
  well on their failing side. A test reads the numbers from the kit's deck
  (`sg13g2_tech_default.json`, the figures its `ihp-sg13g2.drc` lets win) and checks the deck's
  rule files read them as the script does; another writes copies of the script with a limit
  changed (the four above and others, and each number moved by the kit's 5 nm grid each way)
  and expects a case to fail in each.

### MIMs over devices on the drawn core (review R21)
- Seen: the new rule MIM.dev fails the built core with 106 overlaps (the bias's two 1 pF MIMs,
  x 2.9 to 60.1 um, y 28.4 to 54.4 um, over the PMOS rows' Activ and GatPoly).
- Cause: the bias layout (`layout/pohreu_bias.py`) places both MIMs over the PMOS rows.
- Fix: the layout moves them off every device; until then `test_built_core[MIM.dev]` fails.

### Current paths by count (review R16)
- C-only extraction sees no via resistance, so PATH.r and PATH.i count the cuts of each path
  named in the paths file beside the GDS: metal as ideal, each cut at its tech-LEF RESISTANCE,
  the network solved by its graph Laplacian. Metal sheet resistance is left out, so a path's
  figure is a floor, not the whole. The LEF's DCCURRENTDENSITY AVERAGE of a cut layer is read
  as mA a cut (Via1 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA).
- A current rule that averaged the current over a level's cuts would pass a lone cut beside a
  low-resistance branch: `path_i_uneven_24ma` (0.355 mA in the lone cut, 0.04 mA on average)
  fails on that one cut.

## The kit's RF transistors (rfmode=1, finger by finger)

Runs, all at sources 576733b, `--samples 0`, two jobs:
- **ygate**: `make ygate JOBS=2`: the gate bench (pohreu/ygate_bench.py) on the extracted core
  (build/ygate) and on the schematic (build/ygate-schematic) at tt, ss_hot and ff_hot, then the
  gate parts (pohreu/ygate_parts.py, build/ygate-parts/CORNER/table.md) at the same operating
  points. The extracted core is this branch's drawing (layout at d7ce59e).
- **bracket**: `make bracket JOBS=2`: sparam and noise at ss_hot and ff_hot, M1 and M2 each as one
  instance (schematic), finger by finger (schematic) and extracted (build/bracket/table.md).
- **layout-rf**: the drawing of branch layout-rf at d9451e8 (gates contacted at both ends, via
  arrays filling the gate buses) drawn in a copy of this branch under build/layout-rf with its
  layout/*.py, then `signoff sim signoff/pohreu.toml ygate sparam` (tt, ss_hot, ff_hot) and
  `noise` (ss_hot, ff_hot) there.

### The gate bench (Y11 at 2.45 GHz, the fingers as the judged netlist writes them)

| netlist | corner | Re(1/Y11) M1 ohm | Cgg M1 fF | wiring on g1 fF | M1 judged fF | M1 rfmode=0 fF | short % | Re(1/Y11) M2 ohm | M2 judged fF | M2 rfmode=0 fF | short % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted (ygate) | tt | 4.65 | 102.2 | 20.6 | 122.8 | 114.8 | -7.0 | 2.57 | 193.7 | 196.9 | 1.6 |
| extracted (ygate) | ss_hot | 4.65 | 95.4 | 20.6 | 116.1 | 107.6 | -7.9 | 2.48 | 187.1 | 189.9 | 1.4 |
| extracted (ygate) | ff_hot | 4.52 | 99.0 | 20.6 | 119.6 | 112.4 | -6.4 | 2.34 | 190.6 | 195.8 | 2.7 |
| schematic (ygate) | tt | 4.34 | 151.0 | 0 | 151.0 | 114.9 | -31.4 | 2.34 | 257.3 | 197.3 | -30.4 |
| schematic (ygate) | ss_hot | 4.33 | 141.6 | 0 | 141.6 | 107.7 | -31.5 | 2.27 | 248.0 | 190.2 | -30.4 |
| schematic (ygate) | ff_hot | 4.22 | 146.8 | 0 | 146.8 | 112.5 | -30.5 | 2.16 | 253.3 | 196.1 | -29.2 |
| extracted, drawing d9451e8 (layout-rf) | tt | 4.65 | 102.2 | 35.4 | 137.6 | 114.8 | -19.8 | 2.57 | 214.2 | 196.9 | -8.8 |
| extracted, drawing d9451e8 (layout-rf) | ss_hot | 4.65 | 95.4 | 35.4 | 130.8 | 107.6 | -21.6 | 2.48 | 207.6 | 189.9 | -9.4 |
| extracted, drawing d9451e8 (layout-rf) | ff_hot | 4.52 | 99.0 | 35.4 | 134.4 | 112.4 | -19.6 | 2.34 | 211.1 | 195.8 | -7.8 |

"short %" is 100 (1 - judged/rfmode=0); a negative figure means more capacitance than the
schematic's device at rfmode=0. The stack current is 0.942, 1.011 and 0.958 mA (extracted) and
0.956, 1.025 and 0.972 mA (schematic) at tt, ss_hot and ff_hot.

### What makes up Re(1/Y11) (gate parts)
The RF card (sg13g2_lv_nmos_psp_rf) gives each instance, by PSP 103's formula with the kit's
ngcon = 2, RG = rshg (W_f/6 + xgw)/(2 L) + rint/(W_f L_f) + ng rgo across its ng fingers in
parallel: one 4 um finger has rg 73.9 ohm = rgo 40 + rint's 25.1 + rshg's 8.8 (3 ohm/sq). The
gate parts switch each mechanism off alone in a patched copy of the card (the all-on case
reproduces the bench's Y11 within 1e-6); the three parts add up to Re(1/Y11) within 0.01 ohm:

| at tt, ohm | M1, 24 fingers (judged) | M2, 48 fingers (judged) | M1 as one instance |
|---|---|---|---|
| Re(1/Y11) | 4.65 | 2.57 | 42.68 |
| card's rgo, divided among the instances | 1.67 (40/24) | 0.83 (40/48) | 40.00 |
| card's rint (silicide to poly over the gate area) | 1.04 | 0.52 | 1.04 |
| card's rshg (3 ohm/sq, W/(12 L) and xgw) | 0.37 | 0.18 | 0.37 |
| NQS channel | 1.48 | 0.93 | 0.51 |
| substrate network | 0.10 | 0.10 | 0.76 |

At ss_hot and ff_hot the card's rg is the same and the NQS part 1.46 and 1.29 ohm (M1), 0.84 and
0.67 ohm (M2). The NQS part is a tenth of the long-channel 1/(5 gm): gm1 12.4 mS gives 16.1 ohm,
the card 1.48 ohm (about 1/(54 gm)); at L = 0.13 um velocity saturation sets gm, not the
channel's charge conductance that sets this term, and the intrinsic Cgs is only part of Cgg. The
device at rfmode=0 has a gate resistance too: rint alone, 1.04 ohm for M1.

### The gate resistance from the drawing (branch layout-rf at d9451e8)
Read from layout-rf's layout/pohreu_core.py (row() and draw()) and its GDS, drawn in the copy:
- M1: 24 fingers 0.13 x 4.0 um at 0.51 um pitch; a poly bar at each end, 0.18 um of finger poly
  from the channel to the bar, 35 contacts on each bar. The bar below is the gate bus (13.5 x
  3.5 um) filled from Metal1 to TopMetal1: 224 cuts a level from Via1 to Via4 and 45 TopVia1.
  The bar above (Metal1, 0.5 x 13.5 um) reaches the bus through two Metal1 straps of 0.3 x 5.0 um
  at the device's ends. CM's top plate reaches the bus on TopMetal1 3.5 um wide and 13.6 um long;
  CIN's reaches CM's on 4 um over 4.8 um.
- M2: 48 fingers, 70 contacts on each bar, the bus 2.5 x 25.7 um: 324 cuts a level and 60
  TopVia1; the far bar 0.5 x 25.7 um and the same straps; CC's top plate on TopMetal1 along the
  bus's whole length.

Kit figures: salicided GatPoly 7.0 ohm/sq (the kit's ITF, libs.tech/parasitics/itf/
sg13g2_typ.itf; rsil is 7 ohm/sq too), the RF card's rshg 3 ohm/sq; Cont 22 ohm (tech LEF) or
15 ohm (ITF and Magic's extraction rules); Via1 to Via4 20 ohm (LEF) or 9 ohm; TopVia1 4 ohm
(LEF) or 2.2 ohm; Metal1 0.135 ohm/sq (LEF), TopMetal1 0.021 ohm/sq.

A finger contacted at both ends with equal feeds is Rsh W/(12 L) = 7 x 4/(12 x 0.13) = 17.9 ohm
(0.75 ohm for M1's 24). Here the two ends are fed through different paths: the bus side Ra
(contacts 22/35 = 0.63 ohm and the fingers' ends to the bar, 0.49 ohm for 24), the far side Rb
(the straps 1.13 ohm in parallel, the far bar fed from both ends 3.64/12 = 0.30 ohm, its contacts
0.63 ohm, the fingers' ends 0.49 ohm). With Rd the fingers' poly end to end in parallel (8.97
ohm) and x = (Rb + Rd/2)/(Ra + Rb + Rd) the share fed from the bus side, Re Z = Ra x^2 +
Rb (1-x)^2 + Rd (x^2 - x + 1/3):

| ohm, LEF cuts, 7 ohm/sq | M1 | M2 |
|---|---|---|
| bus to channel (poly, ends, contacts, straps, far bar) | 1.62 | 0.98 |
| via stack on the bus (TopVia1 and Via4 to Via1) | 0.45 | 0.31 |
| TopMetal1 from the plates and along the bus | 0.13 | 0.01 |
| drawn gate, plate to channel | 2.20 | 1.30 |
| the same with the typical cut figures (ITF) | 1.81 | 1.11 |
| the same with the card's 3 ohm/sq | 1.60 | 1.03 |
| contacted at the bus side only (for comparison) | 4.11 | 2.06 |

The plate-to-bus paths are 0.58 ohm (M1: TopMetal1 and the stack) and 0.32 ohm (M2), within
their 1 ohm budget.

Against the bench (tt): M1's 4.65 ohm is the card's 3.08 ohm plus NQS 1.48 and substrate 0.10,
and the card's 3.08 holds none of the drawing: C-only extraction sees no contact, strap, via or
TopMetal1 resistance (1.2 ohm of the drawn 2.2), and in their place stands rgo/24 = 1.67 ohm,
which depends only on the count of instances; its poly term is 0.37 ohm (3 ohm/sq) against the
drawing's 1.0 ohm at 7 ohm/sq; rint's 1.04 ohm is physics the drawing does not show. The drawn
gate with the card's own rint, NQS and substrate parts gives 2.20 + 1.04 + 1.48 + 0.10 = 4.82
ohm against the bench's 4.65 (M2: 1.30 + 0.52 + 0.93 + 0.10 = 2.85 against 2.57): close, by
rgo/24 standing in for the drawn feed, not by construction; the same fingers give 4.34 ohm
written as the schematic writes them and 42.7 ohm as one instance.

### The bracketing run (bracket; the last two lines layout-rf)

| M1 and M2 | corner | S21 dB | NF dB | band S11 dB | S21 peak GHz | stack mA |
|---|---|---|---|---|---|---|
| one instance each (schematic) | ss_hot | 8.36 | 4.47 | -14.98 | 2.493 | 1.025 |
| one instance each (schematic) | ff_hot | 7.26 | 4.82 | -8.48 | 2.581 | 0.972 |
| finger by finger (schematic) | ss_hot | 9.72 | 3.55 | -13.05 | 2.403 | 1.025 |
| finger by finger (schematic) | ff_hot | 9.05 | 3.62 | -12.48 | 2.488 | 0.972 |
| extracted core (drawing d7ce59e) | ss_hot | 10.11 | 3.52 | -13.43 | 2.590 | 1.011 |
| extracted core (drawing d7ce59e) | ff_hot | 8.81 | 3.69 | -7.45 | 2.680 | 0.958 |
| extracted core (drawing d9451e8) | ss_hot | 10.23 | 3.50 | -15.41 | 2.521 | 1.011 |
| extracted core (drawing d9451e8) | ff_hot | 9.08 | 3.62 | -8.53 | 2.609 | 0.958 |

The one-instance copy is written under build/bracket/circuits by `python3 -m pohreu.bracket
patch` and simulated through the configuration's [vars] entry core_dir (`signoff sim ... -D
core_dir=build/bracket/circuits --schematic`); no copy of the circuit is in git.
- Seen: one instance each costs 1.4 to 1.8 dB of S21 and 0.9 to 1.2 dB of NF against the fingers,
  and fails the S21 row at ff_hot (7.26 dB). Cause: the card's 40 ohm offset whole on each gate
  (42.7 ohm in series with M1's input loop), and also 34 fF less Cgg on M1 and 52 fF less on M2
  than the schematic's fingers (the S21 peak 0.09 GHz higher): the bracket moves the gate's R and
  C together. It bounds what a per-instance offset can do; the drawing's 2.2 ohm sits near the
  fingers' end of it.
- Seen: on this branch's drawing the extracted core's band S11 at ff_hot is -7.45 dB, over the
  -8 dB row (the schematic's -12.48 dB); the S21 peak is 0.19 GHz over the schematic's. Cause: the
  schematic's single-finger RF instances carry 28 fF more gate capacitance on M1 and 64 fF more
  on M2 than the extraction with its wiring (tt; below). The drawing d9451e8 adds wiring on g1 and g2 and gives
  -8.53 dB (met by 0.5 dB). Not fixed here: the re-centring on the extracted core is the core's.

### Cgg: the extraction against the schematic at rfmode=0
At tt, M1 (ygate parts; each split at the same terminal voltages):

| M1 written as | Cgg fF |
|---|---|
| one sg13_lv_nmos at rfmode=0 (the reference) | 114.8 |
| one instance, rfmode=1 (the bracketing run) | 117.0 |
| one instance, rfmode=1, pre_layout=0 | 76.8 |
| 24 single-finger instances, rfmode=1 (the schematic) | 150.8 |
| 24 single-finger instances, pre_layout=0 (the extraction; as and ad do not change it) | 102.2 |
| the extraction's fingers and its wiring on g1 (drawing d7ce59e: 20.6 fF) | 122.8 |
| the same on drawing d9451e8 (35.4 fF of wiring) | 137.6 |

- The extraction's M1 with its wiring is not short of the schematic's device at rfmode=0: it holds
  6.4 to 7.9 % more at tt, ss_hot and ff_hot (19.6 to 21.6 % more on drawing d9451e8). No
  shortfall over 5 %, so no 'tool:' row. The fingers alone are 11 % short (pre_layout=0 takes 20 nm
  off the card's charge length dlq and 9 nm off lov, and drops cfrw); Magic's wiring on g1 (12.8 fF
  of it to VSS, 3.5 to SRC, 2.8 to IN, 1.4 to TANK on drawing d7ce59e) more than makes it up.
  M2: 1.4 to 2.7 % short on d7ce59e, 7.8 to 9.4 % over on d9451e8.
- Seen: the schematic's single-finger RF instances hold 31 % more Cgg than the device at rfmode=0
  (151 against 115 fF for M1, 257 against 197 fF for M2 at tt), 23 % more than the extraction with
  its wiring. Cause: the RF card adds 40 nm to dlq for ng < 3 (`ng<3 ? 4e-08 : 0`), a correction
  for one- and two-finger devices, on every single-finger instance; pre_layout=1 keeps the 20 nm
  that the extraction loses. Open: the schematic written finger by finger no longer predicts the
  extraction's tuning (S21 peak 2.40 against 2.59 GHz at ss_hot); the schematic's fingers with
  pre_layout=0 give the extraction's 102.2 fF exactly (the wiring then still missing), one
  instance gives 117.0 fF with the 40 ohm offset whole.

### The gate runs at the re-centred sizes (`make ygate`, `make bracket` on the final drawing)
The drawing in the product is layout-rf's (d9451e8 above); with Lg 8.45 nH, L1 9.2 nH and the
27 + 20 feed, `make ygate` and `make bracket` (JOBS=7) give:

| netlist | corner | Re(1/Y11) M1 ohm | M1 judged fF (fingers + wiring) | rfmode=0 fF | M1 over the reference | Re(1/Y11) M2 ohm | M2 judged fF | M2 over the reference |
|---|---|---|---|---|---|---|---|---|
| extracted | tt | 4.65 | 137.6 (102.2 + 35.4) | 114.8 | 19.8 % | 2.57 | 214.2 | 8.8 % |
| extracted | ss_hot | 4.65 | 130.8 (95.5 + 35.4) | 107.6 | 21.6 % | 2.48 | 207.6 | 9.4 % |
| extracted | ff_hot | 4.52 | 134.4 (99.0 + 35.4) | 112.4 | 19.6 % | 2.34 | 211.0 | 7.8 % |
| schematic | tt | 4.34 | 151.0 | 114.9 | 31.4 % | 2.34 | 257.2 | 30.4 % |

| M1 and M2 | corner | S21 dB | NF dB | band S11 dB | S21 peak GHz | stack mA |
|---|---|---|---|---|---|---|
| one instance each (schematic) | ss_hot | 8.84 | 4.29 | -19.39 | 2.370 | 1.024 |
| one instance each (schematic) | ff_hot | 8.11 | 4.54 | -12.59 | 2.455 | 0.970 |
| finger by finger (schematic) | ss_hot | 9.43 | 3.55 | -9.35 | 2.281 | 1.024 |
| finger by finger (schematic) | ff_hot | 9.29 | 3.52 | -15.09 | 2.364 | 0.970 |
| extracted core (finger by finger, judged) | ss_hot | 10.76 | 3.44 | -14.19 | 2.391 | 1.010 |
| extracted core (finger by finger, judged) | ff_hot | 10.13 | 3.44 | -12.93 | 2.478 | 0.957 |

The gate's resistance is what the bracket moves: one instance each costs 1.3 to 2.0 dB of S21
and 0.9 to 1.1 dB of NF against the judged extraction at ss_hot and ff_hot, and still meets the
rows there (8.11 dB at ff_hot). The schematic, finger by finger, holds 31 % more gate capacitance
than the reference (the card's ng < 3 length correction, above): its S21 peak sits 0.11 GHz
under the extraction's, and its band S11 at ss_hot (-9.35 dB) is not the judged netlist's
(-14.19 dB). The rows and the tuning are the extraction's.

## Re-centred on the RF transistors and the drawn current paths

Runs here are `signoff sim signoff/pohreu.toml sparam noise supply --samples 0` on the extracted
core at the five locked corners (a step's corners named where fewer), then the sign-off run
`signoff run signoff/pohreu.toml`.

### The RF mode moved the tuning (review R15)
- Seen: with M1, M2, M1R, M2R and MD as the kit's RF devices (rfmode=1, one finger an instance)
  and nothing else changed (Lg 8.0 nH, L1 8.2 nH, feed 31 + 22), the extracted core gave S21
  11.21 dB at tt and 9.75 dB at ff_hot, NF 2.66 and 3.51 dB, the S21 peak at 2.60 GHz (tt) and
  2.67 GHz (ff_hot), and the band's S11 at ff_hot -7.71 dB: the s11_band row failed.
- Cause: the RF card with pre_layout=0 (as the extraction simulates it) drops cfrw and takes
  9 nm off lov and 20 nm off dlq: M1's fingers hold 102 fF against 115 fF at rfmode=0 (the gate
  bench above), so the input loop and the tank resonate higher.
- Fix: below, with the power and the new drawing.

### Power (review R20)
- Seen: 1.45 mW at tt against the specification's about 1.3 mW; the reason given for it, a
  0.8 mA floor at ss_cold for compression, did not hold (the transistors' IP1dB was -30.7 dBm at
  0.77 mA, 6 dB inside the -37 dBm budget).
- Fix: the replica's feed from 31 + 22 to 27 + 20 units (rail A + rail C; 72 % PTAT by
  current): stack 0.94 mA and bias 0.136 mA at tt, 1.29 mW (the first extracted run of the RF
  mode with it: 1.294 mW; sign-off run: 1.292 mW); the stack is 0.73 mA at ss_cold. The
  architecture's 1.45 mW fallback was not needed: `make mismatch-ff-hot` at 1.29 mW gives S21
  9.79 dB at worst (sample 5), 8.5 dB aimed at.
- The bias draws 136 uA against its 130 uA budget (stack/8 plus 15 uA for the cells: 119 uA of
  feed, 6.4 uA in the beta multiplier, 3.4 uA in the VGS/R cell, 4.9 uA for VB2 and the
  start-up's 0.4 uA). Left as it is: the 6 uA cost 7 uW.

### The new drawing pulled the tuning down
- Seen: Lg 8.6 nH and L1 9.4 nH, tuned on the first drawing in the RF mode (S21 10.48 to 11.65
  dB, band S11 -11.79 dB at worst, ff_hot), gave on the drawing with gates contacted at both
  ends and filled via arrays an S21 peak at 2.385 GHz (tt) and a band S11 of -11.66 dB at
  ss_cold.
- Cause: the gate buses, now filled from Metal1 to TopMetal1, and the second gate bar add wiring
  capacitance on G1 and G2 (the gate bench: 35.4 fF of wiring on G1 against 20.6 fF); Magic's
  wiring total rose from 991 to 1077 fF.
- Fix: Lg 8.45 nH and L1 9.2 nH (three tries, extracted, five corners):

| Lg, L1 (nH) | S21 least (dB) | band S11 worst (dB) | S21 peak tt, ff_hot (GHz) |
|---|---|---|---|
| 8.6, 9.4 | 10.22 (ff_hot) | -11.66 (ss_cold) | 2.385, 2.451 |
| 8.3, 9.0 | 10.00 (ff_hot) | -11.48 (ff_hot) | 2.438, 2.505 |
| 8.2, 8.8 | 9.82 (ff_hot) | -10.48 (ff_hot) | 2.464, 2.531 |
| 8.45, 9.2 (kept) | 10.13 (ff_hot) | -12.73 (ss_cold; -12.93 at ff_hot) | 2.411, 2.478 |

### The sign-off run at the re-centred sizes
`signoff run signoff/pohreu.toml`, SIGNOFF PASS, 9 min 52 s on 6 jobs (the model bench is the
long pole):

| extracted | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 (dB) | 11.14 | 10.76 | 10.73 | 11.19 | 10.13 |
| NF (dB) | 2.68 | 3.44 | 2.32 | 2.17 | 3.44 |
| band S11, worst (dB) | -18.61 | -14.19 | -12.73 | -18.72 | -12.93 |
| S21 peak (GHz) | 2.411 | 2.391 | 2.359 | 2.427 | 2.478 |
| stack current (mA) | 0.940 | 1.010 | 0.725 | 0.926 | 0.957 |
| supply power (mW) | 1.292 | 1.248 | 0.899 | 1.402 | 1.179 |
| IP1dB, model (dBm) | -30.93 | -29.74 | -31.87 | -31.21 | -29.91 |

Mismatch, 20 seeds: tt (sign-off run) 10.71 to 11.63 dB, sigma 0.24 dB; ff_hot (`make
mismatch-ff-hot`) 9.79 to 10.64 dB, sigma 0.24 dB. Margins aimed at, all met: S21 9 dB or more
at every corner, every mismatch sample 8.5 dB or more, band S11 -10 dB or better, NF 3.0 dB or
less at tt (2.68 dB).

### The bias's VSS spine moved with its MIMs (layout)
- Seen: taking the bias's two 1 pF MIMs out of `layout/pohreu_bias.py` (they lay over its PMOS
  mirrors, review R21) moved the bias block's VSS spine from its left edge to x = 64 um, which cut
  the VSS port off M1's ring strap down the left edge.
- Cause: the MIMs' bottom-plate via stacks had fixed the VSS spines' places at the block's edges;
  without them the spine placer put VSS where its stubs were.
- Fix: the spine is pinned at the block's left edge; XCV1 and XCV2 are drawn by the core in its
  empty left middle, on the ring's strap, still instances of pohreu_bias in the schematic.

### Crossings at the re-centred sizes (`make crossings`, extracted core)
Every crossing of the architecture's Corners section and the added ff_cold_low, run once after
the re-centring (232 s on 7 jobs); each meets every locked row (the power column is for
reference; the row is the typical corner's):

| where | s21_low | nf | s11_band | k_min | delta_max | power | bias_start |
|---|---|---|---|---|---|---|---|
| ss_hot_rb_cb | 11.52 | 3.231 | -14.68 | 10.94 | 0.8885 | 1.616 | 1.305 |
| ss_hot_rb_cw | 11.39 | 3.314 | -14.3 | 11.23 | 0.8488 | 1.616 | 1.305 |
| ss_hot_rw_cb | 10.87 | 3.356 | -12.75 | 9.956 | 0.877 | 1.248 | 1.01 |
| ss_cold_rb_cb | 11.52 | 2.14 | -18.07 | 11.14 | 0.8857 | 1.136 | 0.9154 |
| ss_cold_rb_cw | 11.26 | 2.223 | -12.74 | 11.5 | 0.8444 | 1.136 | 0.9154 |
| ss_cold_rw_cb | 10.99 | 2.228 | -15.69 | 10.06 | 0.8741 | 0.8988 | 0.7254 |
| ff_cold_rw_cw | 10.44 | 2.362 | -12.09 | 10.32 | 0.8284 | 1.105 | 0.7314 |
| ff_cold_rb_cw | 10.91 | 2.261 | -12.22 | 11.36 | 0.8436 | 1.402 | 0.9264 |
| ff_cold_rw_cb | 10.71 | 2.261 | -15.67 | 9.855 | 0.8735 | 1.105 | 0.7314 |
| ff_hot_rb_cb | 10.87 | 3.297 | -15.29 | 10.98 | 0.8883 | 1.536 | 1.244 |
| ff_hot_rw_cw | 9.966 | 3.547 | -13.21 | 10.51 | 0.8329 | 1.179 | 0.957 |
| ff_hot_rb_cw | 10.69 | 3.393 | -13.49 | 11.28 | 0.8485 | 1.536 | 1.244 |
| sf_cold | 10.93 | 2.224 | -17.14 | 10.8 | 0.8587 | 1.007 | 0.8124 |
| sf_hot | 11.09 | 3.31 | -20.39 | 10.51 | 0.8624 | 1.416 | 1.145 |
| fs_cold | 10.23 | 2.3 | -16.5 | 11.14 | 0.8584 | 0.949 | 0.7666 |
| fs_hot | 10.53 | 3.383 | -19.24 | 10.74 | 0.8619 | 1.338 | 1.084 |
| ff_hot_typ | 10.51 | 3.381 | -18.71 | 10.63 | 0.8618 | 1.337 | 1.084 |
| tt_low | 10.75 | 2.716 | -18.37 | 10.64 | 0.8603 | 1.123 | 0.908 |
| tt_high | 11.49 | 2.648 | -18.84 | 10.07 | 0.8597 | 1.465 | 0.9693 |
| ff_cold_low | 9.989 | 2.328 | -15.51 | 10.3 | 0.874 | 0.8482 | 0.6859 |

Least S21 9.97 dB (ff_hot_rw_cw; 9.99 dB at ff_cold_low), greatest 11.52 dB; worst band S11
-12.09 dB (ff_cold_rw_cw); least stack current 0.69 mA (ff_cold_low), 0.73 mA at ss_cold_rw_cb
and ff_cold_rw_cw. None misses a row; none is mended or listed.

### Crossings with the pads and the ESD clamps (`make crossings` at 2ae2b0d, extracted)
The same crossings, run once more with both pads drawn and extracted, the clamps drawn, Lg 8.7 nH
and L1 9.4 nH (306 s on 8 jobs); each meets every locked row:

| where | s21_low | nf | s11_band | k_min | delta_max | power | bias_start |
|---|---|---|---|---|---|---|---|
| ss_hot_rb_cb | 11.36 | 3.229 | -15.33 | 11.12 | 0.889 | 1.61 | 1.299 |
| ss_hot_rb_cw | 11.23 | 3.289 | -14.35 | 11.34 | 0.8495 | 1.61 | 1.299 |
| ss_hot_rw_cb | 10.68 | 3.361 | -12.9 | 10.08 | 0.8776 | 1.241 | 1.003 |
| ss_cold_rb_cb | 11.37 | 2.132 | -18.95 | 11.13 | 0.8863 | 1.136 | 0.9152 |
| ss_cold_rb_cw | 11.12 | 2.193 | -13.04 | 11.39 | 0.8451 | 1.136 | 0.9152 |
| ss_cold_rw_cb | 10.82 | 2.223 | -15.77 | 9.987 | 0.8747 | 0.8987 | 0.7253 |
| ff_cold_rw_cw | 10.29 | 2.33 | -12.21 | 10.15 | 0.843 | 1.104 | 0.7312 |
| ff_cold_rb_cw | 10.78 | 2.23 | -12.47 | 11.26 | 0.8443 | 1.401 | 0.9261 |
| ff_cold_rw_cb | 10.56 | 2.257 | -15.43 | 9.789 | 0.8741 | 1.104 | 0.7312 |
| ff_hot_rb_cb | 10.56 | 3.325 | -15.35 | 11.32 | 0.8889 | 1.501 | 1.21 |
| ff_hot_rw_cw | 9.51 | 3.576 | -13.11 | 10.84 | 0.8431 | 1.133 | 0.9133 |
| ff_hot_rb_cw | 10.39 | 3.394 | -13.66 | 11.57 | 0.8492 | 1.501 | 1.21 |
| sf_cold | 10.76 | 2.211 | -16.55 | 10.71 | 0.8593 | 1.007 | 0.8122 |
| sf_hot | 10.89 | 3.308 | -18.54 | 10.65 | 0.8631 | 1.407 | 1.137 |
| fs_cold | 10.06 | 2.287 | -15.87 | 11.04 | 0.8591 | 0.9488 | 0.7664 |
| fs_hot | 10.25 | 3.398 | -17.57 | 10.95 | 0.8625 | 1.315 | 1.062 |
| ff_hot_typ | 10.12 | 3.416 | -17.28 | 10.96 | 0.8625 | 1.295 | 1.044 |
| tt_low | 10.6 | 2.705 | -17.21 | 10.64 | 0.8609 | 1.123 | 0.9075 |
| tt_high | 11.35 | 2.635 | -17.59 | 10.08 | 0.8603 | 1.464 | 0.9688 |
| ff_cold_low | 9.811 | 2.325 | -15.2 | 10.22 | 0.8746 | 0.8479 | 0.6857 |

Least S21 9.51 dB (ff_hot_rw_cw), greatest 11.37 dB; worst band S11 -12.21 dB (ff_cold_rw_cw);
least stack current 0.69 mA (ff_cold_low). Against the table above every crossing lost 0.14 to
0.2 dB of S21 (the pads), the hot ff and fs ones 0.28 to 0.46 dB (ff_hot_rw_cw 9.97 to 9.51 dB):
the G1 clamp's leakage at 125 C (section "ESD", its failures).
None misses a row; none is mended or listed.

### The compression bench outran its time-out (review R14)
- Seen: `make compression` on the re-centred extracted core finished tt, ss_hot, ff_cold and
  ff_hot (about 30 minutes on 7 jobs) but not ss_cold: signoff stopped it at its 30-minute
  time-out, so the make target failed with four corners of five.
- Cause: the kit's RF card adds non-quasi-static nodes to every finger (swnqs = 5), and the
  extraction simulates 24 + 48 fingers: the 1.3 us transient at 8 ps steps is several times
  slower than in the plain mode (7 min 19 s for all five corners before).
- Fix: the bench's `minutes = 90` in signoff/pohreu.toml (it has no row and stays out of CI);
  ss_cold rerun alone (`signoff sim signoff/pohreu.toml compression --corner ss_cold -j 1`):
  2361 s. The transistors' IP1dB, extracted: -30.82 (tt), -29.67 (ss_hot), -31.86 (ss_cold),
  -31.06 (ff_cold), -29.87 dBm (ff_hot), all inside the -37 dBm budget at 0.73 to 1.01 mA; the
  model's IP1dB in the sign-off run is within 0.15 dB of these at every corner (review R9).

## The RF pad (layout/pohreu_pad.py, layout/pad_extract.py, signoff/pohreu_pad.toml)
`pohreu_pad` is the kit's 80 um octagonal bondpad with diodevdd_2kv and diodevss_2kv beside it,
110.0 x 80.0 um (8803 um2, signoff's pohreu_pad.area_um2), placed at RFIN and RFOUT. Figures
below: **F** is `signoff run signoff/pohreu_pad.toml` (SIGNOFF PASS: DRC, LVS, the extraction,
s21_pad, the planted fault) at commit 46d6412 (pad layout and configuration as committed here,
the same figures as its first pass); **W** the check of the whole
LNA with both pads drawn, `signoff sim signoff/pohreu.toml sparam noise model ygate --corner tt
--samples 0 -j 2 --out build/padcheck`; **D** Magic run by hand on scratch GDS files of the
bondpad alone and of the two diode cells alone (the same set-up as layout/pad_extract.py).

### Choices
- Pad stack (D): Magic puts 25.4 fF from PAD to the substrate for the octagon on TopMetal2 alone
  (stack nil), 46.2 fF with a TopMetal1 ring (bottomMetal TM1), 94.6 fF with the kit's default
  rings down to Metal3 and 152 fF down to Metal1. TopMetal2 alone is drawn: every fF is part of
  the input match, and it passes DRC.
- ESD wiring: 2 kV through 1.5 kohm is 1.33 A. The kit's own 2 kV cell takes it into its PAD
  terminal through 72 Via1 cuts and three Metal2 fingers 3.56 um wide: 28.8 and 21.4 mA by the
  tech LEF's average-current figures, which are electromigration limits, not pulse limits. Every
  level from the pad to a diode and from a diode to its rail carries at least as much by the same
  figures, and the layout script fails when one does not:

| path | cuts a level | metal across the current |
|---|---|---|
| PAD to each diode | Via2-4 234, TopVia1 42, TopVia2 6 | TopMetal2 3.6 um (exit 32 um); Metal2 bar 3.6 um for the far finger's third |
| diodevss_2kv to VSS | Via2-4 558, TopVia1 102 | Metal2 29.6 um, TopMetal1 rail 6 um |
| diodevdd_2kv to VDD | Via2-4 868, TopVia1 204 | Metal2 29.6 um, TopMetal1 rail 6 um |
| guard rings to their rails | Via1-4 80 and 96, TopVia1 15 and 18 | Metal1 3.2 um (the kit's ring pin is 1.35 um) |

- Each PAD pin is filled with vias only over its two fingers nearest the exit: the whole pin
  filled added 5.6 fF to PAD (D, 68.1 against 62.5 fF) for current that the budget does not
  need; the far finger's third runs along the kit's own bar, as wide as that finger.
- The own netlist: Magic extracts no ESD diode, and `signoff extract` of the pad asks for the
  project's own netlist (by design), so `make gds` runs the kit's KLayout LVS deck (run_lvs.py
  --net_only) for the diodes and their nets and Magic directly for the wiring, and merges them
  into build/extracted_own/pohreu_pad.spice with the schematic's port order. Magic's capacitance
  there is signoff's own to the aF (F: 13.5482, 49.1944 and 55.1279 fF in both).

### Failures
- TM2.b (DRC, first drawing): notches at (69, 12.0) and (69, 67.6). Cause: one TopMetal2 strap
  to each diode, each as tall as the diode's PAD pin, started at x = 70 um, outside the octagon's
  slanted sides, leaving 45-degree notches. Fix below.
- Pad.fR_TM2 (DRC, recommended: TopMetal2 leaves a pad straight for 7 um): the deck extends the
  exit's edge on the pad 7 um outward, and a strap across a slanted side leaves a triangle
  uncovered. Fix: one TopMetal2 exit 32 um tall across the octagon's flat right side (33.1 um),
  from the pad's centre out to both PAD pins.
- The layout script's budget refused the guard rings (TopVia1 15 cuts, 21.0 mA; Metal1 3.2 um,
  3.2 mA, both under 28.8 and 21.4 mA). Cause: the PAD terminal's budget was applied to paths
  that leave the kit's cell by a 1.32 um Metal1 ring with a 1.35 um pin. Fix: a ring's path is
  budgeted against that pin (1.35 mA by the LEF) and carries several times more.
- layout/pad_extract.py refused the deck's first diode ("a device the merge does not know: D").
  Cause: its comment rule cut lines at any '$', and the deck names devices D$1. Fix: only a '$'
  after a space is a comment, as in Magic's "$ **FLOATING"; the deck writes an unlabelled net as
  \$4, which stays a net. A unit test keeps both.
- On the planted fault's scratch copy (a GDS not named pohreu_pad.gds) the deck wrote
  f_extracted.cir: run_lvs.py names its netlist after the GDS file, not the top cell. Fix: the
  script takes the one *_extracted.cir of its folder and fails on none or two.
- Before the pad was drawn, three tests failed (test_model's transistor decks, test_ygate's two
  runs: "unknown subckt pohreu_pad"). Cause: circuits/pohreu.spice places pohreu_pad, but a
  command bench's SIGNOFF_NETLIST holds only its listed cells, and the model bench passed the
  sparam deck's relative `.include ../circuits/pohreu_pad.spice` into its own run folder. Fix:
  the model and gate benches list both cells, so the netlist holds the drawn pad; the model bench
  drops the deck's pad include as signoff does for a listed cell; the tests' made-up netlists
  carry a stand-in pad.

### Figures
- Magic's wiring capacitance of PAD (F): 62.7 fF, 49.2 fF to VSS (the substrate) and 13.5 fF to
  VDD; of it the bondpad 25.4 fF and the two diode cells' own PAD metal about 29.5 fF (D), the
  exit and via stacks the rest. VDD to VSS 55.1 fF; 117.9 fF in all (pohreu_pad.wiring_fF).
- The diodes (the kit's models at tt, 27 C, 2.45 GHz; a scratch ngspice AC run): diodevdd_2kv
  30.5 fF at 0 V and 21.7 fF at the pad's bias (1.2 V reverse), diodevss_2kv 33.0 fF at 0 V
  (its bias). Each RF pin carries about 117 fF at tt: 62.7 fF of wiring and 54.7 fF of junction.
- DRC (F): no violation in the kit's main deck with its recommended rules or its maximal deck;
  `make antenna`: no violation on the pad. LVS (F, by the kit's KLayout deck, which extracts the
  ESD diodes): 2 devices and 3 ports match.
- The planted fault tests/faults/pad_no_vss_diode.patch (diodevss_2kv's PAD pin left unwired)
  fails lvs:pohreu_pad (F): "only in the layout: D$2 (vdd vss #$4) diodevss_2kv".

| S21 at 2.45 GHz (dB) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s21_pad, pads drawn and extracted (F) | 11.05 | 10.70 | 10.68 | 11.08 | 9.99 |
| s21_core, the pads' schematic (`signoff run signoff/pohreu_core.toml`, same circuits) | 11.11 | 10.74 | 10.71 | 11.16 | 10.08 |

The pads' wiring costs 0.04 to 0.09 dB of S21. W at tt: S21 11.05 dB, NF 2.70 dB, the band's S11
-20.26 dB, S11 -26.7 dB, k_min 10.3, the model's S21 error 0.03 dB, IP1dB -30.91 dBm: every row
at tt met with both pads drawn, before the re-match of Lg and Ls.

## ESD: the human-body model and the secondary clamps (benches/esd.sp, make esd; review R17)
The bench strikes one RF pin a run with the human-body model (100 pF at 2 kV through 1.5 kohm, a
1.36 uH series inductance for the standard's fastest rise, 2 ns), unpowered, in eight cases: RFIN
and RFOUT, both polarities, to VSS (VDD joined through the rail clamp) and to VDD (VSS joined
through it). The rail clamp is the chip's, taken as its on-resistance, 1 ohm both ways. pohreu/
post_esd.py prints the pin, the rail and every terminal pair of M1 and M2 (VGS, VGB, VGD, VDS,
VDB; the card allows 1.6 V on each) and each ESD diode's current; `make esd` runs it at tt on the
schematic (the extraction adds only wiring capacitance beside the tester's 100 pF) and fails on a
peak over 1.6 V. The pad diodes' models (level-1, rs 8.3 and 5.7 ohm) run far outside their
fitted range at 1.3 A: the figures say what the kit's models say, not what silicon does there.

Runs below: tt, schematic, `signoff sim signoff/pohreu.toml esd --schematic --at case=...`, each
into its own folder under build/ (named beside the figures); a variant's circuit was a copy under
build/attN/circuits read through -D core_dir.

### Without a clamp (build/esd0, eight copies in one run, first 20 ns; build/esd1)
The pad reaches 12.3 V over VSS (+2 kV to VSS: 1.2 V of rail clamp, the diode and 1.21 A through
8.3 ohm) and -8.6 V under it; CIN passes 80 % to G1: G1-VSS +9.8 V and -6.8 V. COUT hands RFOUT's
to D2 through RM: D2-TAP 4.0 V. diodevss_2kv breaks down (bv 11.3 V) and carries 78 mA of a
positive strike beside diodevdd_2kv's 1.21 A. The hand estimate of R17 (+9.5 and -7.5 V) stands.

### Attempts (the check's 1.6 V)
1. The kit's antenna diodes, as in the kit's own secondary protection (sg13g2_SecondaryProtection):
   two dpantenna of 10 x 10 um in series from G1, one dantenna back, 10 x 20 um at D2
   (build/esd-att1): G1 -5.26 V, D2-TAP 3.83 V, hardly better than no clamp. Cause: their models
   are fitted in reverse only ("designed for reverse direction"), with rs = 1.7e5 ohm um2 /
   area: a 100 um2 dpantenna carries 0.2 mA at 1.2 V (build/diodeiv, a DC sweep). The positive
   RFIN strike ran for 24 minutes with G1 near 9 V without ending and was stopped: its figure is
   not known.
2. Junctions of MOS devices held off, whose PSP card models forward conduction: p+ in an n-well
   (PMOS, gate at its source) twice from G1, n+ in the substrate (grounded-gate NMOS) back; 40 um
   each at G1, 80 um at D2 (a PMOS into VDD's well and a grounded-gate NMOS; build/esd3):
   G1-SRC 2.43 V, G1-VSS 2.00 V, D2-VSS 2.05 V. The G1-SRC peak is over G1-VSS by Ls's kick:
   when the clamp stops G1, the current that CM had been driving into Ls turns SRC 0.45 V under
   VSS.
3. The same, four times as wide (build/esd-att3): G1-SRC 2.36 V, G1-VSS 1.92 V, D2-VSS 2.02 V, for
   four times the capacitance (about 180 fF at G1, more than half of CM). Two junctions at 15 to
   40 mA hold about 1 V each; width buys 60 mV a decade.

Chosen: 2, with the chain's PMOS gates at VDD (build/esd4): in a strike to VSS they sit under G1
and their channels conduct beside the junctions: G1-SRC 2.08 V, G1-VSS 1.96 V, G1-TANK 2.08 V
(RFIN +2 kV to VSS); D2-VSS 2.05 V, D2-TAP 2.03 V, G2-D2 -1.93 V (RFOUT +2 kV to VSS); every
negative strike within 1.2 V at G1 and 0.9 V at D2. The check's 1.6 V is out of reach with two
junctions in series (analysis above; D2 also rides on the rail clamp's 1.2 to 1.3 V), and stays
on signoff/pending (esd) with these figures. Against no clamp: 9.8 to 2.1 V at G1, 4.0 to 2.0 V
at D2.

### Failures on the way
- The first chain had its PMOS gates at their sources (attempt 2): at ff_hot, 125 C, it leaked
  0.84 uA from G1 (subthreshold at VGS = 0), and with the grounded-gate NMOS 1.04 uA through
  RB1's 23 kohm. Fix: the chain's gates at VDD, 0.7 V over their sources: 0.22 uA at ff_hot,
  0.85 nA at tt. Measured again at 2ae2b0d (schematic, ff_hot, `signoff sim signoff/pohreu.toml
  sparam --corner ff_hot --samples 0 --schematic`, the circuit copied under build/ and read
  through -D core_dir): the stack current is 0.970 mA with no clamp (build/sch-noclamp), 0.798 mA
  with the first chain (build/sch-oldchain) and 0.926 mA with the chosen one (build/sch-now).
  An earlier version of this note gave the first chain's cut as 6 %; it was 18 %. The chosen
  chain still costs 4.5 % at ff_hot: G1 sits 4.4 mV under VB1 (0.19 uA through RB1), and M1's
  gm/Id is near 10 /V at 125 C. S21 at ff_hot pays about 0.6 dB of it (schematic: 9.65 dB with
  no clamp, 9.03 dB with the chain); the re-match below keeps 9.67 dB extracted. At tt and the
  cold corners the leak is under 1 nA. Not fixed: a replica of RB1 and the clamp on the bias
  side would cancel it, at the cost of a new part in the bias block.
- A longer clamp NMOS (l = 0.3 and 0.5 um) leaked more, not less (1.1 and 1.4 uA at ff_hot): the
  leakage grows with the gate's area. Kept at 0.13 um.
- The back diode as a thick-oxide NMOS (sg13_hv_nmos, l = 0.45 um) leaked 17 nA at ff_hot but
  held a negative strike only to -2.03 V (its channel, with its higher threshold, no longer
  conducts beside the junction) and adds 6 uS at G1: kept the thin-oxide one (-1.20 V).
- The first ESD deck, eight copies in one transient with steps of 0.1 ns, took 2.7 minutes for
  20 ns and the positive RFIN strike over 12 minutes for 600 ns (PSP with G1 at 9.8 V). Fix: one
  case a run (`--at case=1,...,8`, eight runs in parallel), steps of 0.5 ns at most: about
  75 s for all eight with the clamps.

### What the clamps cost (schematic, small-signal, build/diodeiv and build/sch-*)
At G1 45 fF (Q over 1000, 0.85 nA at tt, 0.22 uA at ff_hot), taken out of CM: 14 x 14 to
13 x 13 um (0.30 to 0.26 pF). At D2 98 fF beside M2's drain (S22 -9.99 to -9.14 dB at ff_hot on
the schematic). The drawn clamps' figures and the re-match through pads and clamps are in the
next two sections.

## The ESD clamps, drawn (layout/pohreu_core.py)
XCL1 to XCL3 sit left of M1's ring under G1's TopMetal1 strap: XCL1 (p+ at G1 in its own n-well,
CX) and XCL3 (the grounded-gate NMOS) side by side, XCL2 (p+ at CX in an n-well at VSS) under
XCL1; their VSS returns into M1's ring strap, so a strike's current at G1 goes back into M1's own
substrate. XCL4 and XCL5 sit under D2's TopMetal2 strap to COUT beside the D2 pad, VDD from the
VDD pad on TopMetal2, VSS on Metal5 into CB1's bottom plate (the output's return). The edge of a
strike that CIN or COUT hands on is about 40 mA at G1 and 130 mA at D2; the layout script counts
each clamp's wiring against it at ten times the tech LEF's average-current figures (a pulse of
2 ns heats less than the LEF's DC figure allows; the kit's own 2 kV cell takes its 1.33 A at 46
times them) and prints the count, `python3 -m layout.pohreu_core build/gds/pohreu_core.gds`:
10 cuts a level and 2 um of metal at G1, 33 cuts and 6.5 um at D2 are needed; the least drawn is
25 Via1 (G1), 50 Via1 and 20 TopVia2 (D2). A test plants one TopVia1 for G1's tab array in a copy
of the script, which then refuses to write the core (`tests/test_core_layout.py`).

Figures, run at 2ae2b0d: `signoff run signoff/pohreu_core.toml` SIGNOFF PASS (DRC with the kit's
main deck and recommended rules and its maximal deck, LVS with the five clamps, extraction,
s21_core, the planted source-via fault); `make antenna`: no violation. Magic's wiring capacitance
(build/signoff/pohreu/netlists/pohreu_core.spice, summed a net; the drawing before the clamps
from commit 461a843, built and extracted in a scratch worktree): G1 35.2 to 49.7 fF, D2 100.0 to
133.9 fF, beside the devices' own 45 fF (G1) and 98 fF (D2) in the models.

Failures on the way:
- A Via1 column over every strip's whole length added 12 fF at G1 (Magic): the two terminals'
  Metal2 ran side by side over each finger. Fix: the strips at G1 (or D2) carry their column over
  the upper half and run up, the others over the lower half and run down.
- D2's strap and XCL4's VDD link reached TopMetal2 through one row of TopVia2 each: 0.1 and 0.3
  ohm more by count on the strike's path. Fix: filled from TopMetal1 to TopMetal2 over their whole
  height (20 TopVia2 each).

## Re-matched through the pads and clamps (circuits/pohreu.spice)
With both pads drawn and the clamps drawn, Lg 8.45 nH and L1 9.2 nH (af1e162, `signoff run
signoff/pohreu.toml`, SIGNOFF PASS) met every row, but the band's S11 at ff_hot was -10.77 dB
(the margin aimed at is -10 dB) and the S21 peak at ff_hot had moved up to 2.489 GHz:

| af1e162: Lg 8.45, L1 9.2 nH | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 (dB) | 11.00 | 10.62 | 10.67 | 11.03 | 9.56 |
| S11, band's worst (dB) | -17.15 | -15.70 | -14.58 | -15.47 | -10.77 |
| NF (dB) | 2.67 | 3.41 | 2.27 | 2.17 | 3.53 |

`make sensitivity` on it (af1e162, build/sensitivity) gave Lg +5 %: S11 at ff_hot -12.77 dB for
no S21; L1 +5 %: S21 at ff_hot +0.20 dB. Three trials, five corners, extracted (each a copy of
the project under build/rematch with circuits/pohreu.spice changed, `signoff sim
signoff/pohreu.toml sparam --samples 0`):

| trial | S21 least (dB) | S11 band, ss_cold (dB) | S11 band, ff_hot (dB) | S21 tt (dB) |
|---|---|---|---|---|
| Lg 8.7 nH | 9.57 (ff_hot) | -13.06 | -11.92 | 10.95 |
| Lg 8.7, L1 9.4 nH | 9.67 (ff_hot) | -12.85 | -12.54 | 10.99 |
| Lg 8.9 nH | 9.56 (ff_hot) | -12.03 | -12.92 | 10.90 |

Chosen: Lg 8.7 nH and L1 9.4 nH (Ls 2.6 nH and CM 0.26 pF kept), the band's S11 alike at ss_cold
and ff_hot. Sign-off at 2ae2b0d, the three configurations each SIGNOFF PASS:

| 2ae2b0d: Lg 8.7, L1 9.4 nH | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 (dB) | 10.99 | 10.57 | 10.56 | 11.05 | 9.67 |
| S11, band's worst (dB) | -17.40 | -13.92 | -12.85 | -18.99 | -12.54 |
| NF (dB) | 2.67 | 3.42 | 2.29 | 2.16 | 3.50 |
| S21 peak (GHz) | 2.387 | 2.369 | 2.336 | 2.402 | 2.457 |
| S22 (dB, no row) | -8.38 | -8.23 | -8.24 | -8.60 | -8.00 |

Margins: S21 9.67 dB at least over the corners (9 dB aimed at); mismatch, 20 seeds, 10.44 dB at
least at tt (sign-off run) and 9.13 dB at ff_hot (`make mismatch-ff-hot`, 9.13 to 10.00 dB, sigma
0.23 dB), 8.5 dB aimed at; the band's S11 -12.54 dB at worst (-10 dB aimed at). NF at tt 2.67 dB
against 2.68 dB for the core alone before the pads (the previous sign-off): the pads and clamps
cost no NF at tt that the run can tell (0.3 dB allowed); at ff_hot 3.50 against 3.44 dB.

The transistors' IP1dB (`make compression` at 2ae2b0d, extracted, 2699 s on 8 jobs beside other
runs): -30.83 (tt), -29.69 (ss_hot), -31.84 (ss_cold), -31.06 (ff_cold), -29.98 dBm (ff_hot);
the model's in the sign-off run is within 0.15 dB of each (review R9). Crossings, the table
above in "Crossings with the pads and the ESD clamps".

What the pads and clamps did cost: S22, about 250 fF more at RFOUT (the pad's 118 fF, XCL4 and
XCL5's 98 fF, 34 fF of their wiring) beside RM: -10.2 to -8.4 dB at tt, -9.7 to -8.0 dB at
ff_hot; no row judges it, and the datasheet says it. The leakage with EN low at ff_hot rose from
1.13 to 1.82 uA (the clamps and the pads' diodes at 125 C).

## The 5 GHz variant (pohreu5, pohreu5_core; review R18)

The variant serves the 5 GHz ISM band, 5.725 to 5.875 GHz, every row at 5.8 GHz, inductors Q 10
at 5.8 GHz (`ind_q10 fq=5.8e9`). "Tuning run" in this section means `signoff sim` of a scratch
configuration under build/ with the locked corners of `signoff/pohreu5.limits.toml`, its own
deck (S-parameters over 0.1 to 20 GHz, the band and 2.3 to 9.3 GHz, and .noise at 5.8 GHz) and
the inductors as `--at` parameters; not kept in the repository. "Extracted" there means the
variant's core drawn by `layout/pohreu_core.py --cell pohreu5_core` and extracted by signoff, with
the pad's own netlist, as the sign-off run does.

### The bias block shared, the replicas moved into the cores

The variant's M2 must shrink (R18), and its replica M2R (1/8) and MD (1/192) follow it; they sat
inside `pohreu_bias`. M1R, M2R and MD moved into each core's file (they were drawn in M1's and
M2's rows already), and `pohreu_bias` gained the port TR (MD's source into the bias's rppd
resistor): both variants instantiate one unchanged bias block. The 2.45 GHz core's GDS is the
same to the layer after the move (a KLayout XOR against 4a9c964's: no difference on any of 38
layers), and its schematic S21 at tt is the same to the printed digit (9.7922 dB).

### First cut at 5.8 GHz: 2.2 dB (tuning runs, schematic, tt)

The first cut kept M1 (96 um), halved M2 (96 um), and took CM 37 fF, CT 24 fF, RT 2 kohm, CC
0.6 pF, CIN 1.2 pF, COUT 3 pF, Lg 3.9, Ls 0.7 and L1 3.9 nH from hand figures: S21 2.2 dB, the
S21 peak at 4.5 GHz, Re Zin 14.6 ohm. Cause: the kit's RF card puts about 2.1 fF of gate overlap
on each finger to its source and 2.0 fF to its drain (an operating-point print of one finger:
cgsol, cgdol), so M1's 24 fingers hold 49 fF of Cgd1, whose Miller part loads both the input
loop and the tank, and the tank held about 0.3 pF, not the 0.17 pF guessed. Retuning the
inductors alone gave 6.1 dB at best, 3.2 dB with the input matched (S11 -13.6 dB).

Fix: M1 smaller, for wT/w (gm1 over Cgg at 5.8 GHz) and less Cgd1. Grid runs of Lg, Ls and L1
each (tuning runs, schematic, tt), best S21 with the band's S11 -7 dB or better:

| M1 / M2 fingers | other changes | S21 (dB) | band S11 (dB) |
|---|---|---|---|
| 24 / 24 | first cut | 6.1 (matched: 3.2) | -5.8 (-13.6) |
| 16 / 16 | | 7.0 | -10.3 |
| 8 / 8 | | 7.8 (S11 never under -7) | -1.7 |
| 8 / 16 | | 10.6 | -7.7 |
| 8 / 16 | RT 4 kohm | 11.3 | -8.0 |
| 8 / 16 | RT 4 kohm, CC 1.35 pF, CM 3 um | 11.7 | -11.4 |

The design script (`python3 -m pohreu.design --variant 5`) finds the same lever by hand: at its
budgets (M1R 1 um2 or more in whole fingers, loaded Q 3) its picks give S21 7.8 dB at tt and
6.8 dB at ff_hot, under the row; M1 at 8 fingers gives 11.9 and 10.8 dB. Cgd1's Miller part caps
Gm Req at 1 / (2 Rs w Cgd1).

### Rollett K under 1 with a small Ls (tuning runs, schematic)

Ls of 0.6 to 0.8 nH gave up to 12.9 dB, and Rollett K -0.2 to -5.9 near 5 GHz: the input loop's
negative resistance through Cgd1 with too little degeneration. Fix: Ls 1.1 to 1.2 nH, K 2 or
more on the schematic and 4.5 or more extracted.

### |delta| near 1 at 0.1 GHz with a small COUT (tuning run, schematic, ff_cold)

COUT of 3 pF is -j9 ohm at 5.8 GHz, but at 0.1 GHz it leaves |S22| near 1 as |S11| is: |delta|
0.978 at ff_cold (limit 1). Fix: COUT 8.4 pF as in the 2.45 GHz core: 0.885.

### VB2 at ss_cold with M2 at 64 um (design script, tuning runs)

M2 at 16 fingers gave 0.2 dB more S21 than 24, but its higher density raises VGS2: VB2 0.944 V at
ss_cold against VDD - 0.15 V = 0.930 V (the headroom budget of the bias's VB2 feeds). Fix: M2 24
fingers (96 um), VB2 0.916 V (0.164 V under VDD at ss_cold, 0.147 V at ss_hot, extracted tuning
run), M2R 3 fingers, MD 0.5 um.

### The supply bench's EN edge (A/B start-up transient, schematic, tt)

With the 2.45 GHz bench's 0.1 us largest step, the variant's case B stopped with "timestep too
small" at its EN edge (200.7 us), in the RF pad's diode at RFIN: at that edge VB1 swings to 1.1 V
for about a microsecond (one replica finger charges the 1 pF on VB1 less quickly) and the stack
draws up to 6 mA before it settles at 0.95 mA. With 0.05 us and 0.02 us the transient runs and
ends at the same current. Fix: the band file sets the supply bench's step (0.05 us for pohreu5,
0.1 us for pohreu as before).

### The drawn variant (layout/pohreu_core.py --cell pohreu5_core)

The same script draws both cores from their circuit files. Failures on the way, each fixed in the
script so that a size change needs no hand edit:
- M1 at 8 fingers: TANK's path counted 2.1 ohm (the drain strips' two via levels alone 1.0 ohm);
  for a narrow M1 the script puts the drain on the inner bus, out to a TANK pad over the ring,
  and the source on the outer bus: TANK 0.80 ohm, M1's source 0.86 ohm (budget 1 ohm).
- MD at 0.33 um (a try with M2 at 64 um) shorted TR to VB2 in LVS and left its Metal1 under the
  minimum area; MD is 0.5 um now, and the script sizes the diode's strap to the finger.
- CM at 3 um notched its TopMetal1 strap; M2's taller gate bus pushed the ring under CC; both
  derived from the sizes now.
- D2's clamp at 40 um (a first cut with COUT 3 pF) failed the script's ESD wiring budget once
  COUT was back at 8.4 pF (Via1 25 cuts, 10 mA against 13 mA): the clamp is 80 um as in the
  2.45 GHz core. The script's strike currents for the variant are scaled from the 2.45 GHz
  bench's by the coupling MIMs' area, not run.

### Departures from the plan's budgets

- M1R is one finger (0.52 um2, sigma VT 5.4 mV) against the plan's 1 um2: whole fingers at
  M1's width give N = 8 with one finger, or N = 4 for 119 uA more bias current (0.14 mW). The
  mismatch runs judge it: extracted tuning runs, 20 seeds, S21 10.76 to 11.78 dB at tt (sigma
  0.28 dB) and 9.53 to 10.44 dB at ff_hot (sigma 0.26 dB), over the 8.5 dB aimed at.
- The tank's loaded Q is about 4.6 (plan: 3 or less): the tank's capacitance is the devices'
  (M1's drain and Cgd, CC in series with M2's gate), not a MIM's, so the MIM corner's +-10 % moves
  it little; RT 4 kohm instead of 2 kohm bought 1.2 dB.
- S22 is -5.4 to -6.3 dB (no row; -8.0 to -8.6 dB at 2.45 GHz): the pad's 118 fF and the D2
  clamp's 98 fF are -j230 and -j280 ohm at 5.8 GHz beside RM's 66 ohm.

### Crossings of the variant (`make crossings5` at dd97a99, extracted core and pads)

The 20 crossings of `signoff/crossing_corners.toml` (the same file as the 2.45 GHz LNA's
`make crossings` now reads), sparam, noise and supply, extracted, 336 s on 6 jobs. Every locked
row is met at each (nf_typ and s11_typ are stretch rows of tt alone; nf_typ's 3.5 dB is passed
at 9 hot crossings, 3.83 dB at most, which judges nothing there):

| crossing | S21 (dB) | NF (dB) | band S11 (dB) | K least | abs(delta) | power (mW) | stack (mA) |
|---|---|---|---|---|---|---|---|
| ss_hot_rb_cb | 11.42 | 3.78 | -17.36 | 6.13 | 0.887 | 1.61 | 1.30 |
| ss_hot_rb_cw | 11.38 | 3.72 | -15.08 | 6.03 | 0.847 | 1.61 | 1.30 |
| ss_hot_rw_cb | 10.79 | 3.83 | -12.85 | 5.24 | 0.876 | 1.24 | 1.00 |
| ss_cold_rb_cb | 11.62 | 2.46 | -16.48 | 5.28 | 0.885 | 1.14 | 0.92 |
| ss_cold_rb_cw | 11.44 | 2.42 | -12.93 | 5.18 | 0.843 | 1.14 | 0.92 |
| ss_cold_rw_cb | 10.95 | 2.52 | -16.52 | 4.63 | 0.873 | 0.90 | 0.72 |
| ff_cold_rw_cw | 10.24 | 2.50 | -12.54 | 4.68 | 0.827 | 1.10 | 0.73 |
| ff_cold_rb_cw | 10.88 | 2.43 | -11.82 | 5.31 | 0.842 | 1.40 | 0.93 |
| ff_cold_rw_cb | 10.43 | 2.54 | -15.31 | 4.73 | 0.873 | 1.10 | 0.73 |
| ff_hot_rb_cb | 10.79 | 3.80 | -18.37 | 6.09 | 0.888 | 1.51 | 1.22 |
| ff_hot_rw_cw | 9.91 | 3.83 | -14.94 | 5.26 | 0.831 | 1.15 | 0.93 |
| ff_hot_rb_cw | 10.70 | 3.75 | -14.22 | 5.99 | 0.847 | 1.51 | 1.22 |
| sf_cold | 10.95 | 2.47 | -14.64 | 4.90 | 0.857 | 1.01 | 0.81 |
| sf_hot | 11.08 | 3.75 | -17.25 | 5.51 | 0.861 | 1.40 | 1.14 |
| fs_cold | 10.12 | 2.53 | -14.04 | 5.12 | 0.857 | 0.95 | 0.76 |
| fs_hot | 10.47 | 3.80 | -16.56 | 5.64 | 0.860 | 1.32 | 1.07 |
| ff_hot_typ | 10.38 | 3.80 | -16.35 | 5.59 | 0.861 | 1.31 | 1.06 |
| tt_low | 10.86 | 3.01 | -15.46 | 5.16 | 0.859 | 1.12 | 0.91 |
| tt_high | 11.49 | 2.96 | -15.20 | 5.02 | 0.858 | 1.46 | 0.97 |
| ff_cold_low | 9.76 | 2.60 | -15.60 | 4.84 | 0.873 | 0.84 | 0.68 |

S21 9.76 dB at least (ff_cold_low: fast, cold, 1.08 V, the least stack current), over the 9 dB
aimed at; the band's S11 -11.82 dB at worst.

### The variant signed off, beside the design script

Sign-off runs at e70c068 (`signoff run signoff/pohreu5.toml` and `signoff/pohreu5_core.toml`,
each SIGNOFF PASS; the same commit's `signoff/pohreu.toml`, `pohreu_core.toml` and
`pohreu_pad.toml` also SIGNOFF PASS, their figures the same to the printed digit as at 2ae2b0d),
against the design script's figures for the same circuit (`python3 -m pohreu.design --variant 5`
at 2404011: its small-signal model of the whole variant, in its schematic view and its
extracted view, the devices and wiring estimated from the 2.45 GHz core's drawing):

| figure | design script, schematic view | design script, extracted view | sign-off run (extracted) | schematic run (2404011) |
|---|---|---|---|---|
| S21 at tt (dB) | 11.74 | 12.44 | 11.20 | 11.34 |
| S21 at ff_hot (dB) | 11.00 | 11.06 | 9.94 | 10.44 |
| NF at tt (dB) | 3.47 | 3.13 | 2.98 | 3.21 |
| band S11, tt / ff_hot (dB) | -13.4 / -10.5 | -12.1 / -7.3 | -15.31 / -13.11 | -13.72 / -12.28 |
| S21 peak at tt (GHz) | 5.57 | 5.72 | 5.62 | 5.57 |
| loaded Q of the tank | 4.59 | 4.60 | | |

The script is within 0.3 to 1.2 dB of the runs on S21 (optimistic at ff_hot, where it leaves the
corner's lower stack current and hotter devices out of its device table), and its extracted view
misplaces the input match (its wiring estimate, taken from the 2.45 GHz core, puts more
capacitance on G1 than the variant's drawing has). At the plan's budgets (M1R 1 um2 or more in
whole fingers, loaded Q 3) its own picks give S21 7.78 dB at tt and 6.82 dB at ff_hot, under the
row: the two budgets the variant departs from (above) are what buy its gain.

All five corners, extracted (sign-off run at e70c068):

| pohreu5 | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 (dB) | 11.20 | 10.79 | 10.77 | 11.10 | 9.94 |
| S11, band's worst (dB) | -15.31 | -15.67 | -13.78 | -14.68 | -13.11 |
| NF (dB) | 2.98 | 3.76 | 2.47 | 2.47 | 3.90 |
| K least / abs(delta) greatest | 5.08 / 0.859 | 5.18 / 0.831 | 4.58 / 0.828 | 5.41 / 0.885 | 5.31 / 0.876 |
| stack current after the ramp (mA) | 0.938 | 1.001 | 0.725 | 0.927 | 0.928 |
| model IP1dB (dBm) / model_s21 (dB) | -31.04 / 0.008 | -30.15 / 0.009 | -32.09 / 0.010 | -31.12 / 0.008 | -30.34 / 0.009 |
| S21 peak (GHz) | 5.620 | 5.649 | 5.562 | 5.581 | 5.726 |
| S22 (dB, no row) | -5.94 | -5.65 | -5.90 | -6.27 | -5.55 |

Power 1.29 mW at tt (1.074 mA: stack 0.938, bias 0.136 mA), the same as the 2.45 GHz LNA.
Margins aimed at: S21 9 dB or more at every corner (9.94 dB at least), 8.5 dB or more in every
mismatch sample at tt (10.76 dB, sigma 0.27 dB) and at ff_hot (`make mismatch-ff-hot5` at
2404011: 9.53 to 10.44 dB, sigma 0.25 dB), the band's S11 -10 dB or better (-13.11 dB), NF 4 dB
or less at tt (2.98 dB). ESD (`make esd` at dd97a99, both LNAs): the variant's G1 1.96 V over
SRC and D2 2.05 V over VSS on the positive strikes, over the kit's 1.6 V as the 2.45 GHz LNA's;
they join the listed `esd` row.

### Run time of the variant's sign-off (review R14)

The variant's model bench simulates its transistors' compression at 5.8 GHz with 3.4 ps steps
(51 points a period, as at 2.45 GHz): 94,000 points for the eight 40 ns power steps, against
40,000 at 2.45 GHz, on a core with a third of the fingers. The whole-LNA runs of both LNAs, run
side by side on 8 cores, took about 24 minutes each (e70c068). `.ci/run` therefore starts the
variant's run beside the others. Its fresh-clone run at b5f93b1 (PATH `/usr/local/bin:/usr/bin:
/bin`, empty HOME, the venv made from the distribution's `/usr/bin/python3`, review R25): green in
1663 s, within the 30 minutes, every configuration SIGNOFF PASS; no run moved to a make target.

### Failures of the shared benches and scripts on the way

- One set of decks for both LNAs (`.if (variant == 5)` around the DUT line): the 2.45 GHz runs
  stopped with "unknown subckt pohreu5_core". ngspice expands the instance lines of an inactive
  `.if` branch too, and the configuration holds only its own core. Fix: each band file holds an
  empty stub of the other LNA's core, which the dropped branch alone uses; the 2.45 GHz raw files
  came out bit-identical before and after (schematic, tt).
- The model bench's fit on the variant stopped at "fitted cout = -0.00056 is outside the model's
  range": it started gm at |Y21|, which at 5.8 GHz, with the input network's voltage gain at the
  gate well over 1, put the start far from the answer and the least-squares fit ran off to a
  negative output capacitance. Fix: gm starts at |Y21| over the start network's own gate gain;
  the 2.45 GHz fit settles on the same card (its 10th digit moves) and the variant's
  model_s21 is 0.010 dB at worst.
- `make bracket`'s one-instance copy of the core checked that it read back as the same devices,
  and failed once the replicas (XM1R, XM2R) moved into the core's file: it compared the circuit's
  finger groups with the copy's raw instances. Fix: both read as groups of fingers.
