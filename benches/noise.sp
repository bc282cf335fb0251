* Pohreu noise bench: noise figure at f0 from .noise, and fsweep_lo to fsweep_hi for the plot
* The LNA and its band come from the configuration's band file (benches/band_2g45.spice: pohreu,
* 2.45 GHz, the plot's sweep 1 to 4 GHz; benches/band_5g8.spice: pohreu5, 5.8 GHz).
* The 50 ohm source resistor and the 50 ohm load are noiseless (noisy=0): the load's noise is
* not the two-port's (review R6), and the source's noise at 290 K is added in Python, so
* F = 1 + inoise^2 / (4 k 290 K * 50 ohm) at any .temp. The deck writes raw files and prints
* no figure: pohreu.post_noise computes nf_db and each device's share.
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

VS ps 0 dc 0 ac 1
RS ps rfin 50 noisy=0
RL rfout 0 50 noisy=0

.control
* the stack current, the DC branch current of Ls's ideal inductor, gates every RF figure
op
write op.raw l.xdut.xls.l1#branch

* f0 alone, with a summary at every point: the spectrum plot then holds each device's output
* noise density (onoise_<device>) beside its generators (onoise_<device>_<generator>)
noise v(rfout) vs lin 1 $&f0 $&f0 1
write noise_f0.raw
* the tank's sweep in nnoise points for the datasheet's plot (totals only; 1 to 4 GHz at 50 MHz
* at 2.45 GHz); a sweep leaves the integrated noise as the current plot, and its spectra in the
* one before
noise v(rfout) vs lin $&nnoise $&fsweep_lo $&fsweep_hi
setplot previous
write noise_sweep.raw inoise_spectrum onoise_spectrum
.endc
.end
