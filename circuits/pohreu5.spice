* pohreu5: Pohreu's 5 GHz variant, the whole LNA for the 5 GHz ISM band (5.725 to 5.875 GHz, every
* row at 5.8 GHz): the drawn pohreu5_core inside its three lumped inductors, with the drawn RF pads
* (pohreu_pad, the same cell as the 2.45 GHz LNA's) at RFIN and RFOUT.
* Ports: RFIN RFOUT VDD VSS EN, as pohreu. The inductors are ind_q10 models with Q 10 at 5.8 GHz.
.subckt pohreu5 RFIN RFOUT VDD VSS EN
* Lg: with Ls, resonates the input loop (Ct = Cgs1 + CM + the clamp, in series with CIN) at
* 5.8 GHz; its Q-10 loss is part of the 50 ohm input resistance.
XLG RFIN IN ind_q10 l=5.25n fq=5.8e9
* Ls: source degeneration; with M1's Cgd feedback it sets Re Zin near 50 ohm (0.6 to 0.8 nH
* gave more gain but Rollett K under 1 near 5 GHz on the schematic).
XLS SRC VSS ind_q10 l=1.2n fq=5.8e9
* L1: the tank inductor between TANK and TAP.
XL1 TANK TAP ind_q10 l=3.35n fq=5.8e9
XCORE IN SRC TANK TAP RFOUT VDD VSS EN pohreu5_core
XPADIN RFIN VDD VSS pohreu_pad
XPADOUT RFOUT VDD VSS pohreu_pad
* Wire loads of the nets that leave the core, from the floorplan, as in pohreu (circuits/pohreu.spice).
CWRFIN RFIN VSS 15f
CWIN IN VSS 10f
CWSRC SRC VSS 10f
CWTANK TANK VSS 10f
CWTAP TAP VSS 10f
CWRFOUT RFOUT VSS 10f
.ends pohreu5
