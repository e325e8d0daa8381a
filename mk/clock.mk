# Clock distribution, its load cell and the back ends' start

CLOCK_CORNERS ?= typical slow fast
CLOCK_BENCHES := clock clock-pins back-start

.PHONY: clock clock-pins back-start clock-corners clock-crossed

# Distribution at one corner and the drift bench's points
clock:
	CORNER=$(CORNER) benches/clock/run_clock

# Load cell against a lane's clock pins at one corner
clock-pins:
	CORNER=$(CORNER) RUN=$(BUILD)/run/clock_pins-$(CORNER) benches/run_deck benches/blocks/clock_pins.sp

# Two lanes' back ends from power-up at one corner
back-start:
	CORNER=$(CORNER) RUN=$(BUILD)/run/back_start-$(CORNER) benches/run_deck benches/blocks/rx_back_start.sp

# All three at each corner of CLOCK_CORNERS, going on past a failure
# Each bench's output goes to build/run/BENCH-CORNER.txt beside its run folder. The decks' own failure
# counts are read there, since run_deck stops only on ngspice errors.
clock-corners:
	@mkdir -p $(BUILD)/run; failed=""; \
	for corner in $(CLOCK_CORNERS); do for target in $(CLOCK_BENCHES); do \
	  echo "clock-corners: $$target at $$corner"; \
	  output=$(BUILD)/run/$$(echo $$target | tr - _)-$$corner.txt; \
	  if $(MAKE) --no-print-directory $$target CORNER=$$corner > $$output 2>&1; then \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $$output; \
	    case $$target in \
	      clock-pins) grep -q '^failed_measures = 0$$' $$output || failed="$$failed $$target@$$corner" ;; \
	      back-start) grep -q '^start_failures = 0$$' $$output || failed="$$failed $$target@$$corner" ;; \
	    esac; \
	  else tail -5 $$output; failed="$$failed $$target@$$corner"; fi; \
	done; done; \
	if [ -n "$$failed" ]; then echo "clock-corners: failed:$$failed" >&2; exit 1; fi; \
	echo "clock-corners: every bench ran at every corner"

# All three once at every crossed corner, outside CI
clock-crossed:
	@$(MAKE) --no-print-directory clock-corners CLOCK_CORNERS="$(CROSSED_CORNERS)"
