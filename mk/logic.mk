# Lane logic build and tests

LOGIC_BUILD := build/logic
LOGIC_RTL   := rtl/prbs_gen.sv rtl/tx_gearbox.sv rtl/rx_gearbox.sv rtl/lane_logic.sv
LOGIC_TESTS := tests/logic/logic_tb.sv
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys

.PHONY: logic test-logic lint-logic

# Compile the co-simulation model
logic: $(LOGIC_BUILD)/lane_logic.vvp

$(LOGIC_BUILD)/lane_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lane_logic -o $@ $(LOGIC_RTL)

# Run the unit tests
test-logic: $(LOGIC_BUILD)/logic_tb.vvp
	$(VVP) -n $<

$(LOGIC_BUILD)/logic_tb.vvp: $(LOGIC_TESTS) $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_tb -o $@ $^

# Read the design into Yosys
lint-logic:
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/lint.log -p 'read_slang $(LOGIC_RTL); synth -top lane_logic'
	@echo "lint-logic: yosys read and synthesised lane_logic"
