# Impedance calibration: state machine tests and benches

ZCAL_BUILD := build/zcal
ZCAL_RTL   := rtl/zcal_fsm.sv
IVERILOG   ?= iverilog
VVP        ?= vvp
ZCAL_TABLE_DIR ?= build/run/zcal-table-$(CORNER)/tables

.PHONY: test-zcal zcal zcal-table

# Run the state machine's unit tests with the other tests
test: test-zcal

test-zcal: $(ZCAL_BUILD)/zcal_fsm_tb.vvp
	$(VVP) -n $<

$(ZCAL_BUILD)/zcal_fsm_tb.vvp: $(ZCAL_RTL) tests/logic/zcal_fsm_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s zcal_fsm_tb -o $@ $^

# Calibrate on transistors at one corner
zcal:
	CORNER=$(CORNER) benches/zcal/run_zcal

# Write the driver and replica impedance table at one corner
zcal-table:
	CORNER=$(CORNER) RUN=build/run/zcal-table-$(CORNER) benches/zcal/zcal_table $(abspath $(ZCAL_TABLE_DIR))
