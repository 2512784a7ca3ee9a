# ----------------------------------------------------------------------------
# Makefile   netlists, typical chain, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

CELLS    := cb_reference cb_bank cb_biasgen cb_filter cb_array
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem needs a ~/.xschem of its own, so it gets a home inside build/.
XSCHEM_HOME := $(abspath build/home)
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x \
               --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
               --tcl 'set top_subckt 1' --tcl 'set undo_type memory'

export PDK_ROOT

.PHONY: all netlist schematics chain check test signoff clean

all: chain

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# The schematics are typed out from the hand-written subcircuits.
schematics:
	$(PYTHON) tools/cir2sch.py $(CELLS:%=cells/%.cir)

# ----------------------------------------------------------------------------
# Typical chain
# ----------------------------------------------------------------------------

chain: netlist
	signoff sim signoff/cinchbias.toml chain --corner tt
	$(PYTHON) -m cinchbias.report build/signoff/cinchbias.sim.chain/spec/chain

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
