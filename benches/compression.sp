* compression: input 1 dB compression of Pohreu by transient, on the transistors
* A 2.45 GHz tone from a 50 ohm source steps up in available power by 1 dB every 60 ns, from
* -45 dBm to -15 dBm (31 steps, far enough to pass 3 dB of compression at every corner). The
* last 20 ns of each step (49 whole periods) give the fundamental at RFOUT by a DFT in
* pohreu/post_compression.py; gain is the output power into the 50 ohm load over the source's
* available power, and IP1dB is where it falls 1 dB below the first step's gain. The settling
* time covers the bias network's coupling (RB1, RB2 with the gate caps, CB) at each step.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu.spice
.param f0=2.45e9 tstep=60n pmin=-45 pstep=1 nstep=31
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XDUT rfin rfout vdd 0 en pohreu
BS src 0 V = sqrt(8*50*pow(10, (pmin + floor(time/tstep)*pstep - 30)/10)) * sin(2*3.14159265358979*f0*time)
RS src rfin 50
RL rfout 0 50
.control
op
write compression_op.raw l.xdut.xls.l1#branch
save v(rfout) v(rfin) l.xdut.xls.l1#branch
tran 4p 1860n 0 4p
write compression.raw v(rfout) v(rfin) l.xdut.xls.l1#branch
.endc
.end
