# ----------------------------------------------------------------------------
# Makefile  FRISK benches, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: function test check pending

function:
	$(SIGNOFF) sim signoff/frisk.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs even after one fails, then the open list is shown
check: test
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "# signoff/pending"
	@cat signoff/pending
