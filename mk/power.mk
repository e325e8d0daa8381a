# Power bench: tests of its logic step

.PHONY: test-power

test: test-power

# Run the enables step on the slice logic, with known levels and planted faults
test-power:
	benches/power/test_enables
