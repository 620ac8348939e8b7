# ----------------------------------------------------------------------------
# Makefile  FRISK benches, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSED := fast_hot_low,slow_hot,fast_cold,mos_ss_passive_bcs,mos_ff_passive_wcs,ibias_90,ibias_110
BLOCKS  := if_pad if_amp gain_trim lo_buffer phase_trim mixer limiter bias

.PHONY: function test check pending runtime mismatch corners model plots

function:
	$(SIGNOFF) sim signoff/frisk.toml function --corner tt

test: model
	$(PYTHON) -m pytest -q tests

# behavioural model, compiled for ngspice
model: build/model/frisk.osdi

build/model/frisk.osdi: model/frisk.va
	@command -v openvaf >/dev/null || { echo "openvaf not found on PATH" >&2; exit 1; }
	@mkdir -p $(@D)
	openvaf $< -o $@

# every configuration runs even after one fails, then the open list is shown
check: model layout test
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending runtime; \
	exit $$status

# ngspice CPU time of the macro's benches and faults, from the deck logs of the last run
runtime:
	@echo "# ngspice CPU time of build/signoff/frisk"
	@$(PYTHON) -m frisk.runtime build/signoff/frisk $(if $(filter undefined,$(origin CI_TIMES)),,--times "$(CI_TIMES)")

pending:
	@echo "# signoff/pending"
	@cat signoff/pending

# datasheet figures from the last run of the macro's configuration
# the datasheet's figures from the last signoff run of the macro
plots:
	$(PYTHON) -m frisk.plots all build/signoff/frisk/spec doc
	$(PYTHON) -m frisk.plots trim build/signoff/frisk/spec/trim/tt doc/trim_tt.png

# design sweeps, outside CI; each writes its record into doc/
mismatch: layout
	$(SIGNOFF) sim sweeps/mismatch.toml mismatch --samples 20 --out build/sweeps/mismatch
	for block in $(BLOCKS); do \
		$(SIGNOFF) sim sweeps/mismatch.toml mismatch --corner tt --samples 20 -D keep=$$block \
			--out build/sweeps/mismatch_keep_$$block || exit 1; \
	done
	$(SIGNOFF) sim signoff/frisk.toml trim --out build/sweeps/trim
	$(PYTHON) -m frisk.record mismatch

# A row missed at a crossing is a finding, so the record is written either way.
corners:
	-$(SIGNOFF) sim sweeps/corners.toml function trim vce edge s11 --corner $(CROSSED) --out build/sweeps/corners
	$(PYTHON) -m frisk.record corners

# layouts of the drawn blocks into build/gds, from a Python with the klayout module
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),python3)
KLAYOUT_CHECK  = $(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
	{ echo "$(KLAYOUT_PYTHON) has no klayout module: set PYTHON_EXE to the kit's Python" >&2; exit 1; }

.PHONY: layout layout-png

layout:
	@$(KLAYOUT_CHECK)
	$(KLAYOUT_PYTHON) layout/core.py build/gds

layout-png: layout
	@$(KLAYOUT_CHECK)
	$(KLAYOUT_PYTHON) layout/png.py build/gds doc
