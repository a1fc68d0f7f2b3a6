# ------------------------------------------------------------------
# tables.mk  Lane tables from the model bench at every corner
# ------------------------------------------------------------------
# Included by the top Makefile. Each corner runs the model bench once
# through signoff, and its tables replace those in tests/cases/tables.
# The logic then trains on them again for the reference codes that the
# skew bench slices at (benches/ref_codes.spice).
TABLE_CORNERS ?= typ slow_hot slow_cold fast_cold
TABLE_DIR     := tests/cases/tables

.PHONY: tables

tables: netlist
	$(MAKE) -C rtl harness
	@mkdir -p $(TABLE_DIR)
	@for corner in $(TABLE_CORNERS); do \
	  signoff sim signoff/hardix.toml model --corner $$corner --samples 0 -j 1 --out build/tables_$$corner || exit 1; \
	  run=build/tables_$$corner/spec/model/$$corner/tables; \
	  for table in $$corner $${corner}_split_up $${corner}_split_down; do \
	    test -s $$run/$$table.table || { echo "tables: no $$run/$$table.table" >&2; exit 1; }; \
	    cp $$run/$$table.table $(TABLE_DIR)/$$table.table; \
	  done; \
	done
	tclsh scripts/ref_codes.tcl benches/ref_codes.spice
