# Datasheet plots

MARGIN_RUNS := build/run/model-margins

.PHONY: plot-margins

# Run the model at each corner on the committed tables, then draw the lane margins
# The supply and temperature are the corners' own, as in the model bench.
plot-margins: model
	@for corner in typical:1.2:25 slow:1.14:125 fast:1.26:-40; do \
	  name=$${corner%%:*}; rest=$${corner#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  run=$(MARGIN_RUNS)-$$name; mkdir -p $$run; \
	  echo "plot-margins: model at $$name, $$vdd V, $$temp C, in $$run"; \
	  $(MODEL_BUILD)/saulane_model run --tables tests/cases/model/$$name --seed 1 --vdd $$vdd --temp $$temp \
	    > $$run/model.txt 2> $$run/model.err || { tail -5 $$run/model.err >&2; exit 1; }; \
	done
	/usr/bin/python3 tools/plot_margins.py $(MARGIN_RUNS) doc/model_margins.png

plots: plot-margins
