# ------------------------------------------------------------------
# Makefile  Netlists, lane run, unit tests and sign-off
# ------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK

SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETDIR   := $(CURDIR)/build/netlist
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

# leaves of the drawn capture cell, in the order the cell is built
CAPTURE_LEAVES := follower clock_buffer strongarm sr_latch latch

.PHONY: all setup netlist logic lane flow plots trim margin crossed test unit rtl-test c-test channel-test model-test tcl-test signoff pending clean
.PHONY: layout layout-leaves layout-plot trim-build

# ------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------
all: netlist logic layout lane

# Debian packages and the Python modules that the tests import; the EDA
# tools and the PDK come with the machine and are only checked
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make tcl tcllib python3-pip >/dev/null
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy
	@for tool in ngspice xschem magic iverilog vvp verilator yosys signoff tclsh python3 g++; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "missing PDK: $(PDK_ROOT)/$(PDK)" >&2; exit 1; }

netlist: $(NETLISTS) build/netlist/capture_cell.spice $(CAPTURE_LEAVES:%=build/netlist/capture_%.spice)

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $<
	@tclsh scripts/check_netlist.tcl $@ $<

build/netlist:
	mkdir -p $@

# Drawn capture cell's schematic: the hand-written top and its leaves,
# renamed capture_<leaf> and without their estimated wire loads
build/netlist/capture_cell.spice: spice/capture_cell.spice scripts/capture_netlist.tcl \
  $(CAPTURE_LEAVES:%=build/netlist/%.spice)
	tclsh scripts/capture_netlist.tcl $@ --top $< $(CAPTURE_LEAVES:%=build/netlist/%.spice)

build/netlist/capture_%.spice: build/netlist/%.spice scripts/capture_netlist.tcl
	tclsh scripts/capture_netlist.tcl $@ $<

# ------------------------------------------------------------------
# Capture cell layout
# ------------------------------------------------------------------
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_TCL := layout/capture_draw.tcl $(CAPTURE_LEAVES:%=layout/capture_%.tcl)

layout: build/layout/capture_cell/capture_cell.gds

build/layout/capture_cell/capture_cell.gds: layout/capture.tcl $(LAYOUT_TCL) scripts/finish_gds.py
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../../layout/capture.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep "^capture:" $(@D)/magic.log
	$(PYTHON_EXE) scripts/finish_gds.py $(@D)/capture_cell_raw.gds $@
	@grep -qx "capture: wrote" $(@D)/magic.log || { echo "capture cell drawn without some leaves" >&2; exit 1; }

# one leaf alone, for its own DRC and LVS
layout-leaves: $(CAPTURE_LEAVES:%=build/layout/capture_%/capture_%.gds)

define LEAF_LAYOUT
build/layout/capture_$(1)/capture_$(1).gds: layout/capture_$(1).tcl layout/capture_draw.tcl scripts/finish_gds.py
	@mkdir -p $$(@D)
	printf 'source ../../../%s\ncapture_%s_draw\ngds write capture_%s_raw.gds\nputs "capture: wrote"\nquit -noprompt\n' \
	  $$< $(1) $(1) >$$(@D)/run.tcl
	cd $$(@D) && $$(MAGIC) run.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "^capture: wrote" $$(@D)/magic.log || { tail -20 $$(@D)/magic.log; exit 1; }
	$$(PYTHON_EXE) scripts/finish_gds.py $$(@D)/capture_$(1)_raw.gds $$@
endef
$(foreach leaf,$(CAPTURE_LEAVES),$(eval $(call LEAF_LAYOUT,$(leaf))))

layout-plot: build/layout/capture_cell/capture_cell.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/capture_layout.png 1200

# netlists and layout that the trim bits reach, for the trim fault
trim-build: netlist layout

# Verilated slice logic and its table harness, which the model and
# lane benches train on
logic:
	$(MAKE) -C rtl harness bench-build

# The lane's stage lines go to its run's log, not to the terminal, so the
# target follows that log while the run goes on (LANE_BENCH=logic is a
# short try of the same path)
LANE_BENCH  ?= lane
LANE_CORNER ?= typ

lane: netlist logic layout
	@scripts/follow_sim.sh signoff/hardix.toml $(LANE_BENCH) $(LANE_CORNER)

# Slice logic through the stock OpenROAD flow at the slow and fast
# corners; the flow's own files go to build/flow
flow:
	tclsh flow/run.tcl

include model/tables.mk

# Plots for the documents, from the last lane run at typ; they need
# matplotlib, which the tests do not
LANE_RUN ?= build/signoff/hardix.sim.lane/spec/lane/typ
EYE_START ?= 27.3e-9

plots:
	python3 channel/plot_loss.py
	python3 scripts/plot_eye.py $(LANE_RUN)/prbs.wave.txt doc/eye_rx_pad.png $(EYE_START) \
	  "RX pad at typ, both neighbours switching (capture cell extracted)"

# Trim transfer through two extracted capture cells at the sign-off
# corners, 29 to 41 CPU minutes a corner, outside CI; the figures are
# recorded in doc/design_review.rst
trim: netlist layout
	signoff sim benches/trim.toml sampler_trim --corner typ,slow_hot,slow_cold,fast_cold \
	  -j 4 --samples 0 --out build/trim

# Strobe margin scan of the transistor lane at typ and slow_hot, up to
# eight lane transients a corner after the model steps, outside CI. The
# scan and bathtub tables go to doc/margin with the run's commit, and
# the plot is drawn from them (matplotlib, which the tests do not need).
MARGIN_CORNERS := typ slow_hot
MARGIN_OUT     := build/margin/scan
comma          := ,
empty          :=
space          := $(empty) $(empty)

margin: netlist logic layout
	signoff sim benches/margin.toml margin --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) \
	  -j 1 --samples 0 --out $(MARGIN_OUT)
	@mkdir -p doc/margin
	@for corner in $(MARGIN_CORNERS); do \
	  for table in scan bathtub; do \
	    source=$(MARGIN_OUT)/spec/margin/$$corner/$$( [ $$table = scan ] && echo margin_scan || echo bathtub).txt; \
	    test -s $$source || { echo "margin: no $$source" >&2; exit 1; }; \
	    { echo "# from signoff sim benches/margin.toml margin of commit $$(git describe --always --dirty)," \
	           "capture cell extracted; copied by make margin"; cat $$source; } > doc/margin/$${corner}_$$table.txt; \
	  done; \
	done
	python3 scripts/plot_margin.py doc/margin_scan.png \
	  $(foreach corner,$(MARGIN_CORNERS),$(corner) doc/margin/$(corner)_scan.txt doc/margin/$(corner)_bathtub.txt)

# Crossed corners of the block benches, run once outside CI; the
# figures are recorded in doc/design_review.rst
CROSSED_BENCHES ?= channel tx driver_rout deser_start frontend divider_step sampler sampler_trim skew
CROSSED_CORNERS ?= fast_hot_low slow_bcs fast_wcs

crossed: netlist layout
	@for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/crossed/$${bench}_$$corner || exit 1; \
	  done; \
	done

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
test: netlist logic unit signoff pending

unit: tcl-test rtl-test channel-test model-test

tcl-test:
	tclsh tests/all.tcl

rtl-test:
	$(MAKE) -C rtl test

# C training library on the Verilated slice, at every lane table
c-test:
	$(MAKE) -C rtl c-test

channel-test:
	python3 tests/test_channel.py

model-test:
	python3 tests/test_model.py

signoff: netlist logic layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
