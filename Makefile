# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2.
# make sim          the LNA's benches at the typical corner (S-parameters, noise, supply)
# make test         the project's tests: measurement code, design script, layout rule script
# make design       the design script: sizes and predicted figures
# make gds          the drawn core, build/gds/pohreu_core.gds (layout/pohreu_core.py)
# make compression  transient compression at the five corners (review R2)
# make mismatch-ff-hot   20 mismatch seeds at ff_hot, S21 (recorded in doc/design-notes.md)
# make crossings    the crossings of the specification's ranges, on the schematic (design notes)
# make signoff      the whole sign-off run: both configurations, every corner, the mismatch seeds
# make plots        doc/sparam.png, doc/nf.png from the last sign-off run; doc/layout.png
CONFIG := signoff/pohreu.toml
CORE_CONFIG := signoff/pohreu_core.toml
PYTHON ?= python3
JOBS ?= 8
GDS := build/gds/pohreu_core.gds
CROSSINGS = $(shell awk '/^\[\[corner\]\]/{f=1;next} f&&/^name = /{gsub(/name = |"/,"");print;f=0}' signoff/crossings.toml | paste -sd, -)

.PHONY: sim test design gds compression mismatch-ff-hot crossings signoff plots clean

sim: $(GDS)
	signoff sim $(CONFIG) sparam noise supply --corner tt

test: $(GDS)
	$(PYTHON) -m pytest -q tests

design:
	$(PYTHON) -m pohreu.design

gds: $(GDS)

$(GDS): layout/*.py circuits/pohreu_core.spice circuits/pohreu_bias.spice
	mkdir -p $(dir $@)
	$(PYTHON) -m layout.pohreu_core $@

compression: $(GDS)
	signoff sim $(CONFIG) compression -j $(JOBS) --out build/compression

mismatch-ff-hot: $(GDS)
	signoff sim $(CONFIG) sparam --corner ff_hot --samples 20 -j $(JOBS) --out build/mismatch-ff-hot
	$(PYTHON) -m pohreu.table build/mismatch-ff-hot s21_mismatch

crossings: $(GDS)
	signoff sim signoff/crossings.toml sparam noise supply --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	$(PYTHON) -m pohreu.table build/crossings

signoff: $(GDS)
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

plots: $(GDS)
	$(PYTHON) -m pohreu.plots build/signoff/pohreu
	$(PYTHON) -m layout.picture $(GDS) doc/layout.png

clean:
	rm -rf build .pytest_cache
