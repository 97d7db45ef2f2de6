PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml
BENCHES = dc dc_iref_loss dc_vcc_ramp dc_supply_ramp sp_hg sp_lg noise_hg sp_integration tran model

.PHONY: deps test typical figures sweep signoff clean layout layout-figure layout-rules datasheet

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# every bench at the typical corner, without mismatch samples
# signoff sim exits 1 on every missed row, pending or not, and on a run that gives no value, so
# lna.results then fails on a missing figure or on a miss that signoff/pending does not hold.
typical: deps layout
	rm -rf build/signoff/typical
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/signoff/typical || [ $$? -eq 1 ]
	$(PYTHON) -m lna.results typical build/signoff/typical/spec/values.csv --limits signoff/lna.limits.toml \
		--config $(CONFIG) --pending signoff/pending

# datasheet plots; lna.figures fails on any raw file that the runs did not write
FIGURE_BENCHES = dc sp_hg sp_lg
figures: deps layout
	$(PYTHON) -m pip install --no-cache-dir -q matplotlib
	@for bench in $(FIGURE_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 >/dev/null || true; \
	done
	$(SIGNOFF) sim benches/figures.toml noise_band --corner tt --samples 0 \
		--out build/signoff/figures.sim.noise_band >/dev/null || true
	$(PYTHON) -m lna.figures --out doc/figures

# power sweep of the extracted amplifier at tt in both modes, against the stage model of the
# same run; signoff sim exits 1 on a missed row, and lna.power_sweep fails on any missing run
SWEEP_OUT = build/signoff/sweep
sweep: deps layout
	$(PYTHON) -m pip install --no-cache-dir -q matplotlib
	rm -rf $(SWEEP_OUT)
	$(SIGNOFF) sim benches/sweep.toml sweep model --corner tt --samples 0 --out $(SWEEP_OUT) || [ $$? -eq 1 ]
	$(PYTHON) -m lna.power_sweep $(SWEEP_OUT) --table doc/sweep_table.rst --figure doc/figures/sweep_tt.png

# two tones into the extracted amplifier at tt in high gain, beside the model of the same run,
# outside CI; the figures are printed
TWO_TONE_OUT = build/signoff/two_tone
.PHONY: two-tone
two-tone: deps layout
	rm -rf $(TWO_TONE_OUT)
	$(SIGNOFF) sim benches/sweep.toml two_tone model --corner tt --samples 0 -j 1 --out $(TWO_TONE_OUT) || [ $$? -eq 1 ]

# shortest bench of each block at the crossings, outside CI
# signoff sim exits 1 on a missed row, which the table records, and also when a run gives no
# value, which lna.results then fails on as a missing figure; any other exit status fails here.
CROSSINGS = ss_cold_2v6,ff_hot_2v4,tt_hot_2v4,ff_cold_2v4,tt_passives_wcs,tt_passives_bcs
CROSSINGS_OUT = build/signoff/crossings
.PHONY: crossings
crossings: deps layout
	rm -rf $(CROSSINGS_OUT)
	$(SIGNOFF) sim benches/crossings.toml dc sp_hg sp_lg --corner $(CROSSINGS) --samples 0 -j 4 \
		--out $(CROSSINGS_OUT) || [ $$? -eq 1 ]
	$(PYTHON) -m lna.results crossings $(CROSSINGS_OUT)/spec/values.csv --limits signoff/lna.limits.toml \
		> $(CROSSINGS_OUT)/crossings_table.rst
	cp $(CROSSINGS_OUT)/crossings_table.rst doc/crossings_table.rst

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT
export KLAYOUT_PATH

# the core's GDS, drawn by script and never committed, and the strap values of the drawing
# (design/straps.spice and doc/strap_table.rst, committed). The kit's pcell library
# writes and deletes a fixed file in the temp folder while it loads, so two
# builds at once (sign-off builds its faults side by side) break each other;
# each build gets a temp folder of its own.
layout:
	tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
	TMPDIR="$$tmp" klayout -zz -r layout/lna_core.py

# two of the kit's rules that its deck, as the sign-off runs it, does not report on this core
# (TM2.bR, LU.b); fails on any hit
layout-rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/lna_core.gds

# picture of the drawn core for the datasheet
layout-figure: layout
	$(PYTHON_EXE) layout/figure.py build/gds/lna_core.gds doc/figures/layout.png

# datasheet tables from the last whole sign-off run (make signoff, both the capacitance-only
# and the RC configuration)
RUN = build/signoff/lna/spec
datasheet: deps
	$(PYTHON) -m lna.results corners $(RUN)/values.csv --rst > build/results_corners.rst
	$(PYTHON) -m lna.results extras $(RUN)/values.csv --rst > build/results_extras.rst
	$(PYTHON) -m lna.results model $(RUN)/values.csv --rst > build/model_parameters.rst
	$(PYTHON) -m lna.results rc $(RUN)/values.csv --rc build/signoff/lna_rc/spec/values.csv --rst > build/results_rc.rst
	$(PYTHON) -m lna.results integration $(RUN)/values.csv --rst > build/results_integration.rst
	mv build/results_corners.rst build/results_extras.rst build/model_parameters.rst build/results_rc.rst \
		build/results_integration.rst doc/
	$(PYTHON) -m lna.results summary $(RUN)/values.csv

signoff: deps layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/lna_core.toml
	$(SIGNOFF) run signoff/lna_rc.toml

clean:
	rm -rf build

# floorplan of the core with its coils beside their pins, and the leads between them
# (design/leads.spice and doc/lead_table.rst, committed); fails on interleaved pins,
# overlapping coils or a lead that cannot be placed, after writing the picture that shows them
.PHONY: floorplan
floorplan: layout
	$(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) layout/floorplan.py build/gds/lna_core.gds design/lna.spice doc/figures/floorplan.png \
		design/leads.spice doc/lead_table.rst
