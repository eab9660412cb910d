# ==============================================================
# Makefile  Build, characterise and sign off the library
# ==============================================================

PYTHON    ?= python3
SIGNOFF   ?= signoff
OPENROAD  ?= openroad
FLOW_HOME ?= /opt/orfs/flow
PLATFORM  := $(FLOW_HOME)/platforms/ihp-sg13g2
PDK_ROOT  ?= /opt/pdk
MAGIC_EXTRACTION := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
CONFIGS   := $(wildcard signoff/ritog.toml signoff/ritog_cml.toml)
BLOCK     := build/block
TYPICAL   := lib/ritog_typ_1p20V_25C.lib
COMMIT     = commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- 2>/dev/null || echo ' with changes'), $$(date -u +%Y-%m-%d)
RUN        = make block at $(COMMIT)

# Runs a target and prints its time, for the CI budget
step = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
       echo "step $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all gds lef extract lib liberty rate placements verilog views rules block docs refresh unit signoff pending test clean

all: views lib block

# --------------------------------------------------------------
# Library
# --------------------------------------------------------------

gds:
	$(PYTHON) -m ritog gds

lef: gds
	$(PYTHON) -m ritog lef

# The Verilog model takes its delays from the committed typical Liberty, so
# that a rebuilt model equals the committed one.
verilog:
	$(PYTHON) -m ritog verilog --lib $(TYPICAL)

views: lef verilog

# --------------------------------------------------------------
# Characterisation
# --------------------------------------------------------------

# The very netlist that signoff simulates. A netlist that comes out the same
# keeps its time, so that the Liberty below is not characterised again.
extract: gds
	$(PYTHON) -m ritog extract --signoff $(SIGNOFF)

# The Liberty is older than what it is made from when a netlist, the LEF's
# areas, the characteriser, the sign-off configuration, or the kit's models
# and ngspice (the stamp's text) have changed since. A second make reads the
# times after extraction.
CHARACTERISED := $(shell $(PYTHON) -m ritog lib --cells 2>/dev/null)
NETLISTS      := $(foreach cell,$(CHARACTERISED),build/extracted/$(cell).spice)
CHARACTERISER := $(wildcard ritog/characterise/*.py) ritog/views/liberty.py ritog/slices/__init__.py \
                 signoff/ritog.toml signoff/ritog.limits.toml
BUILT_LIBS    := $(patsubst lib/%,build/lib/%,$(wildcard lib/ritog_*.lib))
BUILT_LEF     := build/lef/ritog.lef
KIT_STAMP     := build/kit.stamp

lib: lef extract
	$(PYTHON) -m ritog lib --kit-stamp $(KIT_STAMP)
	@$(MAKE) --no-print-directory liberty

liberty: $(BUILT_LIBS)
	@test -n "$(BUILT_LIBS)" || { echo "lib/ holds no ritog_*.lib to characterise again"; exit 1; }

$(BUILT_LIBS) &: $(NETLISTS) $(CHARACTERISER) $(BUILT_LEF) $(KIT_STAMP)
	@test -n "$(CHARACTERISED)" || { echo "ritog lib --cells names no cell"; exit 1; }
	rm -rf build/char
	$(PYTHON) -m ritog lib --run "make lib at $(COMMIT)"
	touch $(BUILT_LIBS)

# Maximum toggle rate at the typical corner and 25% edges of ritog_tff2 and
# of the TSPC in both placements, whose cut is found in each extraction; it
# fails when a second path, 1/(tCQ + tsu), lies more than 1.5 times away
rate: extract
	rm -rf build/rate
	$(PYTHON) -m ritog rate ritog_tff2
	$(PYTHON) -m ritog rate ritog_tspc2
	$(PYTHON) -m ritog rate ritog_tspc2_rot

# Linear and rotated placements of each divider compared in doc/placements.rst:
# sizes, links, an RC extraction of their own in build/extracted_rc and the
# rate searches at both corners, on 4 workers. Kept out of make test.
placements: extract
	rm -rf build/placements build/extracted_rc
	$(PYTHON) -m ritog placements --signoff $(SIGNOFF) --cores 4 --run "make placements at $(COMMIT)"

# Rebuilt views copied over the committed ones, Liberty first since the
# Verilog model reads it
refresh: lef lib
	cp build/lef/ritog.lef lef/ritog.lef
	cp build/lib/ritog_*.lib lib/
	$(PYTHON) -m ritog verilog --lib $(TYPICAL)
	cp build/verilog/ritog.v verilog/ritog.v

# The committed table is regenerated only on request, so that a patched
# table reaches the layout.
rules:
	$(PYTHON) -m ritog rules

# --------------------------------------------------------------
# Routed block
# --------------------------------------------------------------

# One run folder, emptied first. The wire report fails the target when the
# extracted feedback wire and its hand estimate differ by more than 1.5.
block: views
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	cd $(BLOCK) && PLATFORM_DIR=$(PLATFORM) RITOG_LEF=$(CURDIR)/build/lef/ritog.lef RITOG_LIB=$(CURDIR)/$(TYPICAL) \
	    MAGIC_EXTRACTION=$(MAGIC_EXTRACTION) \
	    $(OPENROAD) -exit -no_init -log flow.log $(CURDIR)/block/flow.tcl > openroad.out 2>&1 \
	    || { tail -20 openroad.out; exit 1; }
	$(PYTHON) block/merge_gds.py --def $(BLOCK)/6_final.def --top ritog_block \
	    --lef $(PLATFORM)/lef/sg13g2_tech.lef --lef $(PLATFORM)/lef/sg13g2_stdcell.lef \
	    --lef build/lef/ritog.lef --map $(PLATFORM)/sg13g2.map \
	    --gds $(PLATFORM)/gds/sg13g2_stdcell.gds $$(printf -- '--gds %s ' build/gds/*.gds) \
	    --out $(BLOCK)/6_final.gds
	$(PYTHON) -m ritog wire --net kit_feedback --spef $(BLOCK)/6_final.spef --def $(BLOCK)/6_final.def \
	    --lef $(PLATFORM)/lef/sg13g2_tech.lef --extraction $(MAGIC_EXTRACTION) \
	    --run "$(RUN)" --out $(BLOCK)/kit_reference_wire.rst

# Generated reports that are committed
docs: block
	cp $(BLOCK)/kit_reference_wire.rst doc/kit_reference_wire.rst

# --------------------------------------------------------------
# Checks
# --------------------------------------------------------------

# The power-up bench's test runs the extracted TSPC divider
unit: extract
	$(PYTHON) -m pytest -q tests

# The Liberty is characterised again only where it is older than its sources
signoff: views lib
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test:
	$(call step,unit)
	$(call step,views)
	$(call step,lib)
	$(call step,rate)
	$(call step,block)
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=1; \
	 echo "step signoff: $$(( $$(date +%s) - start )) s"; \
	 $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
