# Crobis: dual-band RF-to-DC rectifier macro on IHP SG13G2.
#   make            netlist the leaves and run the typical-corner demo (PCE and VCR at both bands)
#   make test       what CI runs: build from source, tcltest cases, signoff run on each configuration
#   make sim BENCH=pce CORNER=tt    one bench at one corner through signoff
SHELL   := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD   := build
NETDIR  := $(BUILD)/netlist
XSCHEMRC := xschem/xschemrc
LEAVES  := crobis_rect crobis_bank crobis_core crobis_lim crobis_por
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)
DECKS   := $(BUILD)/bench/pgood.sp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH   ?= pce
CORNER  ?= tt

.PHONY: all netlist decks demo test tcltest signoff sim design clean
all: netlist demo

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder (CI's HOME is empty).
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETDIR) -N $*.spice $< > $(NETDIR)/$*.log 2>&1 || { cat $(NETDIR)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

$(NETDIR)/crobis_core.spice: $(NETDIR)/crobis_rect.spice $(NETDIR)/crobis_bank.spice

# Generated decks (the pgood waveform is computed, not typed).
decks: $(DECKS)

$(BUILD)/bench/pgood.sp: bench/pgood.tcl
	@mkdir -p $(@D)
	tclsh $< $@

tcltest:
	tclsh tests/all.tcl

# What CI runs: everything from source, the tcltest cases, signoff on each configuration, the pending list.
test: netlist tcltest signoff
	@echo "== signoff/pending (every row, cell and fault not met or not built yet) =="
	@cat signoff/pending

signoff: netlist decks
	@for c in $(CONFIGS); do echo "== signoff run $$c =="; signoff run $$c || exit 1; done

# The typical-corner demo: PCE and VCR in both bands, through signoff's own benches.
demo: netlist decks
	signoff sim signoff/crobis.toml pce --corner tt
	signoff sim signoff/crobis.toml vcr --corner tt

# The design benches at one corner (CORNER=tt by default).
design: netlist decks
	for b in rect bank lim; do signoff sim signoff/crobis.toml $$b --corner $(CORNER); done

sim: netlist decks
	signoff sim signoff/crobis.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
