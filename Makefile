PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml
BENCHES = dc dc_iref_loss sp_hg sp_lg noise_hg tran

.PHONY: deps test typical figures signoff clean

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# every bench at the typical corner, without mismatch samples; a missed row fails the target
typical: deps
	@missed=""; for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a missed row or a failed run:$$missed"; exit 1; fi

# datasheet plots; lna.figures fails on any raw file that the runs did not write
FIGURE_BENCHES = dc sp_hg sp_lg
figures: deps
	$(PYTHON) -m pip install --no-cache-dir -q matplotlib
	@for bench in $(FIGURE_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 >/dev/null || true; \
	done
	$(PYTHON) -m lna.figures --out doc/figures

signoff: deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
