* pohreu: the whole LNA, the drawn pohreu_core inside its three lumped inductors, with the drawn
* RF pads (pohreu_pad: the kit's bondpad and 2 kV ESD diodes) at RFIN and RFOUT.
* Ports: RFIN RFOUT VDD VSS EN. EN is a static VDD-level CMOS input: high runs the LNA, low holds
* the bias off (both gates at VSS) and the LNA draws leakage only. No logic, no trim.
* The inductors are ind_q10 models (Q 10 at 2.45 GHz), not drawn: the kit has no inductor model.
.subckt pohreu RFIN RFOUT VDD VSS EN
* Lg: with Ls, resonates the input loop (Cgs1 + CM and Cgd1's Miller part, in series with CIN)
* at 2.45 GHz; its Q-10 loss (13 ohm) is part of the 50 ohm input resistance (review R5). Set on
* the extracted core with M1 in the kit's RF mode (its gate capacitance with pre_layout=0 and
* G1's wiring of the gates contacted at both ends), then with the pads' junctions and wiring at
* RFIN and the ESD clamp at G1 (8.45 to 8.7 nH), so that the band's S11 is alike at ss_cold (MIMs
* high) and ff_hot (MIMs low): about -12.9 and -12.5 dB; 8.45 nH left ff_hot at -10.8 dB.
XLG RFIN IN ind_q10 l=8.7n
* Ls: source degeneration; gm1 Ls / Ct plus the inductor loss and M1's Cgd feedback set
* Re Zin near 50 ohm (tuned in simulation: Cgd's Miller current lowers Re Zin below gm1 Ls/Ct).
XLS SRC VSS ind_q10 l=2.6n
* L1: the tank inductor between TANK and TAP; with RT, the loaded Q stays near 3. 9.4 nH on the
* extracted core in the RF mode with the pads and the ESD clamps: the S21 peak at 2.39 GHz at tt
* and 2.46 GHz at ff_hot (the corner with the least gain; 9.2 nH left it at 2.49 GHz); the tank
* sits above the band when the MIMs are low.
XL1 TANK TAP ind_q10 l=9.4n
XCORE IN SRC TANK TAP RFOUT VDD VSS EN pohreu_core
* The RF pins' pads, each with diodevdd_2kv to VDD and diodevss_2kv to VSS (about 60 fF at 0 V,
* part of the input and output match). M1's gate behind CIN has its own clamp in pohreu_core.
XPADIN RFIN VDD VSS pohreu_pad
XPADOUT RFOUT VDD VSS pohreu_pad
* Wire loads: the nets that leave the core for the lumped inductors and the pads are never
* extracted, so each keeps an estimate from the floorplan for good: Metal5 at about 0.1 fF/um to
* substrate, 5 fF for an inductor's terminal. The pads are drawn (pohreu_pad) and extracted, so
* these two keep only the routes: the pad's cell ends at its diodes.
* RFIN: 100 um from the pad cell to Lg, and Lg's terminal.
CWRFIN RFIN VSS 15f
* IN, SRC: 50 um from the core's left edge to Lg and Ls, and their terminals.
CWIN IN VSS 10f
CWSRC SRC VSS 10f
* TANK, TAP: 50 um from the core's top edge to L1, and its terminals.
CWTANK TANK VSS 10f
CWTAP TAP VSS 10f
* RFOUT: 100 um from the core's right edge to the pad cell.
CWRFOUT RFOUT VSS 10f
.ends pohreu
