* Pohreu operating-point bench: M1's and M2's transconductance and the stack current
* The LNA as in the S-parameter bench (VDD and EN at {vdd}, 50 ohm ports, no drive); one
* operating point. The deck writes the figures' vectors to op.raw and prints no figure:
* pohreu.post_gm prints istack_ma, gm1_ms and gm2_ms from it, and no gm when the bias has not
* started. The device probes name the schematic's instances (M1 and M2 are one finger an
* instance, XM1_1..XM1_24 and XM2_1..XM2_48; gm is their sum), which the extracted core
* renumbers: run it with --schematic.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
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
* the stack current (DC branch current of Ls's ideal inductor) and the PSP devices' gm, in S,
* summed over the fingers
let gm1 = 0
let gm2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let gm1 = gm1 + @n.xdut.xcore.xm1_{$k}.nsg13_lv_nmos[gm]
  let gm2 = gm2 + @n.xdut.xcore.xm2_{$k}.nsg13_lv_nmos[gm]
  let j = $k + 24
  let gm2 = gm2 + @n.xdut.xcore.xm2_{$&j}.nsg13_lv_nmos[gm]
end
write op.raw l.xdut.xls.l1#branch gm1 gm2
.endc
.end
