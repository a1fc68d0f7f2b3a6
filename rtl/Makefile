# ------------------------------------------------------------------
# Makefile  Logic tests, bench, harness and synthesis check
# ------------------------------------------------------------------
IVERILOG  := iverilog
VVP       := vvp
YOSYS     := yosys
VERILATOR := verilator

BUILD     := ../build/logic
TABLES    ?= ../tests/cases/tables

MODULES   := hardix_prbs hardix_dbi hardix_rx_gearbox hardix_tx_gearbox \
             hardix_offset_cal hardix_eye_train hardix_vref_train \
             hardix_sequencer hardix_regs hardix_strobe_decoder hardix_slice
SOURCES   := $(MODULES:%=%.sv)
GEARBOXES := hardix_prbs.sv hardix_rx_gearbox.sv hardix_tx_gearbox.sv

# read_slang builds an incomplete always_comb as a mux loop, not as a
# $dlatch, so a logic loop fails the run as well as any latch cell.
LATCHES   := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*
SCRIPT     = read_slang $(SOURCES) --top $*; synth -top $*; check -assert; stat; \
             select -assert-none $(LATCHES)

# Verilated bench and harness; no -march=native, which gcc 12 miscompiles
# on some hosts
MODEL     := $(BUILD)/model
CXXFLAGS  := -O1 -std=c++17
VFLAGS    := --cc -O3 --x-assign unique --x-initial unique -Wall \
             -Wno-PINCONNECTEMPTY -Wno-UNUSEDSIGNAL -Wno-DECLFILENAME \
             --top-module hardix_bench_top --prefix Vhardix_bench_top \
             -CFLAGS "$(CXXFLAGS)" --Mdir $(MODEL)
VINCLUDE   = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include
HARNESS_SOURCES := bench/lane_table.cpp bench/slice_run.cpp
HEADERS   := bench/lane_table.h bench/slice_run.h bench/bench_checks.h

.PHONY: test sim decoder synth bench bench-build harness reset c-test c-test-build c-test-report clean

test: sim decoder synth

# ------------------------------------------------------------------
# Gearbox loop test
# ------------------------------------------------------------------
sim: $(BUILD)/tb_gearbox.vvp
	$(VVP) -n $< > $(BUILD)/tb_gearbox.log; status=$$?; \
	  cat $(BUILD)/tb_gearbox.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/tb_gearbox.log

$(BUILD)/tb_gearbox.vvp: $(GEARBOXES) tb/tb_gearbox.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $(GEARBOXES) tb/tb_gearbox.sv

# ------------------------------------------------------------------
# Strobe decoder over every code
# ------------------------------------------------------------------
decoder: $(BUILD)/tb_strobe_decoder.vvp
	$(VVP) -n $< > $(BUILD)/tb_strobe_decoder.log; status=$$?; \
	  cat $(BUILD)/tb_strobe_decoder.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/tb_strobe_decoder.log

$(BUILD)/tb_strobe_decoder.vvp: hardix_strobe_decoder.sv tb/tb_strobe_decoder.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ hardix_strobe_decoder.sv tb/tb_strobe_decoder.sv

# ------------------------------------------------------------------
# Reset test in the event-driven simulator
# ------------------------------------------------------------------
reset: $(BUILD)/tb_reset.vvp
	$(VVP) -n $< > $(BUILD)/tb_reset.log; status=$$?; \
	  cat $(BUILD)/tb_reset.log; \
	  test $$status -eq 0 && grep -Eq '^reset_unknown_outputs = [0-9]+$$' $(BUILD)/tb_reset.log

$(BUILD)/tb_reset.vvp: $(SOURCES) tb/tb_reset.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(SOURCES) tb/tb_reset.sv 2> $(BUILD)/tb_reset.build.log || \
	  { cat $(BUILD)/tb_reset.build.log; exit 1; }

# ------------------------------------------------------------------
# Verilator bench and harness
# ------------------------------------------------------------------
$(MODEL)/Vhardix_bench_top__ALL.a: $(SOURCES) bench/hardix_bench_top.sv | $(BUILD)
	$(VERILATOR) $(VFLAGS) $(SOURCES) bench/hardix_bench_top.sv
	$(MAKE) -s -C $(MODEL) -f Vhardix_bench_top.mk Vhardix_bench_top__ALL.a libverilated.a \
	  OPT_FAST="-O1" OPT_SLOW="-O0" OPT_GLOBAL="-O1"

$(BUILD)/%.o: bench/%.cpp $(HEADERS) $(MODEL)/Vhardix_bench_top__ALL.a
	$(CXX) $(CXXFLAGS) -I$(MODEL) -I$(VINCLUDE) -I$(VINCLUDE)/vltstd -c -o $@ $<

$(BUILD)/harness: $(BUILD)/harness.o $(HARNESS_SOURCES:bench/%.cpp=$(BUILD)/%.o)
	$(CXX) -o $@ $^ $(MODEL)/Vhardix_bench_top__ALL.a $(MODEL)/libverilated.a -pthread

$(BUILD)/bench: $(BUILD)/bench.o $(HARNESS_SOURCES:bench/%.cpp=$(BUILD)/%.o)
	$(CXX) -o $@ $^ $(MODEL)/Vhardix_bench_top__ALL.a $(MODEL)/libverilated.a -pthread

harness: $(BUILD)/harness

bench-build: $(BUILD)/bench $(BUILD)/tb_reset.vvp

bench: bench-build reset
	$(BUILD)/bench --tables $(TABLES)

# ------------------------------------------------------------------
# C training library on the Verilated slice
# ------------------------------------------------------------------
CC        := gcc
LIBRARY   := ../c
CFLAGS    := -std=c99 -O1 -Wall -Wextra -Werror -pedantic

$(BUILD)/hardix.o: $(LIBRARY)/hardix.c $(LIBRARY)/hardix.h | $(BUILD)
	$(CC) $(CFLAGS) -c -o $@ $<

$(BUILD)/c_test.o: bench/c_test.cpp $(HEADERS) $(LIBRARY)/hardix.h $(MODEL)/Vhardix_bench_top__ALL.a
	$(CXX) $(CXXFLAGS) -Wall -Wextra -Werror -I$(LIBRARY) -isystem $(MODEL) -isystem $(VINCLUDE) \
	  -isystem $(VINCLUDE)/vltstd -c -o $@ $<

$(BUILD)/c_test: $(BUILD)/c_test.o $(BUILD)/hardix.o $(HARNESS_SOURCES:bench/%.cpp=$(BUILD)/%.o)
	$(CXX) -o $@ $^ $(MODEL)/Vhardix_bench_top__ALL.a $(MODEL)/libverilated.a -pthread

c-test-build: $(BUILD)/c_test

c-test: c-test-build
	$(BUILD)/c_test --tables $(TABLES)

# For the sign-off bench: exit 1 means every case ran and the failures
# are printed for the row to judge; a crash or any other status fails.
c-test-report: c-test-build
	$(BUILD)/c_test --tables $(TABLES) || test $$? -eq 1

# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------
synth: $(MODULES:%=$(BUILD)/%.yosys.log)

$(BUILD)/%.yosys.log: $(SOURCES) | $(BUILD)
	$(YOSYS) -q -l $@.tmp -p '$(SCRIPT)'
	@if grep -Eiq 'latch inferred|warning.*(latch|logic loop)' $@.tmp; then \
	  echo "$*: latch reported in $@.tmp"; exit 1; fi
	@mv $@.tmp $@
	@echo "$*: synthesised, no latch"

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
