* supply: start-up from a supply ramp, supply power and leakage of Pohreu
* The LNA is the configuration's band file's (benches/band_2g45.spice: pohreu; band_5g8: pohreu5).
* Three copies of the LNA, each with its own supply, in one transient (review R8):
*   A: VDD ramps 0 to vdd in 100 us and EN rises with it;
*   B: VDD ramps 0 to vdd in 100 us, EN stays low and rises (1 us edge) 100 us after the ramp;
*   C: VDD ramps 0 to vdd in 100 us, EN held low (the LNA off: leakage only).
* Figures (pohreu/post_supply.py, from supply.raw): the stack current (DC branch current of the
* ideal L inside Ls) and the supply current, each averaged over 10 us starting 50 us after the
* last edge of its case: A 150-160 us, B 251-261 us, C 250-260 us.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
* both LNAs' top circuits; the band file's variant picks the one that is instantiated (the other's
* core is not in the netlist: ngspice expands the instance lines of an inactive .if branch too, so
* the band file holds an empty stub of that core)
.include ../circuits/pohreu.spice
.include ../circuits/pohreu5.spice

VDDA vdda 0 PWL(0 0 100u {vdd})
VENA ena 0 PWL(0 0 100u {vdd})
.if (variant == 5)
XA ina outa vdda 0 ena pohreu5
.else
XA ina outa vdda 0 ena pohreu
.endif
RSA ina 0 50
RLA outa 0 50

VDDB vddb 0 PWL(0 0 100u {vdd})
VENB enb 0 PWL(0 0 200u 0 201u {vdd})
.if (variant == 5)
XB inb outb vddb 0 enb pohreu5
.else
XB inb outb vddb 0 enb pohreu
.endif
RSB inb 0 50
RLB outb 0 50

VDDC vddc 0 PWL(0 0 100u {vdd})
VENC enc 0 0
.if (variant == 5)
XC inc outc vddc 0 enc pohreu5
.else
XC inc outc vddc 0 enc pohreu
.endif
RSC inc 0 50
RLC outc 0 50

.control
save i(vdda) i(vddb) i(vddc) v(vdda) l.xa.xls.l1#branch l.xb.xls.l1#branch l.xc.xls.l1#branch
* steps of tstep_supply at most, the band file's: 0.1 us for pohreu (with 0.5 us, ngspice stopped
* with "timestep too small" at case B's EN edge at ss_cold, doc/design-notes.md), 0.05 us for
* pohreu5 (0.1 us stopped so at the same edge at tt on the schematic)
tran $&tstep_supply 262u 0 $&tstep_supply
write supply.raw i(vdda) i(vddb) i(vddc) v(vdda) l.xa.xls.l1#branch l.xb.xls.l1#branch l.xc.xls.l1#branch
.endc
.end
