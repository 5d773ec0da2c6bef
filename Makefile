# ==============================================================================
# Makefile -- Costel everyday targets
# ==============================================================================

.PHONY: test signoff

test: signoff

signoff:
	signoff run signoff/costel.toml
