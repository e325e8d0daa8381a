# Transistor lane runs outside CI

.PHONY: test-lane-runs lane-step lane-track lane-track-pattern lane-wake

test: test-lane-runs

# Test the lane runs' scripts
test-lane-runs:
	benches/lane_runs/test_tools

# Step the deskew code up and down under PRBS7, slow unless CORNER is given on the command line
lane-step: all
	CORNER=$(if $(filter command line,$(origin CORNER)),$(CORNER),slow) benches/lane_runs/run_step

# Run the Track lane in the training launch at its Track code
lane-track: all
	CORNER=$(CORNER) benches/lane_runs/run_track

# Run the Track code's RX data path under 1010 and under the characterisation pulse
lane-track-pattern: all
	CORNER=$(CORNER) benches/lane_runs/run_pattern

# Wake the data lane under the token, the preamble and PRBS7
lane-wake: all
	CORNER=$(CORNER) benches/lane_runs/run_wake
