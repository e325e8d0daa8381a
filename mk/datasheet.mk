# Datasheet plots and results tables

.PHONY: plot-margins results-tables test-records

# Run the model bench at each corner, then draw the lane margins
# The bench draws each lane's front-end offset from its own spread run, as the margin rows do.
plot-margins: model
	$(call target_corners,plot-margins,model-bench,typical slow fast)
	/usr/bin/python3 tools/plot_margins.py '$(BUILD)/run/model-{corner}' doc/model_margins.png

plots: plot-margins

# Write the results tables of the README and the datasheet from one signoff run
# make results-tables RESULTS_RUN="CI of NAME" [RESULTS_VALUES=...]
RESULTS_VALUES ?= $(BUILD)/signoff/saulane/spec/values.csv
results-tables:
	@[ -n "$(RESULTS_RUN)" ] || { echo "results-tables: give RESULTS_RUN, the run's name" >&2; exit 1; }
	/usr/bin/python3 tools/results_tables.py --values $(RESULTS_VALUES) --run "$(RESULTS_RUN)"

# Test the tables' generator
test-records:
	tools/test_results_tables

test: test-records
