# Drift bench tests

.PHONY: test-drift

test: test-drift

# Test the drift deck's edge window on ideal waveforms
test-drift:
	benches/drift/test_window
