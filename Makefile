# saulane

CORNER ?= typical
BUILD := build
LANEMEAS := $(BUILD)/meas/lanemeas

APT_PACKAGES := cmake g++ make gawk rsync tcl python3-matplotlib python3-numpy python3-docutils

.PHONY: setup all meas test test-meas test-channel lane channel deskew sampler match power drift signoff plots clean

all: meas logic model gds-all

# packages the build, benches and plots use
setup:
	@if command -v apt-get > /dev/null; then \
	  echo "setup: installing $(APT_PACKAGES)"; \
	  apt-get update -qq > /dev/null && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(APT_PACKAGES) > /dev/null; \
	else echo "setup: no apt-get, install $(APT_PACKAGES) by hand" >&2; exit 1; fi

# measurement code
meas:
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/meas -j2

test-meas: meas
	ctest --test-dir $(BUILD)/meas --output-on-failure

# benches at one corner
lane: all
	CORNER=$(CORNER) benches/lane/run_lane

channel: meas
	RUN=$(BUILD)/run/channel benches/run_deck benches/channel.sp

deskew sampler:
	CORNER=$(CORNER) benches/run_deck benches/blocks/$(if $(filter deskew,$@),deskew_line,sampler_offset).sp

match:
	CORNER=$(CORNER) benches/match/run_match

power:
	CORNER=$(CORNER) benches/power/run_power

drift:
	CORNER=$(CORNER) benches/drift/run_drift

test-channel: meas
	RUN=$(BUILD)/run/channel-pulse benches/run_deck benches/channel_pulse.sp
	$(LANEMEAS) pulsecheck --ac $(BUILD)/run/channel-pulse/channel_s21.txt \
	  --tran $(BUILD)/run/channel-pulse/channel_pulse.txt --pulse 500e-12 --edge 16e-12 --start 100e-12

# tests and sign-off
test: test-meas test-logic test-channel test-lane test-layout test-frontend test-bench-figures

# Figure picks of the match and back_start decks on set values
.PHONY: test-bench-figures
test-bench-figures:
	benches/match/test_figures
	benches/clock/test_back_start_worst

signoff: all
	signoff run signoff/saulane.toml

# Every committed plot is remade by make plots (mk/datasheet.mk) from the run that the
# results tables keep.

clean:
	rm -rf $(BUILD)

# Run a deck at each corner of a list: $(call deck_corners,NAME,DECK,CORNERS,RUN_PREFIX)
define deck_corners
@for c in $(3); do \
  echo "$(1): $$c"; \
  CORNER=$$c RUN=$(4)-$$c benches/run_deck $(2) || exit 1; \
done
endef

# Run a deck in a run folder at one corner after the driver's calibration there: $(call calibrated_deck,RUN,DECK)
define calibrated_deck
@run=$(1); mkdir -p $$run && tools/runfolder $(CORNER) $$run && \
  (cd $$run && SPICE_USERINIT_DIR=$$PWD PDK=ihp-sg13g2 RUN=$$PWD CORNER=$(CORNER) \
     $(CURDIR)/benches/match/zcal_codes > /dev/null) && \
  RUN=$$run CORNER=$(CORNER) benches/run_deck $(2)
endef

# Run ngspice on a deck already in the run folder $$run and stop on any error in its log, inside a recipe
# that has set run: $(call ngspice_here,NAME,DECK)
define ngspice_here
cd $$run; \
if ! SPICE_USERINIT_DIR=$$PWD PDK=ihp-sg13g2 ngspice -b $(2).sp > $(2).log 2>&1; then \
  tail -5 $(2).log; echo "$(1): ngspice failed"; exit 1; \
fi; \
if grep -E '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|failed!' $(2).log; then \
  echo "$(1): errors in $$run/$(2).log"; exit 1; \
fi
endef

# Make one target at each of a list of corners, going on past a failure
define target_corners
@failed=""; \
for corner in $(3); do \
  echo "$(1): $$corner"; \
  $(MAKE) --no-print-directory $(2) CORNER=$$corner || failed="$$failed $$corner"; \
done; \
if [ -n "$$failed" ]; then echo "$(1): failed:$$failed"; exit 1; fi; \
echo "$(1): every corner ran"
endef

include $(sort $(wildcard mk/*.mk))
