* pohreu_core trial
.subckt pohreu_core IN SRC TANK TAP RFOUT VDD VSS EN
XCIN IN G1 cap_cmim w=40u l=40u
XM1 TANK G1 SRC VSS sg13_lv_nmos w=96u l=0.13u ng=24
XCM G1 SRC cap_cmim w=14u l=14u
XRB1 VB1 G1 VSS rhigh w=0.5u l=7u
XCT TANK TAP cap_cmim w=13u l=13u
XRT TANK TAP VSS rppd w=1u l=3.5u
XCC TANK G2 cap_cmim w=30u l=30u
XRB2 VB2 G2 VSS rhigh w=0.5u l=7u
XM2 D2 G2 TAP VSS sg13_lv_nmos w=192u l=0.13u ng=48
XCB TAP VSS cap_cmim w=80u l=80u
XRM VDD D2 VSS rppd w=4u l=0.55u
XCOUT D2 RFOUT cap_cmim w=75u l=75u
XCDEC VDD VSS cap_cmim w=80u l=80u
XBIAS VDD VSS EN VB1 VB2 pohreu_bias
.ends pohreu_core
