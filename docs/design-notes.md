# Pohreu design notes

Each design failure met while building Pohreu, with its cause and its fix. Figures name the run
that made them. "Tuning run" below means an ngspice AC and .noise run of the whole LNA at tt
(kit models through `pohreu/spice.py`) with the bias block replaced by two ideal gate voltages
(VB1 0.54 V, VB2 1.0 V, stack current 1.04 mA): a scratch deck used while sizing, not kept in
the repository; the benches and the sign-off run replace its figures in README and
`docs/review.md`.

## Issue 2: the LNA at typical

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
