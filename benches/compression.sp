* compression: input 1 dB compression of Pohreu by transient, on the transistors
* A 2.45 GHz tone from a 50 ohm source steps up in available power by 1 dB every 50 ns, from
* -42 dBm to -17 dBm (26 steps; at least 10 dB below IP1dB at the first, past 3 dB of
* compression at the last, at every corner). The last 20 ns of each step (49 whole periods) give the fundamental at RFOUT by a DFT in
* pohreu/post_compression.py; gain is the output power into the 50 ohm load over the source's
* available power, and IP1dB is where it falls 1 dB below the first step's gain. The settling
* time covers the bias network's coupling (RB1, RB2 with the gate caps, CB) at each step.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
.include ../circuits/pohreu.spice
.param f0=2.45e9 tstep=50n pmin=-42 pstep=1 nstep=26
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XDUT rfin rfout vdd 0 en pohreu
BS src 0 V = sqrt(8*50*pow(10, (pmin + floor(time/tstep)*pstep - 30)/10)) * sin(2*3.14159265358979*f0*time)
RS src rfin 50
RL rfout 0 50
.control
op
write op.raw l.xdut.xls.l1#branch
save v(rfout) v(src) l.xdut.xls.l1#branch
* 8 ps steps: 51 points a period, enough for the fundamental (checked against 4 ps at tt)
tran 8p 1300n 0 8p
write compression.raw v(rfout) v(src) l.xdut.xls.l1#branch
.endc
.end
