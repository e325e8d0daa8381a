# Sampler, back end and front-end trip point

SAMPLER_CORNERS ?= typical slow fast
CROSSED_CORNERS ?= sf_cold sf_hot fs_cold fs_hot ss_cold ss_cold_low ff_hot ff_hot_high ss_bcs ff_wcs
FRONTEND_SEED ?= 1
SAMPLER_RUNS ?= $(BUILD)/run

.PHONY: sampler-corners rx-back rx-back-corners frontend frontend-corners frontend-sigma crossed

# Run the sampler offset at the three corners
sampler-corners:
	$(call deck_corners,sampler-corners,benches/blocks/sampler_offset.sp,$(SAMPLER_CORNERS),$(SAMPLER_RUNS)/sampler_offset)

# Run the back end with PRBS7 at one corner or all three
rx-back:
	CORNER=$(CORNER) RUN=$(SAMPLER_RUNS)/rx_back-$(CORNER) benches/run_deck benches/blocks/rx_back.sp

rx-back-corners:
	$(call deck_corners,rx-back-corners,benches/blocks/rx_back.sp,$(SAMPLER_CORNERS),$(SAMPLER_RUNS)/rx_back)

# Run the front-end trip point without mismatch
frontend:
	CORNER=$(CORNER) RUN=$(SAMPLER_RUNS)/frontend_offset-$(CORNER) benches/run_deck benches/blocks/frontend_offset.sp

frontend-corners:
	$(call deck_corners,frontend-corners,benches/blocks/frontend_offset.sp,$(SAMPLER_CORNERS),$(SAMPLER_RUNS)/frontend_offset)

# Run the 16-copy spread under the corner's mismatch sections
# run_deck keeps a header that is already in the run folder only under signoff, so this target runs ngspice itself.
# FRONTEND_SIGMA_GROUP (name:device,device,...) leaves mismatch on those front-end devices alone, or on the
# termination with the name termination.
FRONTEND_SIGMA_RUN ?= $(SAMPLER_RUNS)/frontend_sigma-$(CORNER)
FRONTEND_SIGMA_GROUP ?=

frontend-sigma:
	@set -e; run=$(FRONTEND_SIGMA_RUN); group='$(FRONTEND_SIGMA_GROUP)'; \
	tools/runfolder $(CORNER) $$run; \
	sed -i -E 's/(mos_[a-z]+|res_[a-z]+|cap_[a-z]+|hbt_[a-z]+)$$/\1_mismatch/' $$run/header.spice; \
	echo ".option seed=$(FRONTEND_SEED)" >> $$run/header.spice; \
	if [ -n "$$group" ]; then \
	  awk -v keep="$${group#*:}" 'BEGIN { count = split(keep, list, ","); for (i = 1; i <= count; i++) kept[list[i]] = 1 } \
	    /^\.subckt rx_frontend / { cell = "front" } /^\.subckt rx_termination / { cell = "term" } /^\.ends/ { cell = "" } \
	    cell != "" && /^x/ && !((cell == "front" && ($$1 in kept)) || (cell == "term" && ("termination" in kept))) { $$0 = $$0 " mm_ok=0" } \
	    { print }' $$run/cells.spice > $$run/cells_group.spice; \
	  mv $$run/cells_group.spice $$run/cells.spice; \
	fi; \
	cp benches/blocks/frontend_sigma.sp $$run/; \
	echo "frontend-sigma: $(CORNER) in $$run"; \
	$(call ngspice_here,frontend-sigma,frontend_sigma); \
	grep -E '^frontend_offset_[a-z_]+ = ' frontend_sigma.log

# Run the sampler and the back end once at every crossed corner
crossed:
	@for c in $(CROSSED_CORNERS); do \
	  echo "crossed: sampler_offset at $$c"; \
	  CORNER=$$c RUN=$(SAMPLER_RUNS)/sampler_offset-$$c benches/run_deck benches/blocks/sampler_offset.sp || exit 1; \
	  echo "crossed: rx_back at $$c"; \
	  CORNER=$$c RUN=$(SAMPLER_RUNS)/rx_back-$$c benches/run_deck benches/blocks/rx_back.sp || exit 1; \
	done
