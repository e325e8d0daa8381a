# Slice logic through the stock OpenROAD flow

.PHONY: flow flow-sources test-flow

# Run the flow at slow and fast, then report slack and violations
flow:
	benches/flow/run_flow

# List the sources of the slice and its gearboxes for the flow's synthesis
flow-sources:
	@echo $(abspath $(TOP_RTL))

# Test the flow bench's readers
test-flow:
	benches/flow/test_flow

test: test-flow
