# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2.
# make sim          the LNA's benches at the typical corner (S-parameters, noise, supply)
# make test         the project's tests: measurement code, design script, layout rule script
# make design       the design script: sizes and predicted figures
# make gds          the drawn core, build/gds/pohreu_core.gds (layout/pohreu_core.py), and the
#                   current paths whose via cuts are counted, build/gds/pohreu_core.paths.json;
#                   the 5 GHz variant's core by the same script, build/gds/pohreu5_core.gds and
#                   build/gds/pohreu5_core.paths.json (layout/pohreu_core.py --cell pohreu5_core);
#                   the RF pad, build/gds/pohreu_pad.gds (layout/pohreu_pad.py, which checks its
#                   ESD current budget), and its own extracted netlist (the kit's LVS deck's
#                   diodes and Magic's wiring capacitance), build/extracted_own/pohreu_pad.spice
# make antenna      the kit's antenna deck on both drawn cores and the pad (KLayout, one thread);
#                   signoff runs none
# make model        the Verilog-A model compiled by OpenVAF, build/pohreu.osdi (model/pohreu.va)
# make sim5         the 5 GHz variant's benches at the typical corner (signoff/pohreu5.toml: the
#                   same decks, band file benches/band_5g8.spice), on its extracted core
#                   build/gds/pohreu5_core.gds
# make compression  transient compression at the five corners (review R2); compression5 the
#                   variant's
# make esd          the human-body model, 2 kV into RFIN and RFOUT, both polarities, to VSS and to
#                   VDD, at tt on the schematic (benches/esd.sp), for both variants (pohreu:
#                   build/esd, pohreu5: build/esd5); fails on any peak over 1.6 V across M1's and
#                   M2's terminals in either (pohreu.post_esd check; review R17)
# make mismatch-ff-hot   20 mismatch seeds at ff_hot, S21 (recorded in doc/design-notes.md);
#                   mismatch-ff-hot5 the variant's
# make crossings    the crossings of the specification's ranges, extracted (design notes)
# make crossings-compression   the transistors' IP1dB at the crossings with the least current
# make s2p          Touchstone files of the LNA on the extracted core and pads, build/s2p/pohreu_CORNER.s2p;
#                   s2p5 the variant's, build/s2p5/pohreu5_CORNER.s2p
# make gm-temp      gm1, gm2 (schematic) and S21 (extracted) from -40 to 125 C at ss and ff: doc/gm_temp.png
# make sensitivity  S21 and the band's S11 with Lg, Ls, L1 each 5 % low and high: build/sensitivity/table.md
# make ygate        Y11 of M1's and M2's gates at tt, ss_hot, ff_hot, extracted and schematic, and what
#                   makes it up (pohreu.ygate_parts): build/ygate-parts/CORNER/table.md (review R15)
# make bracket      M1 and M2 each as one RF instance against the fingers and the extraction, ss_hot
#                   and ff_hot: build/bracket/table.md (review R15)
# make signoff      the whole sign-off run: the three configurations (the core alone, the pad with the
#                   core, the whole LNA), every corner, the mismatch seeds
# make signoff5     the 5 GHz variant's sign-off runs: its drawn core alone, then the whole variant
# make plots        doc/sparam.png, doc/nf.png, doc/compression.png from the last sign-off run;
#                   doc/layout.png, doc/layout5.png (the variant's core) and doc/pad_layout.png
#                   from the GDS
# make plots5       doc/sparam5.png, doc/nf5.png, doc/compression5.png from the variant's last
#                   sign-off run (build/signoff/pohreu5)
CONFIG := signoff/pohreu.toml
CORE_CONFIG := signoff/pohreu_core.toml
PAD_CONFIG := signoff/pohreu_pad.toml
# the 5 GHz variant: the same benches with its band file (benches/band_5g8.spice)
CONFIG5 := signoff/pohreu5.toml
CORE5_CONFIG := signoff/pohreu5_core.toml
# the project's Python: a virtual environment under build/ (review R25), made from the machine's
# python3 with requirements.txt and KLayout's own-version klayout module; its bin folder leads PATH
# so that signoff's posts and command benches (`python3 -m pohreu...`) run in it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_SYS ?= /usr/bin/python3
export PATH := $(abspath $(VENV)/bin):$(PATH)
JOBS ?= 8
GDS := build/gds/pohreu_core.gds
PAD_GDS := build/gds/pohreu_pad.gds
PAD_NETLIST := build/extracted_own/pohreu_pad.spice
# the drawn blocks that every sign-off row simulates: the core, the pad and its own netlist
DRAWN := $(GDS) $(PAD_GDS) $(PAD_NETLIST)
# the variant's: its own core (drawn by the same layout script) and the same pad
GDS5 := build/gds/pohreu5_core.gds
DRAWN5 := $(GDS5) $(PAD_GDS) $(PAD_NETLIST)
OSDI := build/pohreu.osdi
CROSSINGS = $(shell awk '/^\[\[corner\]\]/{f=1;next} f&&/^name = /{gsub(/name = |"/,"");print;f=0}' signoff/crossing_corners.toml | paste -sd, -)

.PHONY: venv sim test design gds antenna model compression mismatch-ff-hot crossings crossings5 crossings-compression \
	s2p gm-temp sensitivity ygate bracket signoff plots clean esd \
	sim5 compression5 mismatch-ff-hot5 s2p5 signoff5 plots5

# The kit's PCell library writes and removes one fixed file in the temporary folder when it is
# imported (review R26): each layout script's run gets a temporary folder of its own under this
# clone's build/, so two builds at once (two clones, make -j, faults rebuilt side by side) never
# share that file. $(call own_tmp,NAME) prefixes a command with it.
own_tmp = mkdir -p build/tmp/$(1) && TMPDIR=$(abspath build/tmp/$(1))

# the venv: `python3 -m venv` (Debian's python3-venv where the machine lacks it), then the packages;
# its stamp is requirements.txt's copy, so an edited list reinstalls
$(VENV)/stamp: requirements.txt
	$(PYTHON_SYS) -c "import venv, ensurepip" 2>/dev/null || \
		{ apt-get update -q && apt-get install -y -q python3-venv; }
	rm -rf $(VENV)
	$(PYTHON_SYS) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt \
		"klayout==$$(klayout -v | awk '{print $$2}')"
	cp requirements.txt $@

venv: $(VENV)/stamp

sim: $(DRAWN) $(OSDI)
	signoff sim $(CONFIG) sparam noise supply --corner tt

sim5: $(DRAWN5) $(OSDI)
	signoff sim $(CONFIG5) sparam noise supply --corner tt --out build/sim5

test: $(DRAWN) $(OSDI) | $(VENV)/stamp
	$(call own_tmp,test) $(PYTHON) -m pytest -q tests

design: | $(VENV)/stamp
	$(PYTHON) -m pohreu.design

gds: $(DRAWN) $(GDS5)

$(GDS): layout/*.py circuits/pohreu_core.spice circuits/pohreu_bias.spice | $(VENV)/stamp
	mkdir -p $(dir $@)
	$(call own_tmp,pohreu_core) $(PYTHON) -m layout.pohreu_core $@

# the 5 GHz variant's core: the same layout script on circuits/pohreu5_core.spice
$(GDS5): layout/*.py circuits/pohreu5_core.spice circuits/pohreu_bias.spice | $(VENV)/stamp
	mkdir -p $(dir $@)
	$(call own_tmp,pohreu5_core) $(PYTHON) -m layout.pohreu_core $@ --cell pohreu5_core

$(PAD_GDS): layout/pohreu_pad.py layout/parts.py circuits/pohreu_pad.spice | $(VENV)/stamp
	mkdir -p $(dir $@)
	$(call own_tmp,pohreu_pad) $(PYTHON) -m layout.pohreu_pad $@

# the kit's KLayout LVS deck and Magic each on the pad's GDS (build/pad_extract), merged
$(PAD_NETLIST): $(PAD_GDS) layout/pad_extract.py circuits/pohreu_pad.spice | $(VENV)/stamp
	$(call own_tmp,pad_extract) $(PYTHON) -m layout.pad_extract $(PAD_GDS) $@ --work build/pad_extract

antenna: $(GDS) $(GDS5) $(PAD_GDS)
	$(PYTHON) -m layout.antenna $(GDS) --cell pohreu_core --run-dir build/antenna
	$(PYTHON) -m layout.antenna $(GDS5) --cell pohreu5_core --run-dir build/antenna5
	$(PYTHON) -m layout.antenna $(PAD_GDS) --cell pohreu_pad --run-dir build/antenna-pad

model: $(OSDI)

$(OSDI): model/pohreu.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

compression: $(DRAWN)
	signoff sim $(CONFIG) compression -j $(JOBS) --out build/compression

compression5: $(DRAWN5)
	signoff sim $(CONFIG5) compression -j $(JOBS) --out build/compression5

# eight runs a variant, one a strike; the schematic's device names carry the diodes' currents, and
# the extraction adds only wiring capacitance (fF beside the tester's 100 pF and 1.5 kohm). Both
# output folders are emptied first, and the check runs whatever each simulation left: a case not
# run is its ERROR, so a failed run never reads as a pass; the check's verdict is make's
esd: $(DRAWN) $(GDS5)
	rm -rf build/esd build/esd5
	-signoff sim $(CONFIG) esd --corner tt --schematic --samples 0 --at case=1,2,3,4,5,6,7,8 -j $(JOBS) \
		--out build/esd
	-signoff sim $(CONFIG5) esd --corner tt --schematic --samples 0 --at case=1,2,3,4,5,6,7,8 -j $(JOBS) \
		--out build/esd5
	$(PYTHON) -m pohreu.post_esd check build/esd build/esd5

mismatch-ff-hot: $(DRAWN)
	signoff sim $(CONFIG) sparam --corner ff_hot --samples 20 -j $(JOBS) --out build/mismatch-ff-hot
	$(PYTHON) -m pohreu.table build/mismatch-ff-hot s21_mismatch

mismatch-ff-hot5: $(DRAWN5)
	signoff sim $(CONFIG5) sparam --corner ff_hot --samples 20 -j $(JOBS) --out build/mismatch-ff-hot5
	$(PYTHON) -m pohreu.table build/mismatch-ff-hot5 s21_mismatch

crossings: $(DRAWN)
	signoff sim signoff/crossings.toml sparam noise supply --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	$(PYTHON) -m pohreu.table build/crossings

crossings5: $(DRAWN5)
	signoff sim signoff/crossings5.toml sparam noise supply --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings5
	$(PYTHON) -m pohreu.table build/crossings5

crossings-compression: $(DRAWN)
	signoff sim signoff/crossings.toml compression --corner ff_cold_low,ss_cold_rw_cb,ff_cold_rw_cw --samples 0 -j $(JOBS) --out build/crossings-compression

s2p: $(DRAWN)
	rm -f build/s2p/*.s2p
	signoff sim $(CONFIG) sparam --samples 0 -j $(JOBS) --out build/s2p/run
	$(PYTHON) -m pohreu.sweeps s2p build/s2p/run build/s2p

s2p5: $(DRAWN5)
	rm -f build/s2p5/*.s2p
	signoff sim $(CONFIG5) sparam --samples 0 -j $(JOBS) --out build/s2p5/run
	$(PYTHON) -m pohreu.sweeps s2p build/s2p5/run build/s2p5

gm-temp: $(DRAWN)
	$(PYTHON) -m pohreu.sweeps gm-temp --config $(CONFIG) --runs build/gm-temp --png doc/gm_temp.png -j $(JOBS)

sensitivity: $(DRAWN)
	$(PYTHON) -m pohreu.sweeps sensitivity --root build/sensitivity -j 2

ygate: $(DRAWN)
	signoff sim $(CONFIG) ygate --corner tt,ss_hot,ff_hot --samples 0 -j $(JOBS) --out build/ygate
	signoff sim $(CONFIG) ygate --corner tt,ss_hot,ff_hot --samples 0 -j $(JOBS) --schematic \
		--out build/ygate-schematic
	for c in tt ss_hot ff_hot; do \
		$(PYTHON) -m pohreu.ygate_parts build/ygate/spec/ygate/$$c build/ygate-parts/$$c || exit 1; \
	done

# the one-instance copy of the core lives under build/bracket/circuits only; signoff reads it
# through the configuration's [vars] entry core_dir. A run whose rows fail exits 1 and is
# expected here (the one-instance case is below the gain row); each --out is emptied first, and
# the table step fails on any figure that a run did not print
bracket: $(DRAWN)
	$(PYTHON) -m pohreu.bracket patch build/bracket/circuits
	-signoff sim $(CONFIG) sparam noise -D core_dir=build/bracket/circuits --schematic \
		--corner ss_hot,ff_hot --samples 0 -j $(JOBS) --out build/bracket/one
	-signoff sim $(CONFIG) sparam noise --schematic --corner ss_hot,ff_hot --samples 0 -j $(JOBS) \
		--out build/bracket/fingers
	-signoff sim $(CONFIG) sparam noise --corner ss_hot,ff_hot --samples 0 -j $(JOBS) \
		--out build/bracket/extracted
	$(PYTHON) -m pohreu.bracket table build/bracket

signoff: $(DRAWN) $(OSDI)
	signoff run $(CORE_CONFIG)
	signoff run $(PAD_CONFIG)
	signoff run $(CONFIG)

signoff5: $(DRAWN5) $(OSDI)
	signoff run $(CORE5_CONFIG)
	signoff run $(CONFIG5)

plots: $(DRAWN) $(GDS5)
	$(PYTHON) -m pohreu.plots build/signoff/pohreu
	$(call own_tmp,picture) $(PYTHON) -m layout.picture $(GDS) doc/layout.png --beside $(PAD_GDS) --png-gds build/gds/picture.gds
	$(call own_tmp,picture) $(PYTHON) -m layout.picture $(GDS5) doc/layout5.png --beside $(PAD_GDS) --png-gds build/gds/picture5.gds
	$(PYTHON) -m layout.picture $(PAD_GDS) doc/pad_layout.png

plots5:
	$(PYTHON) -m pohreu.plots build/signoff/pohreu5

clean:
	rm -rf build .pytest_cache
