* Pohreu's band for the benches: the 2.45 GHz LNA (pohreu), the 2.4 GHz ISM band.
* Included by the configuration ([spice] include of signoff/pohreu.toml, pohreu_core.toml,
* pohreu_pad.toml), so one set of decks serves both variants: variant selects the LNA that the
* decks instantiate (2: pohreu, 5: pohreu5); f0 is where every row is judged; fband_lo to
* fband_hi is the band of S11's row; fsweep_lo to fsweep_hi (nsweep points) is the sweep in which
* the tank's peak is found. The .csparam lines hand them to the decks' control sections.
.param variant=2 f0=2.45e9 fband_lo=2.40e9 fband_hi=2.4835e9 fsweep_lo=1e9 fsweep_hi=4e9 nsweep=301
.csparam variant={variant}
.csparam f0={f0}
.csparam fband_lo={fband_lo}
.csparam fband_hi={fband_hi}
.csparam fsweep_lo={fsweep_lo}
.csparam fsweep_hi={fsweep_hi}
.csparam nsweep={nsweep}
