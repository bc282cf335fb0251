* pohreu5: Pohreu's 5 GHz variant, the whole LNA for the 5 GHz ISM band (5.725 to 5.875 GHz, every
* row at 5.8 GHz): the drawn pohreu5_core inside its three lumped inductors, with the drawn RF pads
* (pohreu_pad, the same cell as the 2.45 GHz LNA's) at RFIN and RFOUT.
* Ports: RFIN RFOUT VDD VSS EN, as pohreu. The inductors are ind_q10 models with Q 10 at 5.8 GHz.
.subckt pohreu5 RFIN RFOUT VDD VSS EN
* Lg: with Ls, resonates the input loop (Ct = Cgs1 + CM + the clamp and Cgd1's Miller part, in
* series with CIN, beside the pad's junctions at RFIN) at 5.8 GHz; its Q-10 loss (20 ohm) is part
* of the 50 ohm input resistance. Set on the extracted core: 5.65 nH leaves the band's S11 alike
* at ss_cold (MIMs high, -13.8 dB) and ff_hot (MIMs low, -13.1 dB); 5.5 nH left ff_hot at -11.5.
XLG RFIN IN ind_q10 l=5.65n fq=5.8e9
* Ls: source degeneration; with M1's Cgd feedback it sets Re Zin near 50 ohm. 1.1 nH on the
* extracted core; 1.3 nH cost 0.4 dB of S21 at every corner, and 0.6 to 0.8 nH (more gain) left
* Rollett K under 1 near 5 GHz on the schematic.
XLS SRC VSS ind_q10 l=1.1n fq=5.8e9
* L1: the tank inductor between TANK and TAP, 3.35 nH: it resonates the tank's 0.22 pF (mostly
* M1's drain and Cgd, and CC in series with M2's gate) near 5.8 GHz; its Q-10 loss (1.2 kohm) is
* the larger part of Req. On the extracted core the S21 peak sits at 5.6 GHz at tt and 5.75 GHz at
* ff_hot (the corner with the least gain), so the product of the input loop's and the tank's
* responses stays flat across the band.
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
