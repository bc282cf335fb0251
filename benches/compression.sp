* compression: input 1 dB compression of Pohreu by transient, on the transistors
* The LNA and f0 come from the configuration's band file (benches/band_2g45.spice: pohreu,
* 2.45 GHz; benches/band_5g8.spice: pohreu5, 5.8 GHz). A tone at f0 from a 50 ohm source steps
* up in available power by 1 dB every 50 ns, from -42 dBm to -17 dBm (26 steps; at 2.45 GHz at
* least 10 dB below IP1dB at the first, past 3 dB of compression at the last, at every corner).
* The last 20 ns of each step (49 whole periods at 2.45 GHz, 116 at 5.8 GHz) give the fundamental
* at RFOUT by a DFT in pohreu/post_compression.py; gain is the output power into the 50 ohm load
* over the source's available power, and IP1dB is where it falls 1 dB below the first step's
* gain. The settling time covers the bias network's coupling (RB1, RB2 with the gate caps, CB) at
* each step.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
* both LNAs' top circuits; the band file's variant picks the one that is instantiated (the other's
* core is not in the netlist: ngspice expands the instance lines of an inactive .if branch too, so
* the band file holds an empty stub of that core)
.include ../circuits/pohreu.spice
.include ../circuits/pohreu5.spice
.param tstep=50n pmin=-42 pstep=1 nstep=26
VDD vdd 0 {vdd}
VEN en 0 {vdd}
.if (variant == 5)
XDUT rfin rfout vdd 0 en pohreu5
.else
XDUT rfin rfout vdd 0 en pohreu
.endif
BS src 0 V = sqrt(8*50*pow(10, (pmin + floor(time/tstep)*pstep - 30)/10)) * sin(2*3.14159265358979*f0*time)
RS src rfin 50
RL rfout 0 50
.control
op
write op.raw l.xdut.xls.l1#branch
save v(rfout) v(src) l.xdut.xls.l1#branch
* steps of tstep_tran, 51 points a period (8 ps at 2.45 GHz, 3.4 ps at 5.8 GHz), enough for the
* fundamental (8 ps checked against 4 ps at 2.45 GHz at tt)
tran $&tstep_tran 1300n 0 $&tstep_tran
write compression.raw v(rfout) v(src) l.xdut.xls.l1#branch
.endc
.end
