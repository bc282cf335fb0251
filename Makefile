# Pohreu: 2.45 GHz current-reuse LNA on IHP SG13G2.
# make sim     the LNA's benches at the typical corner (S-parameters, noise, supply)
# make test    the project's tests: measurement code known answers, design script worked cases
# make design  the design script: sizes and predicted figures
# make compression   transient compression at tt, ss_cold and ff_cold (review R2)
# make signoff the whole sign-off run, every corner and the mismatch samples
# make plots   docs/sparam.png and docs/nf.png from the last sign-off run's bench folders
CONFIG := signoff/pohreu.toml
PYTHON ?= python3

.PHONY: sim test design compression signoff plots clean

sim:
	signoff sim $(CONFIG) sparam noise supply --corner tt

test:
	$(PYTHON) -m pytest -q tests

design:
	$(PYTHON) -m pohreu.design

compression:
	for c in tt ss_cold ff_cold; do signoff sim $(CONFIG) compression --corner $$c || exit 1; done

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m pohreu.plots build/signoff/pohreu

clean:
	rm -rf build .pytest_cache
