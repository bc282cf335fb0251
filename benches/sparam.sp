* Pohreu S-parameter bench: 50 ohm ports, 0.1 to 20 GHz, the ISM band and f0
* The LNA and its band come from the configuration's band file (benches/band_2g45.spice: pohreu,
* f0 2.45 GHz; benches/band_5g8.spice: pohreu5, f0 5.8 GHz), which signoff includes first.
* Port k is a 1 V AC source behind 50 ohm; the other port ends in 50 ohm (its source at 0).
* Two runs, one a drive case, with the AC sources altered between them. The deck writes port
* voltages to raw files and prints no figure: pohreu.post_sparam computes S, K and |delta| from
* them (S_kk = 2 V_k - 1, S_jk = 2 V_j) and prints the figures.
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
V1 p1 0 dc 0 ac 1
R1 p1 rfin 50
V2 p2 0 dc 0 ac 0
R2 p2 rfout 50

.control
* the stack current, the DC branch current of Ls's ideal inductor, gates every RF figure
op
write op.raw l.xdut.xls.l1#branch

* drive 1; each file gets four plots: 0.1-20 GHz at 30 a decade, the band fband_lo to fband_hi
* (nband points), fsweep_lo to fsweep_hi at 10 MHz (the tank's peak), and f0 alone (at 2.45 GHz:
* 2.40-2.4835 GHz in 19 points, 1-4 GHz in 301)
unset appendwrite
ac dec 30 0.1e9 20e9
write sp_drive1.raw v(rfin) v(rfout)
set appendwrite
ac lin $&nband $&fband_lo $&fband_hi
write sp_drive1.raw v(rfin) v(rfout)
ac lin $&nsweep $&fsweep_lo $&fsweep_hi
write sp_drive1.raw v(rfin) v(rfout)
ac lin 1 $&f0 $&f0
write sp_drive1.raw v(rfin) v(rfout)

* drive 2: the same sweeps
alter v1 ac=0
alter v2 ac=1
unset appendwrite
ac dec 30 0.1e9 20e9
write sp_drive2.raw v(rfin) v(rfout)
set appendwrite
ac lin $&nband $&fband_lo $&fband_hi
write sp_drive2.raw v(rfin) v(rfout)
ac lin $&nsweep $&fsweep_lo $&fsweep_hi
write sp_drive2.raw v(rfin) v(rfout)
ac lin 1 $&f0 $&f0
write sp_drive2.raw v(rfin) v(rfout)
unset appendwrite
.endc
.end
