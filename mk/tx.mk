# TX block benches

TX_PREFIX  ?=
TX_CROSSED := sf_cold sf_hot fs_cold fs_hot ss_cold ss_cold_low ff_hot ff_hot_high ss_bcs ff_wcs
TX_BLOCKS  := tx_divider tx_clock_select tx_driver_z pad_cap

.PHONY: tx-slice tx-park tx-crossed tx-spacing tx-spacing-corners tx-edge tx-edge-corners

# TX slice at one corner, codes from calibration
tx-slice:
	$(call calibrated_deck,build/run/$(TX_PREFIX)tx_slice-$(CORNER),benches/blocks/tx_slice.sp)

# Forwarded clock park and release at one corner
tx-park:
	$(call calibrated_deck,build/run/$(TX_PREFIX)park-$(CORNER),benches/power/park.sp)

# Every TX block once at each crossed corner, going on past a failure
tx-crossed:
	@failed=""; \
	for corner in $(TX_CROSSED); do \
	  for block in $(TX_BLOCKS); do \
	    echo "tx-crossed: $$block at $$corner"; \
	    RUN=build/run/$(TX_PREFIX)$$block-$$corner CORNER=$$corner benches/run_deck benches/blocks/$$block.sp \
	      || failed="$$failed $$block-$$corner"; \
	  done; \
	  echo "tx-crossed: tx_slice at $$corner"; \
	  $(MAKE) --no-print-directory tx-slice CORNER=$$corner || failed="$$failed tx_slice-$$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "tx-crossed: failed:$$failed"; exit 1; fi; \
	echo "tx-crossed: every block ran at every crossed corner"

# Forwarded clock leg spacing and launch offset at the TX pads at one corner, codes from calibration
tx-spacing:
	$(call calibrated_deck,build/run/$(TX_PREFIX)tx_clock_spacing-$(CORNER),benches/blocks/tx_clock_spacing.sp)

# The spacing at the three corners and every crossed corner, going on past a failure
tx-spacing-corners:
	$(call target_corners,tx-spacing-corners,tx-spacing,typical slow fast $(TX_CROSSED))

# Data edges from the last mux through the driver, pads and channel to sdata at one corner, codes from calibration
tx-edge:
	$(call calibrated_deck,build/run/$(TX_PREFIX)tx_edge-$(CORNER),benches/blocks/tx_edge.sp)

# The data edges at typical, slow and fast, going on past a failure
tx-edge-corners:
	$(call target_corners,tx-edge-corners,tx-edge,typical slow fast)
