# Results tables and the datasheet's plots

.PHONY: tables results-tables test-records test-tables test-docs plots-hand
.PHONY: plot-source plot-channel plot-eye plot-margins plot-training test-plot-training

# Take a signoff run's values in and write the results tables of the README and the datasheet
# make tables RUN_NAME="CI of NAME" [VALUES=build/signoff/saulane/spec/values.csv]
# Without RUN_NAME the tables and open items are written again from the kept values.
SIGNOFF_SPEC ?= $(BUILD)/signoff/saulane/spec
VALUES ?= $(SIGNOFF_SPEC)/values.csv
RUN_NAME ?= $(RESULTS_RUN)
KEPT_VALUES := doc/results_values.csv
tables:
	/usr/bin/python3 tools/results_tables.py $(if $(RUN_NAME),--take $(VALUES) --run "$(RUN_NAME)")

results-tables: tables

# Test the tables' generator on its cases, then remake the committed tables byte for byte
test-records:
	tools/test_results_tables

test-tables:
	tools/test_results_tables committed

# The byte-for-byte test runs after every other test, as the recipe of test itself
test: test-records
	@$(MAKE) --no-print-directory test-tables

# Render the datasheet and the design notes, failing on any docutils warning
test-docs:
	@for file in doc/datasheet.rst doc/design_notes.rst; do \
	  echo "test-docs: rendering $$file"; \
	  /usr/bin/python3 -m docutils --halt=warning --report=warning $$file /dev/null || exit 1; \
	done

test: test-docs

# Plots of the run that the tables keep, drawn from the run folders it left in $(SIGNOFF_SPEC)
# Each plot is drawn on the netlists that the run simulated, so no bench runs again here.
PLOT_RUN = $(shell sed -n 's/^# run: //p' $(KEPT_VALUES) 2> /dev/null)
plot-source:
	@[ -f $(KEPT_VALUES) ] || { echo "plots: no $(KEPT_VALUES), take a run in with make tables" >&2; exit 1; }
	@[ -f $(SIGNOFF_SPEC)/values.csv ] || { echo "plots: no $(SIGNOFF_SPEC)/values.csv, the folders of $(PLOT_RUN) are not here" >&2; exit 1; }
	@[ "$$(grep -v '^#' $(KEPT_VALUES))" = "$$(tr -d '\r' < $(SIGNOFF_SPEC)/values.csv)" ] \
	  || { echo "plots: $(SIGNOFF_SPEC) holds another run than $(PLOT_RUN) of $(KEPT_VALUES)" >&2; exit 1; }
	@echo "plots: drawing from $(SIGNOFF_SPEC), $(PLOT_RUN)"

plots: plot-channel plot-eye plot-margins plot-training

plot-channel: plot-source
	/usr/bin/python3 tools/plot_channel.py $(SIGNOFF_SPEC)/channel/typical doc/channel_loss.png \
	  --name "channel bench of $(PLOT_RUN)"

# The limits of the eye hold at slow, so the first plot takes the slow lane; typical and fast follow it.
plot-eye: plot-source
	/usr/bin/python3 tools/plot_eye.py $(SIGNOFF_SPEC)/lane/slow doc/lane_eye.png \
	  --name "lane bench at slow of $(PLOT_RUN), extracted drawn cells"
	for corner in typical fast; do \
	  /usr/bin/python3 tools/plot_eye.py $(SIGNOFF_SPEC)/lane/$$corner doc/lane_eye_$$corner.png \
	    --name "lane bench at $$corner of $(PLOT_RUN), extracted drawn cells" || exit 1; \
	done

# The model bench draws each lane's front-end offset from its own spread run, as the margin rows do.
plot-margins: plot-source
	/usr/bin/python3 tools/plot_margins.py '$(SIGNOFF_SPEC)/model/{corner}' doc/model_margins.png \
	  --name "model bench of $(PLOT_RUN), tables from the extracted drawn cells"

# Train the model at typical with its trace on the run's own tables, then draw every lane's code
TRAINING_RUN := $(BUILD)/run/training-typical
define training_plot
mkdir -p $(TRAINING_RUN)
$(MODEL_BUILD)/saulane_model run --tables $(1) --seed 1 --vdd 1.2 --temp 25 \
  --trace $(TRAINING_RUN)/trace.txt > $(TRAINING_RUN)/model.txt
/usr/bin/python3 tools/plot_training.py $(TRAINING_RUN)/trace.txt doc/training_trace.png --name "$(2)"
endef

plot-training: plot-source model
	$(call training_plot,$(SIGNOFF_SPEC)/model/typical/tables,seed 1 on the tables of the model bench at typical of $(PLOT_RUN))

# The same plots from hand runs on the extracted drawn cells, as CI simulates them:
# the lane at slow (about 40 CPU minutes) and the model bench at each corner (about 15 each)
plots-hand: model
	EXTRACTED=$(BUILD)/extracted $(MAKE) --no-print-directory lane CORNER=slow
	@for corner in typical slow fast; do \
	  EXTRACTED=$(BUILD)/extracted $(MAKE) --no-print-directory model-bench CORNER=$$corner || exit 1; \
	done
	/usr/bin/python3 tools/plot_eye.py $(BUILD)/run/lane-slow doc/lane_eye.png \
	  --name "hand run $(BUILD)/run/lane-slow, extracted drawn cells"
	/usr/bin/python3 tools/plot_margins.py '$(BUILD)/run/model-{corner}' doc/model_margins.png \
	  --name "hand runs $(BUILD)/run/model-CORNER, tables from the extracted drawn cells"
	$(call training_plot,$(BUILD)/run/model-typical/tables,seed 1 on the tables of the hand run $(BUILD)/run/model-typical)

# Test the trace plot on a short trace and on garbled ones
test-plot-training:
	tools/test_plot_training

test: test-plot-training
