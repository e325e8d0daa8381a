# Front-end wake and PRBS7 delay spread

FRONTEND_CORNERS ?= typical slow fast sf_cold sf_hot fs_cold fs_hot ss_cold ff_hot ss_bcs ff_wcs
FRONTEND_PATTERN_CORNERS ?= typical slow fast sf_cold sf_hot fs_cold fs_hot ss_cold ff_hot ss_bcs ff_wcs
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

.PHONY: frontend-loop frontend-loop-corners

# Open the trim loop at the replica trim source's gate and take its gain and phase margin
# The loop is opened in a copy of the run folder's netlist, so the cell itself stays closed.
frontend-loop:
	@set -e; run=$(FRONTEND_RUNS)/rx_front_loop-$(CORNER); \
	tools/runfolder $(CORNER) $$run; \
	sed -e 's/^\.subckt rx_frontend in en out vdd vss$$/.subckt rx_frontend_open in en out vdd vss trimr/' \
	    -e 's/^\.ends rx_frontend$$/.ends rx_frontend_open/' \
	    -e 's/^xm13 repgate trim /xm13 repgate trimr /' $$run/cells.spice > $$run/cells_open.spice; \
	if [ $$(grep -c -E '^(\.subckt rx_frontend_open|\.ends rx_frontend_open|xm13 repgate trimr )' $$run/cells_open.spice) -ne 3 ]; then \
	  echo "frontend-loop: the replica trim source was not found in cells.spice"; exit 1; \
	fi; \
	cp benches/blocks/rx_front_loop.sp $$run/; \
	echo "frontend-loop: $(CORNER) in $$run"; \
	$(call ngspice_here,frontend-loop,rx_front_loop); \
	grep -E '^[a-z_]+ = ' rx_front_loop.log | awk '{print $$1, "=", $$3}'; \
	grep -q '^failed_measures = 0$$' rx_front_loop.log

frontend-loop-corners:
	@for c in $(FRONTEND_CORNERS); do \
	  $(MAKE) --no-print-directory frontend-loop CORNER=$$c || exit 1; \
	done

FRONTEND_SHARE_GROUPS ?= pair:xm21,xm22 mirror:xm23,xm24 tail:xm25 trim:xm10,xm13,xm29,xm30 sink:xr3,xr7 \
  inverter:xm3,xm4,xm5,xm6 replica_inverter:xm14,xm15,xm16,xm17 resistors:xr1,xr2,xr6 divider:xr4,xr5,xm11,xm12 \
  output:xm8,xm9 replica_output:xm18,xm19 reference:xr8,xr9,xm20 \
  switches_park:xm1,xm2,xm7,xm26,xr10,xm27,xm28,xc1 termination:termination none:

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
