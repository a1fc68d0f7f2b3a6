# ------------------------------------------------------------------
# Makefile  Netlists, lane run, unit tests and sign-off
# ------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETDIR   := $(CURDIR)/build/netlist
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist logic lane plots crossed test unit rtl-test channel-test model-test tcl-test signoff pending clean

# ------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------
all: netlist logic lane

# Debian packages and the Python modules that the tests import; the EDA
# tools and the PDK come with the machine and are only checked
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make tcl tcllib python3-pip >/dev/null
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy
	@for tool in ngspice xschem iverilog vvp verilator yosys signoff tclsh python3 g++; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "missing PDK: $(PDK_ROOT)/$(PDK)" >&2; exit 1; }

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $<
	@tclsh scripts/check_netlist.tcl $@ $<

build/netlist:
	mkdir -p $@

# Verilated slice logic and its table harness, which the model and
# lane benches train on
logic:
	$(MAKE) -C rtl harness bench-build

# The lane's stage lines go to its run's log, not to the terminal, so the
# target follows that log while the run goes on (LANE_BENCH=logic is a
# short try of the same path)
LANE_BENCH  ?= lane
LANE_CORNER ?= typ

lane: netlist logic
	@scripts/follow_sim.sh signoff/hardix.toml $(LANE_BENCH) $(LANE_CORNER)

include model/tables.mk

# Plots for the documents, from the last lane run at typ; they need
# matplotlib, which the tests do not
LANE_RUN ?= build/signoff/hardix.sim.lane/spec/lane/typ
EYE_START ?= 27.3e-9

plots:
	python3 channel/plot_loss.py
	python3 scripts/plot_eye.py $(LANE_RUN)/prbs.wave.txt doc/eye_rx_pad.png $(EYE_START) \
	  "RX pad at typ, both neighbours switching (schematic)"

# Crossed corners of the block benches, run once outside CI; the
# figures are recorded in doc/design_review.rst
CROSSED_BENCHES ?= channel tx driver_rout deser_start frontend divider_step sampler sampler_trim skew
CROSSED_CORNERS ?= fast_hot_low slow_bcs fast_wcs

crossed: netlist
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

channel-test:
	python3 tests/test_channel.py

model-test:
	python3 tests/test_model.py

signoff: netlist logic
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
