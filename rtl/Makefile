# ------------------------------------------------------------------
# Makefile  Gearbox loop test and synthesis check
# ------------------------------------------------------------------
IVERILOG := iverilog
VVP      := vvp
YOSYS    := yosys

BUILD    := build
MODULES  := hardix_rx_gearbox hardix_tx_gearbox
SOURCES  := $(MODULES:%=%.sv)
BENCH    := tb/tb_gearbox.sv

# read_slang builds an incomplete always_comb as a mux loop, not as a
# $dlatch, so a logic loop fails the run as well as any latch cell.
LATCHES  := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*
SCRIPT    = read_slang $<; synth -top $*; check -assert; stat; select -assert-none $(LATCHES)

.PHONY: test sim synth clean

test: sim synth

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
sim: $(BUILD)/tb_gearbox.vvp
	$(VVP) -n $< > $(BUILD)/tb_gearbox.log; status=$$?; \
	  cat $(BUILD)/tb_gearbox.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/tb_gearbox.log

$(BUILD)/tb_gearbox.vvp: $(SOURCES) $(BENCH) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $(SOURCES) $(BENCH)

# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------
synth: $(MODULES:%=$(BUILD)/%.yosys.log)

$(BUILD)/%.yosys.log: %.sv | $(BUILD)
	$(YOSYS) -q -l $@.tmp -p '$(SCRIPT)'
	@if grep -Eiq 'latch inferred|warning.*(latch|logic loop)' $@.tmp; then \
	  echo "$*: latch reported in $@.tmp"; exit 1; fi
	@mv $@.tmp $@
	@echo "$*: synthesised, no latch"

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
