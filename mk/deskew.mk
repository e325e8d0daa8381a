# RX data path: rise and fall split, deskew reach, crossed corners

RX_CROSSED := sf_cold sf_hot fs_cold fs_hot ss_cold ss_cold_low ff_hot ff_hot_high ss_bcs ff_wcs
RX_BENCHES := rise_fall rx_front_bias rx_front_pad deskew_line

.PHONY: rise-fall rx-crossed

# Split at codes 0, 7, 16, 23 and 31 at one corner
rise-fall:
	CORNER=$(CORNER) benches/run_deck benches/blocks/rise_fall.sp

# Run each RX block bench once at every crossed corner
# Every bench runs even after a failure; the target fails at the end if any did.
rx-crossed:
	@mkdir -p $(BUILD)/run; failed=""; \
	for corner in $(RX_CROSSED); do for bench in $(RX_BENCHES); do \
	  echo "rx-crossed: $$bench at $$corner"; \
	  run=$(BUILD)/run/$$bench-$$corner; \
	  if CORNER=$$corner RUN=$$run benches/run_deck benches/blocks/$$bench.sp > $$run.txt; then \
	    cat $$run.txt; \
	    grep -q '^failed_measures = 0$$' $$run.txt || failed="$$failed $$bench@$$corner"; \
	  else failed="$$failed $$bench@$$corner"; fi; \
	done; done; \
	if [ -n "$$failed" ]; then echo "rx-crossed: failed:$$failed" >&2; exit 1; fi; \
	echo "rx-crossed: every bench ran at every crossed corner"
