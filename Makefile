# ==============================================================================
# Makefile -- Costel everyday targets
# ==============================================================================

.PHONY: setup test pytest signoff release eye model patterns plots

PYTHON_EXE ?= python3

# Python packages, and Icarus Verilog for the model from the distribution if missing
setup:
	python3 -m pip install --quiet -r requirements.txt
	$(PYTHON_EXE) -c 'import klayout.db' 2> /dev/null || $(PYTHON_EXE) -m pip install --quiet klayout
	command -v iverilog > /dev/null && command -v vvp > /dev/null || \
	  { sudo=$$( [ "$$(id -u)" -eq 0 ] || echo sudo ); \
	    $$sudo apt-get update -qq && $$sudo apt-get install -y -qq iverilog; }

test: setup
	$(MAKE) pytest signoff

pytest:
	python3 -m pytest -q tests/cases

# Each drawn cell's own configuration, then the whole driver
signoff: layout
	set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml; done
	signoff run signoff/costel.toml

# The release bars: every open item of signoff/pending fails here
release: setup layout
	signoff run signoff/costel.toml --release

eye: setup layout
	signoff sim signoff/costel.toml eye5 --corner tt

model: setup layout
	signoff sim signoff/costel.toml model --corner tt

patterns:
	python3 -m costel.patterns

# Datasheet plots: the model bench at tt, then its waveforms and the layout
plots: setup layout
	signoff sim signoff/costel.toml model --corner tt
	python3 benches/plots.py build/signoff/costel.sim.model/spec/model/tt doc/plots
	$(PYTHON_EXE) layout/plot.py doc/plots/core_layout.png $(DRAWN:%=build/layout/%.gds)

# Drawn core: one magic run a cell in a folder of its own (layout-CELL), then
# signoff's capacitance extraction with each cell's equal fingers written once
# (merged-CELL, build/merged), which the whole-driver benches simulate. A layout
# fault rebuilds with layout-CELL alone, since the extraction refuses a layout
# that does not match its schematic.
DRAWN = outstage cmota emref legdrv_p legdrv_n

.PHONY: layout
layout: $(DRAWN:%=layout-%)
	$(MAKE) $(DRAWN:%=merged-%)

layout-%:
	rm -rf build/layout/$*.run build/layout/$*.gds build/merged/$*.spice && mkdir -p build/layout/$*.run
	cd build/layout/$*.run && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../../layout/$*.tcl > magic.log 2>&1
	! grep -E 'must be at least|Error' build/layout/$*.run/magic.log
	mv build/layout/$*.run/$*.gds build/layout/$*.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/$*.gds $*

merged-%:
	signoff extract signoff/$*.toml $*
	python3 layout/merge.py build/extracted/$*.spice build/merged/$*.spice

# ------------------------------------------------------------------------------
# Crossings and long sweeps, outside CI; each writes its own record in doc/
# ------------------------------------------------------------------------------

JOBS      ?= 2
CORNER    ?= tt
CROSS_OUT ?= build/signoff/crossings
SWEEP_OUT ?= build/signoff/sweeps

.PHONY: crossings traffic sweeps sweep-mismatch sweep-ramp sweep-range sweep-held

# signoff judges the crossings; the page is written only from a finished run's table
crossings: setup layout
	mkdir -p $(dir $(CROSS_OUT))
	python3 -m costel.crossings --start --run $(CROSS_OUT) --stamp $(CROSS_OUT).commit
	signoff run signoff/crossings.toml -j $(JOBS) --out $(CROSS_OUT); \
	  status=$$?; [ $$status -le 1 ] || exit $$status; \
	  python3 -m costel.crossings --run $(CROSS_OUT) --exit $$status --stamp $(CROSS_OUT).commit \
	    --page doc/crossings.md

# eye5 at tt and the fast, hot crossings, also over mismatch; signoff judges
TRAFFIC_OUT ?= build/signoff/traffic

traffic: setup layout
	signoff run signoff/traffic.toml -j $(JOBS) --out $(TRAFFIC_OUT)

sweeps: sweep-mismatch sweep-ramp sweep-range sweep-held

sweep-mismatch: setup layout
	python3 -m costel.sweeps sweep-mismatch --corner tt --samples 30 --jobs $(JOBS) --out $(SWEEP_OUT) $(if $(AGAIN),--again)

sweep-ramp: setup layout
	python3 -m costel.sweeps sweep-ramp --corner $(CORNER) --out $(SWEEP_OUT) $(if $(AGAIN),--again)

sweep-range: setup layout
	python3 -m costel.sweeps sweep-range --corner $(CORNER) --out $(SWEEP_OUT) $(if $(AGAIN),--again)

sweep-held: setup layout
	python3 -m costel.sweeps sweep-held --corner $(CORNER) --out $(SWEEP_OUT) $(if $(AGAIN),--again)
