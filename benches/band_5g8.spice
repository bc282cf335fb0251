* Pohreu's band for the benches: the 5 GHz variant (pohreu5), the 5 GHz ISM band, 5.725 to
* 5.875 GHz, every row at 5.8 GHz. Included by the variant's configurations ([spice] include of
* signoff/pohreu5.toml, pohreu5_core.toml); the same names as benches/band_2g45.spice. The tank's
* sweep spans 0.4 to 1.6 times f0 at the same 10 MHz step as the 2.45 GHz sweep's.
.param variant=5 f0=5.8e9 fband_lo=5.725e9 fband_hi=5.875e9 fsweep_lo=2.32e9 fsweep_hi=9.28e9 nsweep=697
.csparam variant={variant}
.csparam f0={f0}
.csparam fband_lo={fband_lo}
.csparam fband_hi={fband_hi}
.csparam fsweep_lo={fsweep_lo}
.csparam fsweep_hi={fsweep_hi}
.csparam nsweep={nsweep}
