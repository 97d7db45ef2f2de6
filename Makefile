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

# shortest bench of each block at the crossings, outside CI
# signoff sim exits 1 on a missed row, which the table records, and also when a run gives no
# value, which lna.results then fails on as a missing figure; any other exit status fails here.
CROSSINGS = ss_cold_2v6,ff_hot_2v4,tt_hot_2v4,ff_cold_2v4,tt_passives_wcs,tt_passives_bcs
CROSSINGS_OUT = build/signoff/crossings
.PHONY: crossings
crossings: deps
	rm -rf $(CROSSINGS_OUT)
	$(SIGNOFF) sim benches/crossings.toml dc sp_hg sp_lg --corner $(CROSSINGS) --samples 0 -j 4 \
		--out $(CROSSINGS_OUT) || [ $$? -eq 1 ]
	$(PYTHON) -m lna.results crossings $(CROSSINGS_OUT)/spec/values.csv --limits signoff/lna.limits.toml \
		> $(CROSSINGS_OUT)/crossings_table.rst
	cp $(CROSSINGS_OUT)/crossings_table.rst doc/crossings_table.rst

signoff: deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
