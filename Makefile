SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CELLS := joisar_bootstrap joisar_cdac joisar_comparator joisar_cmgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/joisar_sar.sv rtl/joisar_cal.sv
LOGIC := build/sim/joisar_sar.vvp
FLOW_CDL := build/flow/results/sky130hd/joisar_sar/base/6_final.cdl
CONFIG := signoff/joisar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAF_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

.PHONY: all views netlists logic layout layout-plot flow convert wake-phases cal-samples side-runs crossings test unit signoff plots clean

all: views convert

views: netlists logic layout flow

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no .subckt $* in $@"; exit 1; }

# LOGIC
logic: $(LOGIC)

$(LOGIC): $(RTL)
	@mkdir -p build/sim
	iverilog -g2012 -Wall -s joisar_sar -o $@ $(RTL)

# FLOW
# The gate netlist goes into the macro netlist as spice/joisar_sar.spice;
# signoff compares that copy with this build. The kit's standard cells are
# reached through a link, since a deck cannot name $PDK_ROOT.
flow: build/flow/joisar_sar.spice build/kit/sky130_fd_sc_hd.spice

build/flow/joisar_sar.spice: $(FLOW_CDL) flow/netlist_spice.py
	python3 flow/netlist_spice.py $< -o $@

$(FLOW_CDL): $(RTL) $(filter-out flow/netlist_spice.py,$(wildcard flow/*))
	bash flow/run.sh build/flow

build/kit/sky130_fd_sc_hd.spice:
	@mkdir -p build/kit
	ln -sf $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# LAYOUT
DRAWN := joisar_comparator joisar_cdac joisar_bootstrap
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/wiring.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< \
	  > build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { cat build/layout/$*.log; echo "no $@"; exit 1; }

layout-plot: layout
	for cell in comparator cdac bootstrap; do \
	  $${PYTHON_EXE:-python3} doc/layout_plot.py build/layout/joisar_$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# RUNS
convert: views
	signoff sim $(CONFIG) convert --corner tt --out build/convert
	@cat build/convert/spec/convert/tt/post.log

# Wake-up against the phase of the first start after release, at each corner.
# Outside CI; the datasheet records its table. VCM misses its row at the early
# phases, so the run's status is kept and its figures are printed after it.
wake-phases: views
	@status=0; signoff sim $(CONFIG) wake --corner tt,ss_cold,ff_hot -j 2 \
	  --at start_phase=0.05u,0.15u,0.25u,0.35u,0.45u --out build/wake_phases \
	  > build/wake_phases.log 2>&1 || status=$$?; \
	grep '^wake ' build/wake_phases.log; exit $$status

# Twenty mismatch samples of the transistor search at every corner. Outside
# CI; the datasheet records its table, misses too.
cal-samples: views
	@status=0; signoff sim $(CONFIG) cal --samples 20 -j 6 --out build/cal_samples \
	  > build/cal_samples.log 2>&1 || status=$$?; \
	grep '^cal \|^row ' build/cal_samples.log; exit $$status

# Benches with no row, outside CI: the top-plate short's load and leakage
# at every corner, and the delivered netlist's supply currents in
# power-down at ff_hot. The datasheet records their figures.
side-runs: views
	signoff sim $(CONFIG) short --corner tt,ss_cold,ff_hot --out build/short
	signoff sim $(CONFIG) macro_pd --corner ff_hot --out build/macro_pd

# Block benches and convert at the crossings of the corners. Run once outside
# CI before the corners are closed.
crossings: views
	python3 benches/crossings.py

unit:
	python3 -m pytest -q tests

# Every configuration runs whole and side by side, even after one has
# failed; each log is printed in turn once all have ended. The leaves'
# configurations start at once, and joisar.toml once the flow has built the
# gate netlist that it compares with the committed one.
signoff: netlists logic layout
	@mkdir -p build/logs; pids=(); status=0; \
	for config in $(LEAF_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	if $(MAKE) --no-print-directory flow > build/logs/flow.log 2>&1; then \
	  signoff run $(CONFIG) > build/logs/joisar.log 2>&1 || status=1; \
	else \
	  status=1; { cat build/logs/flow.log; echo "the flow failed, so $(CONFIG) was not run"; } > build/logs/joisar.log; \
	fi; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

test: unit signoff

# The plots read the runs of the last whole signoff run.
plots:
	python3 doc/plots.py

clean:
	rm -rf build
