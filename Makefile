# ==============================================================
# Makefile  Build, characterise and sign off the library
# ==============================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/ritog.toml signoff/ritog_cml.toml)

# Runs a target and prints its time, for the CI budget
step = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
       echo "step $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all gds lef views rules unit signoff pending test clean

all: views

# --------------------------------------------------------------
# Library
# --------------------------------------------------------------

gds:
	$(PYTHON) -m ritog gds

lef: gds
	$(PYTHON) -m ritog lef

views: lef

# The committed table is regenerated only on request, so that a patched
# table reaches the layout.
rules:
	$(PYTHON) -m ritog rules

# --------------------------------------------------------------
# Checks
# --------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: views
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test:
	$(call step,unit)
	$(call step,views)
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=1; \
	 echo "step signoff: $$(( $$(date +%s) - start )) s"; \
	 $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
