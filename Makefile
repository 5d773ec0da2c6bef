# ==============================================================================
# Makefile -- Costel everyday targets
# ==============================================================================

.PHONY: test pytest signoff eye patterns

test: pytest signoff

pytest:
	python3 -m pytest -q tests/cases

signoff:
	signoff run signoff/costel.toml

eye:
	signoff sim signoff/costel.toml eye5 --corner tt

patterns:
	python3 -m costel.patterns
