# crave build and checks

ifndef PDK_ROOT
$(error PDK_ROOT is not set, point it at the folder that holds sky130A)
endif
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM_HOME ?= $(CURDIR)/build/xschem_home

CELLS := crave8t
BENCHES := leak hold drv write read

NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists benches layout test signoff check pending study search search-resolved permuted yield-long yield-deep clean

all: netlists benches layout

netlists: $(NETLISTS)
benches: $(DECKS)
layout: $(LAYOUTS)

# Netlist schematics with the kit's xschemrc
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1" -o $(@D) -N $(@F) $<
	@test -s $@

build/benches/%.spice: xschem/tb_%.sch xschem/crave8t.sch xschem/crave8t.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

# Paint layouts with Magic
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/crave8t.toml

# Run the retention sizing table at the five processes at 27 C and the locked corners, and write its report
study: all
	$(PYTHON) -m crave.cli size --corners tt,ss,ff,sf,fs,ss_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot \
	  --supplies 0.3:0.6:0.05 --vdd 0.35 --workers 3 --out build/study --report doc/reports/retention_sizing.rst

# Search the latch sizes over the candidates of the sizing run, with the 200-sample Monte Carlo on the best two
search: all
	$(PYTHON) studies/sizing_candidates.py
	$(PYTHON) -m crave.cli search --candidates studies/sizing_candidates.csv --samples 200 --best 2 \
	  --out build/search --report doc/reports/sizing.rst

# Judge the committed cell and the nearest write-capable candidate at the four skewed and slow corners
search-resolved: all
	$(PYTHON) -m crave.cli search --candidates studies/write_capable.csv --corners sf_cold,ss_cold,fs_cold,fs_hot \
	  --samples 200 --best 1 --workers 6 --out build/search-resolved --report doc/reports/sizing_resolved.rst

# Rerun the mismatch rows on the extracted cell with its devices in a permuted order, after a sign-off run
permuted: all
	$(PYTHON) studies/permuted_order.py --workers 6 --report doc/reports/permuted.rst

# Compare the 40-run tail fit with long Monte Carlo runs
yield-long: all
	$(PYTHON) -m crave.cli yield --runs 40 --long 1000 --workers 6 --out build/yield-long

yield-deep: all
	$(PYTHON) -m crave.cli yield --runs 40 --long 10000 --workers 6 --out build/yield-deep

pending:
	@echo "Open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"

check: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/crave8t.toml
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
