* supply: start-up from a supply ramp, supply power and leakage of Pohreu
* Three copies of the LNA, each with its own supply, in one transient (review R8):
*   A: VDD ramps 0 to vdd in 100 us and EN rises with it;
*   B: VDD ramps 0 to vdd in 100 us, EN stays low and rises (1 us edge) 100 us after the ramp;
*   C: VDD ramps 0 to vdd in 100 us, EN held low (the LNA off: leakage only).
* Figures (pohreu/post_supply.py, from supply.raw): the stack current (DC branch current of the
* ideal L inside Ls) and the supply current, each averaged over 10 us starting 50 us after the
* last edge of its case: A 150-160 us, B 251-261 us, C 250-260 us.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
.include ../circuits/pohreu.spice

VDDA vdda 0 PWL(0 0 100u {vdd})
VENA ena 0 PWL(0 0 100u {vdd})
XA ina outa vdda 0 ena pohreu
RSA ina 0 50
RLA outa 0 50

VDDB vddb 0 PWL(0 0 100u {vdd})
VENB enb 0 PWL(0 0 200u 0 201u {vdd})
XB inb outb vddb 0 enb pohreu
RSB inb 0 50
RLB outb 0 50

VDDC vddc 0 PWL(0 0 100u {vdd})
VENC enc 0 0
XC inc outc vddc 0 enc pohreu
RSC inc 0 50
RLC outc 0 50

.control
save i(vdda) i(vddb) i(vddc) v(vdda) l.xa.xls.l1#branch l.xb.xls.l1#branch l.xc.xls.l1#branch
* steps of 0.1 us at most: with 0.5 us, ngspice stopped with "timestep too small" at case B's EN
* edge at ss_cold (doc/design-notes.md)
tran 0.1u 262u 0 0.1u
write supply.raw i(vdda) i(vddb) i(vddc) v(vdda) l.xa.xls.l1#branch l.xb.xls.l1#branch l.xc.xls.l1#branch
.endc
.end
