# Crobis: dual-band RF-to-DC rectifier macro on IHP SG13G2.
#   make            netlist the leaves and run the typical-corner demo (PCE and VCR at both bands)
#   make test       what CI runs: build from source, tcltest cases, signoff run on each configuration
#   make sim BENCH=pce CORNER=tt    one bench at one corner through signoff
#   make layout     crobis_core drawn by Magic in batch (build/layout/crobis_core.gds); make layout-png its picture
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

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYDIR  := $(BUILD)/layout
PYTHON_EXE ?= python3

.PHONY: all netlist demo test tcltest model-test signoff sim decks design layout layout-png crossings mismatch-vcr pgood-300 pce-long \
  sweep-power sweep-load plots clean
all: netlist demo

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder (CI's HOME is empty).
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETDIR) -N $*.spice $< > $(NETDIR)/$*.log 2>&1 || { cat $(NETDIR)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

$(NETDIR)/crobis_core.spice: $(NETDIR)/crobis_rect.spice $(NETDIR)/crobis_bank.spice

layout: $(LAYDIR)/crobis_core.gds

# Magic writes every generated device cell into its working folder, so it runs inside build/layout.
$(LAYDIR)/crobis_core.gds: layout/crobis_core.tcl layout/crobis_rail.tcl
	@rm -rf $(LAYDIR) && mkdir -p $(LAYDIR)
	cd $(LAYDIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/crobis_core.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "Error" $(LAYDIR)/magic.log && { grep "Error" $(LAYDIR)/magic.log; rm -f $@; exit 1; } || true
	@test -s $@ || { echo "no $@"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) tools/layout_png $(LAYDIR)/crobis_core.gds doc/crobis_core.png 900

# Generated decks (the pgood waveform is computed, not typed).
decks: $(DECKS)

$(BUILD)/bench/pgood.sp: bench/pgood.tcl
	@mkdir -p $(@D)
	tclsh $< $@

tcltest:
	tclsh tests/all.tcl

# The real-number model's testbench, then every broken parameter file of tests/cases must stop it with
# its own message and a non-zero exit.
MODELDIR := $(BUILD)/model
MODEL_BAD := absent:'cannot open' missing:'gives no rout1' garbled:'is not .band name value.' inf:'not a finite number'

model-test:
	@mkdir -p $(MODELDIR)
	iverilog -g2012 -o $(MODELDIR)/tb_crobis_rnm model/crobis_rnm.sv model/tb_crobis_rnm.sv
	vvp -n $(MODELDIR)/tb_crobis_rnm +crobis_params=tests/cases/crobis_rnm.params
	@for c in $(MODEL_BAD); do \
	  name=$${c%%:*}; want=$${c#*:}; file=tests/cases/crobis_rnm_$$name.params; \
	  if vvp -n $(MODELDIR)/tb_crobis_rnm +crobis_params=$$file > $(MODELDIR)/$$name.log 2>&1; then \
	    echo "model-test: $$file was accepted"; exit 1; fi; \
	  grep -q "crobis_rnm: .*$$want" $(MODELDIR)/$$name.log || { echo "model-test: $$file: no message '$$want'"; cat $(MODELDIR)/$$name.log; exit 1; }; \
	  echo "model-test: $$file stops the model: $$(grep -m1 'crobis_rnm:' $(MODELDIR)/$$name.log)"; \
	done

# What CI runs: everything from source, the tcltest cases, signoff on each configuration, the pending list.
test: netlist tcltest model-test signoff
	@echo "== signoff/pending (every row, cell and fault not met or not built yet) =="
	@cat signoff/pending

signoff: netlist decks layout
	@for c in $(CONFIGS); do echo "== signoff run $$c =="; signoff run $$c || exit 1; done

# The typical-corner demo: PCE and VCR in both bands, through signoff's own benches.
demo: netlist decks layout
	signoff sim signoff/crobis.toml pce --corner tt
	signoff sim signoff/crobis.toml vcr --corner tt

# The design benches at one corner (CORNER=tt by default).
design: netlist decks layout
	for b in rect bank lim; do signoff sim signoff/crobis.toml $$b --corner $(CORNER); done

sim: netlist decks layout
	signoff sim signoff/crobis.toml $(BENCH) --corner $(CORNER)

# Outside CI: each block's shortest bench at the corner crossings, and the bridge's mismatch at tt.
SIMFLAGS ?=
CROSSINGS := ss_hot,ff_cold,ss_passive_bcs,ff_passive_wcs,sf,fs
stamp = echo "$(1), $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem bench spice || echo ', with uncommitted changes')"

crossings: netlist decks
	@mkdir -p results
	{ $(call stamp,make crossings); \
	  signoff sim $(SIMFLAGS) bench/crossings.toml vcr --corner $(CROSSINGS) --at band=0,1 --out $(BUILD)/crossings/vcr; \
	  signoff sim $(SIMFLAGS) bench/crossings.toml bank lim_dc pgood --corner $(CROSSINGS) --out $(BUILD)/crossings/blocks; \
	  signoff sim $(SIMFLAGS) bench/crossings.toml start --corner fast_hot --at band=0,1 --at pav_dbm=-20 --out $(BUILD)/crossings/low_drive; \
	} 2>&1 | tee results/crossings.txt

mismatch-vcr: netlist
	@mkdir -p results
	{ $(call stamp,make mismatch-vcr); \
	  signoff sim $(SIMFLAGS) bench/mismatch.toml vcr --corner tt --out $(BUILD)/mismatch; \
	} 2>&1 | tee results/mismatch_vcr.txt

# Outside CI: the PGOOD rows with 300 samples, and the 100 us PCE run at slow_cold (R4), each written to a
# CSV under results/.
PGOOD_SIM = signoff sim $(SIMFLAGS) bench/pgood300.toml pgood --corner tt,slow_cold,fast_hot --out $(BUILD)/pgood300
STATIC_SIM = signoff sim $(SIMFLAGS) bench/pgood300.toml por_static --corner tt,slow_cold,fast_hot --out $(BUILD)/static300
LONG_SIM = signoff sim $(SIMFLAGS) bench/pcelong.toml pce --corner slow_cold --at band=0,1 --at tlong_us=100 --out $(BUILD)/pce_long

pgood-300: netlist decks layout
	@mkdir -p results
	{ $(call stamp,make pgood-300); echo '$(PGOOD_SIM)'; $(PGOOD_SIM); } 2>&1 | tee results/pgood_300.txt
	$(PYTHON_EXE) tools/samples_csv results/pgood_300.txt results/pgood_300.csv rise_v,fall_v,hyst_v,early_v,release_lag_v,i_vdc_na 300
	{ $(call stamp,make pgood-300); echo '$(STATIC_SIM)'; $(STATIC_SIM); } 2>&1 | tee results/por_static_300.txt
	$(PYTHON_EXE) tools/samples_csv results/por_static_300.txt results/por_static_300.csv rise_v,fall_v,hyst_v 300

pce-long: netlist decks layout
	@mkdir -p results
	{ $(call stamp,make pce-long); echo '$(LONG_SIM)'; $(LONG_SIM); } 2>&1 | tee results/pce_long.txt
	$(PYTHON_EXE) tools/sweep_csv results/pce_long.txt results/pce_long.csv pin_dbm,pce_pct,vdc_v,loss_db,vdc_drift_pct,boot_drift_mv

# Outside CI: the start bench over available power, and the pce bench over the load, each written to a CSV
# under results/ by tools/sweep_csv from its log and run folder; failed points keep their rows.
POWER_LEVELS := -20,-18,-16,-14,-12,-10,-8,-6,-4,-2,0
LOADS := 4000,6000,8000,10000,14000,20000,28000,40000
POWER_SIM = signoff sim $(SIMFLAGS) signoff/crobis.toml start --corner tt,slow_cold,fast_hot --at band=0,1 --at pav_dbm=$(POWER_LEVELS) --out $(BUILD)/sweep_power
LOAD_SIM = signoff sim $(SIMFLAGS) signoff/crobis.toml pce --corner tt --at band=0,1 --at rl=$(LOADS) --out $(BUILD)/sweep_load

sweep-power: netlist decks layout
	@mkdir -p results
	{ $(call stamp,make sweep-power); echo '$(POWER_SIM)'; $(POWER_SIM); } 2>&1 | tee results/sweep_power.txt
	$(PYTHON_EXE) tools/sweep_csv results/sweep_power.txt results/sweep_power.csv pin_dbm,pce_pct,vdc_v=vdc_final_v,t90_ns,final_match_pct
	tclsh tools/start_csv results/sweep_power.txt results/cold_start.csv tt:0:-12 tt:1:-12 tt:0:-6 tt:1:-6

sweep-load: netlist decks layout
	@mkdir -p results
	{ $(call stamp,make sweep-load); echo '$(LOAD_SIM)'; $(LOAD_SIM); } 2>&1 | tee results/sweep_load.txt
	$(PYTHON_EXE) tools/sweep_csv results/sweep_load.txt results/sweep_load.csv pin_dbm,pce_pct,vdc_v,loss_db

# The datasheet's curves from the sweeps' CSVs; the PGOOD thresholds only once make pgood-300 has left its CSVs.
PLOTDIR ?= doc
PGOOD_CSV ?= results/pgood_300.csv
STATIC_CSV ?= results/por_static_300.csv
plots:
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed"; exit 1; }
	@for f in results/sweep_power.csv results/cold_start.csv results/sweep_load.csv; do \
	  test -s $$f || { echo "plots: no $$f (make sweep-power, make sweep-load)"; exit 1; }; done
	@test -s $(PGOOD_CSV) || echo "plots: no $(PGOOD_CSV), so no $(PLOTDIR)/pgood_hyst.png"
	@rm -rf $(BUILD)/plots.tmp && mkdir -p $(BUILD)/plots.tmp $(PLOTDIR)
	gnuplot -e "power='results/sweep_power.csv'; start='results/cold_start.csv'; load='results/sweep_load.csv'; pgood='$(if $(wildcard $(PGOOD_CSV)),$(PGOOD_CSV))'; pstatic='$(if $(wildcard $(STATIC_CSV)),$(STATIC_CSV))'; folder='$(BUILD)/plots.tmp'" tools/plots.gp
	cp $(BUILD)/plots.tmp/*.png $(PLOTDIR)/

clean:
	rm -rf $(BUILD)
