# Block benches and the crossing runs, outside CI

SIGNOFF ?= signoff
REVIEW_DIR ?= build/review
REVIEW_CORES ?= 4

.PHONY: blocks crossings

# comparator and level shifter at the three corners
blocks:
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) run review/blocks.toml -j $(REVIEW_CORES) --out $(REVIEW_DIR)/blocks \
	  > $(REVIEW_DIR)/blocks.log 2>&1; status=$$?; cat $(REVIEW_DIR)/blocks.log; exit $$status

# each block's shortest bench at the crossings of the specification's ranges
crossings: layout
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) run review/crossings.toml -j $(REVIEW_CORES) --out $(REVIEW_DIR)/crossings \
	  > $(REVIEW_DIR)/crossings.log 2>&1; status=$$?; cat $(REVIEW_DIR)/crossings.log; exit $$status

.PHONY: hfcs-faults hfcs-long

# every case of the HFCS single-fault table at tt and ff_hot, four at a time; the tables go
# to doc/hfcs_faults_CORNER.rst for the datasheet
hfcs-faults: rtl layout
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim review/hfcs.toml hfcs_fault_table --corner tt,ff_hot --out $(REVIEW_DIR)/hfcs_faults \
	  2>&1 | tee $(REVIEW_DIR)/hfcs_faults.log

# the whole circuit with two 100 us HFCS phases at tt, about two hours of one core
hfcs-long: rtl layout
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim review/hfcs.toml hfcs_pulse --corner tt --at t_phase=100u --out $(REVIEW_DIR)/hfcs_long \
	  2>&1 | tee $(REVIEW_DIR)/hfcs_long.log
