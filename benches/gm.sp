* Pohreu operating-point bench: M1's and M2's transconductance and the stack current
* The LNA as in the S-parameter bench (VDD and EN at {vdd}, 50 ohm ports, no drive; the LNA from
* the configuration's band file); one operating point. The deck writes the figures' vectors to
* op.raw and prints no figure: pohreu.post_gm prints istack_ma, gm1_ms and gm2_ms from it, and no
* gm when the bias has not started. The device probes name the schematic's instances (M1 and M2
* are one finger an instance, XM1_1..XM1_nm1 and XM2_1..XM2_nm2, the band file's counts: 24 and
* 48 in pohreu_core; gm is their sum), which the extracted core renumbers: run it with
* --schematic. op.raw also holds the counts summed, which pohreu.post_gm checks against the
* fingers of the core that was simulated.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
* both LNAs' top circuits; the band file's variant picks the one that is instantiated (the other's
* core is not in the netlist: ngspice expands the instance lines of an inactive .if branch too, so
* the band file holds an empty stub of that core)
.include ../circuits/pohreu.spice
.include ../circuits/pohreu5.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
.if (variant == 5)
XDUT rfin rfout vdd 0 en pohreu5
.else
XDUT rfin rfout vdd 0 en pohreu
.endif

* ports (DC-blocked inside the LNA; the sources carry no DC)
V1 p1 0 dc 0
R1 p1 rfin 50
V2 p2 0 dc 0
R2 p2 rfout 50

.control
op
* the stack current (DC branch current of Ls's ideal inductor) and the PSP devices' gm, in S,
* summed over the fingers; n1 and n2 count the fingers summed (a finger that the core lacks is
* an ngspice error, one that the count leaves out is caught by pohreu.post_gm)
let gm1 = 0
let gm2 = 0
let n1 = 0
let n2 = 0
let k = 1
while k <= $&nm1
  let gm1 = gm1 + @n.xdut.xcore.xm1_{$&k}.nsg13_lv_nmos[gm]
  let n1 = n1 + 1
  let k = k + 1
end
let k = 1
while k <= $&nm2
  let gm2 = gm2 + @n.xdut.xcore.xm2_{$&k}.nsg13_lv_nmos[gm]
  let n2 = n2 + 1
  let k = k + 1
end
write op.raw l.xdut.xls.l1#branch gm1 gm2 n1 n2
.endc
.end
