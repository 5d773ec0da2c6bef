# ==============================================================================
# Makefile -- Costel everyday targets
# ==============================================================================

.PHONY: test pytest signoff eye patterns

PYTHON_EXE ?= python3

test: pytest signoff

pytest:
	python3 -m pytest -q tests/cases

signoff: layout
	signoff run signoff/outstage.toml
	signoff run signoff/costel.toml

eye:
	signoff sim signoff/costel.toml eye5 --corner tt

patterns:
	python3 -m costel.patterns

.PHONY: layout
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/outstage.tcl > magic.log 2>&1
	! grep -E 'must be at least|Error' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py build/layout/outstage.gds outstage
