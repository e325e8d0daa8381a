# Front-end wake and PRBS7 delay spread

FRONTEND_CORNERS ?= typical slow fast
FRONTEND_PATTERN_CORNERS ?= typical slow fast ss_cold sf_cold fs_cold
FRONTEND_RUNS ?= $(BUILD)/run

.PHONY: frontend-wake frontend-wake-corners frontend-pattern

# Wake the termination and front end after a long idle at one corner or all three
frontend-wake:
	CORNER=$(CORNER) RUN=$(FRONTEND_RUNS)/frontend_wake-$(CORNER) benches/run_deck benches/blocks/frontend_wake.sp

frontend-wake-corners:
	$(call deck_corners,frontend-wake-corners,benches/blocks/frontend_wake.sp,$(FRONTEND_CORNERS),$(FRONTEND_RUNS)/frontend_wake)

# Run the data path's PRBS7 delay spread at the corners where the trim loop has the least margin
frontend-pattern:
	$(call deck_corners,frontend-pattern,benches/blocks/rx_front_pad.sp,$(FRONTEND_PATTERN_CORNERS),$(FRONTEND_RUNS)/rx_front_pad)
