# ----------------------------------------------------------------------------
# Makefile   netlists, layout, typical chain, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

CELLS    := cb_reference cb_bank cb_biasgen cb_filter cb_array cb_boostn cb_boostp cb_power
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PICTURES := $(CELLS:%=doc/%.png)
LAYOUTS  := $(addprefix build/layout/,cb_array.gds cb_boostn.gds cb_boostp.gds)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem needs a ~/.xschem of its own, so it gets a home inside build/.
XSCHEM_HOME := $(abspath build/home)
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -q -x \
               --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
               --tcl 'set top_subckt 1' --tcl 'set undo_type memory'
MAGIC       := magic -dnull -noconsole \
               -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CROSSINGS := ss_cold_high,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
ONE_OFF   := array ratio step startup_zero

# trim at 27 C and 1.2 V at every process and passive pair
TRIM_CORNERS := trim_tt_typ,trim_tt_wcs,trim_tt_bcs,trim_ss_typ,trim_ss_wcs,trim_ss_bcs,trim_ff_typ,trim_ff_wcs,trim_ff_bcs,trim_sf_typ,trim_sf_wcs,trim_sf_bcs,trim_fs_typ,trim_fs_wcs,trim_fs_bcs

# compliance at both supply ends, run at every temperature and process
# crossing that the specification's ranges allow
SUPPLY_ENDS := tt,ss_hot,ff_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot

DATASHEET := build/datasheet
SIM_PLOT  := signoff sim signoff/cinchbias.toml -j 3

# drawn area of cb_array from its LVS (signoff run signoff/cb_array.toml)
ARRAY_AREA := 14646

export PDK_ROOT

.PHONY: all netlist layout model pictures chain check test signoff crossings mismatch area datasheet clean

all: chain

# ----------------------------------------------------------------------------
# Netlists and layout
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -n -s -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

layout: $(LAYOUTS)

build/layout/cb_boostn.gds build/layout/cb_boostp.gds: layout/cb_boost_common.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

model: build/model/cinchbias.osdi

build/model/cinchbias.osdi: models/cinchbias.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# ----------------------------------------------------------------------------
# Schematic pictures for the datasheet
# ----------------------------------------------------------------------------
# ImageMagick's own SVG reader gives up on the larger sheets, so librsvg
# (rsvg-convert) renders them.

pictures: $(PICTURES)

doc/%.png: cells/%.sch
	@mkdir -p build/svg $(XSCHEM_HOME)/.xschem
	$(XSCHEM) --tcl 'set dark_colorscheme 0' --svg --plotfile build/svg/$*.svg $< > build/svg/$*.log 2>&1
	rsvg-convert -b white -z 1.5 build/svg/$*.svg \
	  | convert - -trim +repage -bordercolor white -border 12 -depth 8 $@

# ----------------------------------------------------------------------------
# Typical chain
# ----------------------------------------------------------------------------

chain: netlist layout model
	signoff sim signoff/cinchbias.toml chain --corner tt
	$(PYTHON) -m cinchbias.report build/signoff/cinchbias.sim.chain/spec/chain

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout model
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s wall"; \
	done; exit $$status

# ----------------------------------------------------------------------------
# One-off runs, recorded in doc/
# ----------------------------------------------------------------------------

# shortest bench of each block at the crossings outside the sign-off corners
crossings: netlist layout model
	@mkdir -p build/crossings
	@for bench in $(ONE_OFF); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) \
	    | tee build/crossings/$$bench.txt; \
	  cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv; \
	done
	signoff sim signoff/crossings/crossings.toml compliance --corner $(SUPPLY_ENDS) \
	  | tee build/crossings/compliance.txt
	cp build/signoff/crossings.sim.compliance/spec/values.csv build/crossings/compliance.csv
	signoff sim signoff/crossings/crossings.toml trim --corner $(TRIM_CORNERS) -j 5 \
	  | tee build/crossings/trim.txt
	cp build/signoff/crossings.sim.trim/spec/values.csv build/crossings/trim.csv

# 300 fixed-seed samples on the extracted array
mismatch: netlist layout model
	@mkdir -p build/mismatch
	signoff sim signoff/cinchbias.toml mismatch --samples 300 --corner tt,ss_cold \
	  | tee build/mismatch/mismatch.txt
	cp build/signoff/cinchbias.sim.mismatch/spec/values.csv build/mismatch/values.csv

# ----------------------------------------------------------------------------
# Datasheet figures and plots
# ----------------------------------------------------------------------------
# The figures and plots are made outside CI, and make check never calls this
# target. Only the PNGs in doc/ are committed, never the runs under build/.

datasheet: netlist layout model area
	signoff sim signoff/datasheet/datasheet.toml -j 3 outcap range_step dip supply_current \
	  --out $(DATASHEET)/figures
	signoff sim signoff/datasheet/datasheet.toml -j 3 ripple_held --out $(DATASHEET)/held
	$(SIM_PLOT) compliance --out $(DATASHEET)/compliance
	$(SIM_PLOT) rout       --out $(DATASHEET)/rout
	$(SIM_PLOT) supply     --out $(DATASHEET)/supply
	$(SIM_PLOT) model      --out $(DATASHEET)/model
	$(SIM_PLOT) ripple     --out $(DATASHEET)/ripple   --corner ss_cold
	$(SIM_PLOT) startup    --out $(DATASHEET)/startup  --at ramp=1e-6
	$(SIM_PLOT) mismatch   --out $(DATASHEET)/mismatch --corner tt --samples 300 --at range=1
	$(SIM_PLOT) pd         --out $(DATASHEET)/pd
	$(SIM_PLOT) wake       --out $(DATASHEET)/wake
	$(SIM_PLOT) wake_cycle --out $(DATASHEET)/wake_cycle
	signoff sim signoff/datasheet/datasheet.toml -j 3 trim_law --corner tt,ss_cold,ff_hot \
	  --out $(DATASHEET)/trim
	$(PYTHON) tools/datasheet.py

# floorplan estimate of the whole macro, scaled by the drawn array's overhead
area: netlist
	$(PYTHON) tools/area.py --drawn-area $(ARRAY_AREA) --drawn build/xschem/cb_array.spice \
	  $(filter-out build/xschem/cb_array.spice,$(NETLISTS))

clean:
	rm -rf build
