* Pohreu's band for the benches: the 2.45 GHz LNA (pohreu), the 2.4 GHz ISM band.
* Included by the configuration ([spice] include of signoff/pohreu.toml, pohreu_core.toml,
* pohreu_pad.toml), so one set of decks serves both variants (benches/band_5g8.spice holds the
* same names). pohreu.band reads this file back for the posts and the command benches.
*   variant             the LNA that the decks instantiate (2: pohreu, 5: pohreu5)
*   f0                  where every row is judged
*   fband_lo, fband_hi  the band of S11's row, nband points (linear)
*   fsweep_lo, fsweep_hi  the sweep in which the tank's peak is found, nsweep points (10 MHz
*                       apart), and the noise figure's sweep for the datasheet, nnoise points
*   tstep_tran          the transistors' largest transient step (compression): 51 points a period
*   tstep_supply        the supply bench's largest transient step (start-up, power: no RF)
*   nm1, nm2            M1's and M2's fingers in the core's schematic (XM1_1.., XM2_1..): the gm
*                       bench's probes; pohreu.post_gm checks them against the simulated core
* The .csparam lines hand them to the decks' control sections ($&f0, ...). These values are the
* 2.45 GHz benches' own from before the variant: every 2.45 GHz figure is unchanged by the file.
.param variant=2 f0=2.45e9 fband_lo=2.40e9 fband_hi=2.4835e9 nband=19
+ fsweep_lo=1e9 fsweep_hi=4e9 nsweep=301 nnoise=61 tstep_tran=8p tstep_supply=0.1u nm1=24 nm2=48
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
* The variant's core, empty, never simulated: ngspice expands the subcircuit lines of a deck's
* inactive .if branch too (the decks' `XDUT ... pohreu5` when variant is 2), so the LNA that is
* not run needs a core to expand; the branch is then dropped, with all that it expanded.
.subckt pohreu5_core IN SRC TANK TAP RFOUT VDD VSS EN
.ends pohreu5_core
