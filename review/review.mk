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
