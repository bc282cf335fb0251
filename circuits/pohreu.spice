* pohreu: the whole LNA, pohreu_core (drawn) inside the three lumped inductors.
* Ports: RFIN RFOUT VDD VSS EN (EN static, VDD-level CMOS input: high runs the LNA).
.subckt pohreu RFIN RFOUT VDD VSS EN
XLG RFIN IN ind_q10 l=8.6n
XLS SRC VSS ind_q10 l=2.2n
XL1 TANK TAP ind_q10 l=6.8n
XCORE IN SRC TANK TAP RFOUT VDD VSS EN pohreu_core
.ends pohreu
