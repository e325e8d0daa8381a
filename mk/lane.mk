# Lane bench checks and hand runs

.PHONY: test-lane lane-steps lane-op lane-prbs15

# Test the lane's scripts and logic wrapper
test-lane: meas model
	benches/lane/test_tools

# Run the lane on PRBS15 outside CI, with the codes of CODES=FILE when given
lane-prbs15: all
	CORNER=$(CORNER) benches/lane/run_lane --prbs15

# Compare the lane's edges with a 2 ps step run, 30 to 40 ns
lane-steps: all
	CORNER=$(CORNER) benches/lane/check_steps

# Check the lane's operating point under KLU at every corner
lane-op: all
	benches/lane/check_op
