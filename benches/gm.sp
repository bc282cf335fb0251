* Pohreu operating-point bench: M1's and M2's transconductance and the stack current
* The LNA as in the S-parameter bench (VDD and EN at {vdd}, 50 ohm ports, no drive); one
* operating point. The deck writes the figures' vectors to op.raw and prints no figure:
* pohreu.post_gm prints istack_ma, gm1_ms and gm2_ms from it, and no gm when the bias has not
* started. The device probes name the schematic's instances (XM1, XM2), which the extracted core
* renumbers: run it with --schematic.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
XDUT rfin rfout vdd 0 en pohreu

* ports (DC-blocked inside the LNA; the sources carry no DC)
V1 p1 0 dc 0
R1 p1 rfin 50
V2 p2 0 dc 0
R2 p2 rfout 50

.control
op
* the stack current (DC branch current of Ls's ideal inductor) and the PSP devices' gm, in S
let gm1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]
let gm2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[gm]
write op.raw l.xdut.xls.l1#branch gm1 gm2
.endc
.end
