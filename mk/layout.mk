# Drawn cells

LAYOUT_CELLS := delay_inverter sr_latch sampler

.PHONY: gds gds-all

# Write build/gds/CELL.gds from its klayout.db script, and the schematic that LVS reads
# LVS reads the schematic without its estimated wire loads, which the drawn wires replace.
gds:
	@test -n "$(CELL)" || { echo "gds: name the cell, make gds CELL=NAME" >&2; exit 1; }
	@test -f layout/$(CELL).py || { echo "gds: no layout/$(CELL).py" >&2; exit 1; }
	@test -x "$$PYTHON_EXE" || { echo "gds: PYTHON_EXE must name KLayout's python" >&2; exit 1; }
	@mkdir -p $(BUILD)/gds $(BUILD)/lvs
	cd layout && $$PYTHON_EXE $(CELL).py $(CURDIR)/$(BUILD)/gds/$(CELL).gds
	sed '/wire_scale/d' cells/$(CELL).spice > $(BUILD)/lvs/$(CELL).spice

gds-all:
	@for cell in $(LAYOUT_CELLS); do $(MAKE) --no-print-directory gds CELL=$$cell || exit 1; done

.PHONY: extracted plot-layout

# The drawn cells' extracted netlists in build/extracted, for hand runs with EXTRACTED set
extracted: gds-all
	signoff extract signoff/saulane.toml $(LAYOUT_CELLS)


# The sampler's core and input pair, drawn from the built GDS with the kit's layer colours
# The plot needs klayout.db and matplotlib in one python, which /usr/bin/python3 has here.
plot-layout:
	$(MAKE) --no-print-directory gds CELL=sampler
	/usr/bin/python3 tools/plot_layout.py $(BUILD)/gds/sampler.gds doc/layout_sampler.png \
	  --name "$(BUILD)/gds/sampler.gds, drawn by layout/sampler.py (make gds CELL=sampler)"

plots: plot-layout

.PHONY: test-layout latch delay-match

# Measurement decks of the drawn cells' benches on known signals
test-layout:
	tools/deck_cases tests/cases/layout/*.sp

# The drawn cells' benches at one corner, on the schematics (signoff sim runs them on the layouts)
latch:
	CORNER=$(CORNER) benches/latch/run_latch

delay-match:
	CORNER=$(CORNER) benches/run_deck benches/blocks/delay_match.sp
