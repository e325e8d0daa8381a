# Lane bench checks

.PHONY: test-lane lane-steps lane-op

# Test the lane's scripts
test-lane:
	benches/lane/test_tools

# Compare the lane's edges with a 2 ps step run, 30 to 40 ns
lane-steps: all
	CORNER=$(CORNER) benches/lane/check_steps

# Check the lane's operating point under KLU at every corner
lane-op: all
	benches/lane/check_op
