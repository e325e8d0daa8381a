# Front-end wake and PRBS7 delay spread

FRONTEND_CORNERS ?= typical slow fast sf_cold sf_hot fs_cold fs_hot ss_cold ss_cold_low ff_hot ff_hot_high ss_bcs ff_wcs
FRONTEND_PATTERN_CORNERS ?= typical slow fast sf_cold sf_hot fs_cold fs_hot ss_cold ss_cold_low ff_hot ff_hot_high ss_bcs ff_wcs
FRONTEND_RUNS ?= $(BUILD)/run

.PHONY: frontend-wake frontend-wake-corners frontend-pattern frontend-bias-corners

# Wake the termination and front end after a long idle at one corner or at every corner
frontend-wake:
	CORNER=$(CORNER) RUN=$(FRONTEND_RUNS)/frontend_wake-$(CORNER) benches/run_deck benches/blocks/frontend_wake.sp

frontend-wake-corners:
	$(call deck_corners,frontend-wake-corners,benches/blocks/frontend_wake.sp,$(FRONTEND_CORNERS),$(FRONTEND_RUNS)/frontend_wake)

# Run the data path's PRBS7 delay spread at every corner
frontend-pattern:
	$(call deck_corners,frontend-pattern,benches/blocks/rx_front_pad.sp,$(FRONTEND_PATTERN_CORNERS),$(FRONTEND_RUNS)/rx_front_pad)

# Run the bias, gain and active and idle currents at every corner
frontend-bias-corners:
	$(call deck_corners,frontend-bias-corners,benches/blocks/rx_front_bias.sp,$(FRONTEND_CORNERS),$(FRONTEND_RUNS)/rx_front_bias)

FRONTEND_SHARE_GROUPS ?= input:xm1,xm2 foot_clamp:xm3,xm4 output:xm5,xm6 termination:termination none:

.PHONY: frontend-shares

# Split the 16-copy spread into device groups, one run each with only that group's mismatch left on
# Turning a device's mismatch off changes which draws the others get, so each group's sigma is its own
# 16-sample estimate, and their squares add up to the whole only within the estimates' scatter.
frontend-shares:
	@set -e; mkdir -p $(FRONTEND_RUNS); for group in $(FRONTEND_SHARE_GROUPS); do \
	  name=$${group%%:*}; run=$(FRONTEND_RUNS)/frontend_share-$(CORNER)-$$name; \
	  echo "frontend-shares: $$name at $(CORNER) in $$run"; \
	  $(MAKE) --no-print-directory frontend-sigma CORNER=$(CORNER) FRONTEND_SIGMA_RUN=$$run FRONTEND_SIGMA_GROUP="$$group" \
	    > $$run.txt || { tail -5 $$run.txt; echo "frontend-shares: $$name failed"; exit 1; }; \
	  awk -v name=$$name '$$1 == "frontend_offset_sigma_mv" { print "share_" name "_sigma_mv = " $$3; found = 1 } \
	    END { if (!found) { print "frontend-shares: no sigma for " name; exit 1 } }' $$run.txt; \
	done

FRONTEND_OFFSET_CORNERS ?= typical slow fast $(CROSSED_CORNERS)

.PHONY: frontend-offset-corners

# Run the trip point without mismatch at the three corners and every crossed corner, going on past a failure
# The run folders are $(SAMPLER_RUNS)/frontend_offset-CORNER, as make frontend writes them.
frontend-offset-corners:
	$(call target_corners,frontend-offset-corners,frontend,$(FRONTEND_OFFSET_CORNERS))

FRONTEND_SIGMA_SEEDS ?= 1 2 3 4

.PHONY: frontend-sigma-seeds

# Run the 16-copy spread once for each seed at one corner, in $(FRONTEND_RUNS)/frontend_sigma-CORNER-sSEED
# Each seed's sigma has 15 degrees of freedom, so the pooled sigma is the root mean square of the printed ones.
frontend-sigma-seeds:
	@set -e; for seed in $(FRONTEND_SIGMA_SEEDS); do \
	  echo "frontend-sigma-seeds: seed $$seed at $(CORNER)"; \
	  $(MAKE) --no-print-directory frontend-sigma CORNER=$(CORNER) FRONTEND_SEED=$$seed \
	    FRONTEND_SIGMA_RUN=$(FRONTEND_RUNS)/frontend_sigma-$(CORNER)-s$$seed; \
	done

.PHONY: test-frontend

# Measurement decks of the front end's timing and the clock receiver's wake on known signals
test-frontend:
	tools/deck_cases tests/cases/frontend/*.sp
