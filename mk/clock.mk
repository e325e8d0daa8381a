# Clock distribution, its load cell and the back ends' start

.PHONY: clock clock-pins back-start clock-corners

# Distribution at one corner and the drift bench's points
clock:
	CORNER=$(CORNER) benches/clock/run_clock

# Load cell against a lane's clock pins at one corner
clock-pins:
	CORNER=$(CORNER) RUN=$(BUILD)/run/clock_pins-$(CORNER) benches/run_deck benches/blocks/clock_pins.sp

# Two lanes' back ends from power-up at one corner
back-start:
	CORNER=$(CORNER) RUN=$(BUILD)/run/back_start-$(CORNER) benches/run_deck benches/blocks/rx_back_start.sp

# All three at typical, slow and fast, going on past a failure
clock-corners:
	$(call target_corners,clock-corners,clock clock-pins back-start,typical slow fast)
