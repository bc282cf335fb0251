* Pohreu's band for the benches: the 5 GHz variant (pohreu5), the 5 GHz ISM band, 5.725 to
* 5.875 GHz, every row at 5.8 GHz. Included by the variant's configurations ([spice] include of
* signoff/pohreu5.toml, pohreu5_core.toml); the same names as benches/band_2g45.spice, which
* says what each one is. pohreu.band reads this file back for the posts and the command benches.
* The tank's sweep spans 0.4 to 1.6 times f0 at the 2.45 GHz sweep's 10 MHz step (697 points);
* the noise figure's sweep the same span at 120 MHz (59 points; 50 MHz at 2.45 GHz: about 2 % of
* f0 in both); the band's 19 points as at 2.45 GHz. tstep_tran keeps about 51 points a period
* (3.4 ps; 8 ps at 2.45 GHz). tstep_supply 0.05 us: with the 2.45 GHz LNA's 0.1 us, the supply
* bench stopped with "timestep too small" at case B's EN edge at tt on the schematic (0.05 and
* 0.01 us both ran, with the same stack current). nm1, nm2: circuits/pohreu5_core.spice's M1 and
* M2 fingers.
.param variant=5 f0=5.8e9 fband_lo=5.725e9 fband_hi=5.875e9 nband=19
+ fsweep_lo=2.32e9 fsweep_hi=9.28e9 nsweep=697 nnoise=59 tstep_tran=3.4p tstep_supply=0.05u
+ nm1=8 nm2=24
.csparam variant={variant}
.csparam f0={f0}
.csparam fband_lo={fband_lo}
.csparam fband_hi={fband_hi}
.csparam nband={nband}
.csparam fsweep_lo={fsweep_lo}
.csparam fsweep_hi={fsweep_hi}
.csparam nsweep={nsweep}
.csparam nnoise={nnoise}
.csparam tstep_tran={tstep_tran}
.csparam tstep_supply={tstep_supply}
.csparam nm1={nm1}
.csparam nm2={nm2}
* The 2.45 GHz core, empty, never simulated: ngspice expands the subcircuit lines of a deck's
* inactive .if branch too (the decks' `XDUT ... pohreu` when variant is 5), so the LNA that is
* not run needs a core to expand; the branch is then dropped, with all that it expanded.
.subckt pohreu_core IN SRC TANK TAP RFOUT VDD VSS EN
.ends pohreu_core
