* Pohreu noise bench: noise figure at 2.45 GHz from .noise, and 1 to 4 GHz for the plot
* The 50 ohm source resistor and the 50 ohm load are noiseless (noisy=0): the load's noise is
* not the two-port's (review R6), and the source's noise at 290 K is added in Python, so
* F = 1 + inoise^2 / (4 k 290 K * 50 ohm) at any .temp. The deck writes raw files and prints
* no figure: pohreu.post_noise computes nf_db and each device's share.
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu_pad.spice
.include ../circuits/pohreu.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
XDUT rfin rfout vdd 0 en pohreu

VS ps 0 dc 0 ac 1
RS ps rfin 50 noisy=0
RL rfout 0 50 noisy=0

.control
* the stack current, the DC branch current of Ls's ideal inductor, gates every RF figure
op
write op.raw l.xdut.xls.l1#branch

* 2.45 GHz alone, with a summary at every point: the spectrum plot then holds each device's output
* noise density (onoise_<device>) beside its generators (onoise_<device>_<generator>)
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
write noise_f0.raw
* 1 to 4 GHz at 50 MHz for the datasheet's plot (totals only); a sweep leaves the integrated
* noise as the current plot, and its spectra in the one before
noise v(rfout) vs lin 61 1e9 4e9
setplot previous
write noise_sweep.raw inoise_spectrum onoise_spectrum
.endc
.end
