# Front-end wake and PRBS7 delay spread

FRONTEND_CORNERS ?= typical slow fast
FRONTEND_PATTERN_CORNERS ?= typical slow fast ss_cold sf_cold fs_cold
FRONTEND_RUNS ?= $(BUILD)/run

.PHONY: frontend-wake frontend-wake-corners frontend-pattern

# Wake the termination and front end after a long idle at one corner or all three
frontend-wake:
	CORNER=$(CORNER) RUN=$(FRONTEND_RUNS)/frontend_wake-$(CORNER) benches/run_deck benches/blocks/frontend_wake.sp

frontend-wake-corners:
	@for c in $(FRONTEND_CORNERS); do \
	  echo "frontend-wake-corners: $$c"; \
	  CORNER=$$c RUN=$(FRONTEND_RUNS)/frontend_wake-$$c benches/run_deck benches/blocks/frontend_wake.sp || exit 1; \
	done

# Run the data path's PRBS7 delay spread at the corners where the trim loop has the least margin
frontend-pattern:
	@for c in $(FRONTEND_PATTERN_CORNERS); do \
	  echo "frontend-pattern: $$c"; \
	  CORNER=$$c RUN=$(FRONTEND_RUNS)/rx_front_pad-$$c benches/run_deck benches/blocks/rx_front_pad.sp || exit 1; \
	done
