# ==============================================================================
# Makefile -- Costel everyday targets
# ==============================================================================

.PHONY: test pytest signoff patterns

test: pytest signoff

pytest:
	python3 -m pytest -q tests/cases

signoff:
	signoff run signoff/costel.toml

patterns:
	python3 -m costel.patterns
