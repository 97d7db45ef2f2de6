PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml
BENCHES = dc dc_iref_loss sp_hg sp_lg noise_hg tran

.PHONY: deps test typical figures signoff clean

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# every bench at the typical corner, without mismatch samples
typical: deps
	@set -e; for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0; \
	done

# datasheet plots, from the raw files of the typical run
figures: typical
	$(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) -m lna.figures --out doc/figures

signoff: deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
