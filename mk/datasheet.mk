# Datasheet plots and results tables

.PHONY: plot-margins plot-training test-plot-training results-tables test-records

# Run the model bench at each corner, then draw the lane margins
# The bench draws each lane's front-end offset from its own spread run, as the margin rows do.
plot-margins: model
	$(call target_corners,plot-margins,model-bench,typical slow fast)
	/usr/bin/python3 tools/plot_margins.py '$(BUILD)/run/model-{corner}' doc/model_margins.png

plots: plot-margins

# Train the model at typical with its trace, then draw every lane's code through training
# The tables come from the model bench at typical, which characterises on transistors for
# about 10 minutes of one core, so it runs only when build/run/model-typical holds no tables.
TRAINING_TABLES := $(BUILD)/run/model-typical/tables
TRAINING_RUN := $(BUILD)/run/training-typical
plot-training: model
	@[ -f $(TRAINING_TABLES)/rx_delay.txt ] || $(MAKE) --no-print-directory model-bench CORNER=typical
	mkdir -p $(TRAINING_RUN)
	$(MODEL_BUILD)/saulane_model run --tables $(TRAINING_TABLES) --seed 1 --vdd 1.2 --temp 25 \
	  --trace $(TRAINING_RUN)/trace.txt > $(TRAINING_RUN)/model.txt
	/usr/bin/python3 tools/plot_training.py $(TRAINING_RUN)/trace.txt doc/training_trace.png \
	  --name "$(TRAINING_RUN), seed 1, tables of $(TRAINING_TABLES)"

plots: plot-training

# Test the trace plot on a short trace and on garbled ones
test-plot-training:
	tools/test_plot_training

test: test-plot-training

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
