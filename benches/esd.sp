* esd: the human-body model (HBM) into one of Pohreu's RF pins, unpowered (review R17)
* The LNA is the configuration's band file's (benches/band_2g45.spice: pohreu; band_5g8: pohreu5).
* The tester (ANSI/ESDA/JEDEC JS-001): 100 pF charged to 2 kV, discharged through 1.5 kohm; its
* series inductance sets the rise into a short, 2.2 L / R = 2 ns, the fastest that the standard
* allows (2 to 10 ns), where CIN and COUT couple the most into M1's gate and M2's drain.
* One case a run, from rest (uic: every node at 0 V, the chip unpowered), chosen by the parameter
* case (make esd sweeps it with --at case=1,...,8):
*   1 RFIN +2 kV to VSS    2 RFIN -2 kV to VSS    3 RFOUT +2 kV to VSS    4 RFOUT -2 kV to VSS
*   5 RFIN +2 kV to VDD    6 RFIN -2 kV to VDD    7 RFOUT +2 kV to VDD    8 RFOUT -2 kV to VDD
* To VSS: VSS grounded, VDD joined to it only through the rail clamp; to VDD: VDD grounded, VSS
* joined to it only through the rail clamp. The other pins float: EN rests at VSS through
* 10 kohm (an unpowered driver), the idle RF pin through 1 Gohm.
* The deck writes esd.raw; pohreu/post_esd.py prints the peak voltage across each thin oxide that
* the pins reach and each ESD diode's peak current; make esd fails on any oxide peak over 1.6 V
* (VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of the kit's sg13_lv card).
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
* both LNAs' top circuits; the band file's variant picks the one that is instantiated (the other's
* core is not in the netlist: ngspice expands the instance lines of an inactive .if branch too, so
* the band file holds an empty stub of that core)
.include ../circuits/pohreu.spice
.include ../circuits/pohreu5.spice

.param case=1
.param inpin={case==1 || case==2 || case==5 || case==6}
.param tovss={case<5}
.param v0={(case==1 || case==3 || case==5 || case==7) ? 2000 : -2000}

* the chip's rail clamp (not part of the IP; the datasheet names it as the chip's): an
* RC-triggered NMOS clamp from VDD to VSS, on for the whole strike (its trigger's RC, about 1 us,
* outlasts the 150 ns decay), taken as its on-resistance, 1 ohm, both ways (the clamp's body
* diode carries the reverse current)
RRAIL vdd vss 1

* the tester, discharged into the pin from ground at t = 0
CHBM hv 0 100p ic={v0}
RHBM hv hl 1.5k
LHBM hl zap 1.36u
RZIN zap rfin {inpin ? 1m : 1g}
RZOUT zap rfout {inpin ? 1g : 1m}
* the grounded rail
RGVSS vss 0 {tovss ? 1m : 1g}
RGVDD vdd 0 {tovss ? 1g : 1m}

.if (variant == 5)
XDUT rfin rfout vdd vss en pohreu5
.else
XDUT rfin rfout vdd vss en pohreu
.endif
REN en vss 10k
RIDIN rfin vss 1g
RIDOUT rfout vss 1g

.control
save v(rfin) v(rfout) v(vdd) v(vss) v(xdut.src) v(xdut.tank) v(xdut.tap) v(xdut.xcore.g1)
+ v(xdut.xcore.g2) v(xdut.xcore.d2) i(lhbm)
+ @d.xdut.xpadin.xdvdd.diodevdd_2kv[id] @d.xdut.xpadin.xdvss.diodevss_2kv[id]
+ @d.xdut.xpadout.xdvdd.diodevdd_2kv[id] @d.xdut.xpadout.xdvss.diodevss_2kv[id]
* steps of 0.5 ns at most (the simulator takes smaller ones through the 2 ns rise), over 600 ns
* (4 decay constants, through the gate's swing back as the pad falls)
tran 0.05n 600n 0 0.5n uic
write esd.raw
.endc
.end
