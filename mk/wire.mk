# Benches with every estimated wire load doubled

.PHONY: wire-bench wire-doubling

WIRE_BENCHES ?= deskew match drift lane
WIRE_CORNERS ?= typical slow fast

# One bench at one corner with WIRE_SCALE=2 on the extracted cells, in build/run/wire2-BENCH-CORNER, after make all extracted
wire-bench:
	@case "$(BENCH)" in \
	  lane) command="benches/lane/run_lane" ;; \
	  match) command="benches/match/run_match" ;; \
	  drift) command="env DRIFT_CODES=16 benches/drift/run_drift" ;; \
	  deskew) command="benches/run_deck benches/blocks/deskew_line.sp" ;; \
	  *) echo "wire-bench: BENCH must be one of $(WIRE_BENCHES)" >&2; exit 2 ;; \
	esac; \
	run=$(BUILD)/run/wire2-$(BENCH)-$(CORNER); \
	echo "wire-bench: $(BENCH) at $(CORNER) in $$run"; \
	EXTRACTED=$(BUILD)/extracted WIRE_SCALE=2 CORNER=$(CORNER) RUN=$$run $$command > $$run.txt 2> $$run.log \
	  || { tail -5 $$run.log; echo "wire-bench: $(BENCH) at $(CORNER) failed" >&2; exit 1; }; \
	cat $$run.txt

# Every bench at every corner, going on past a failure
wire-doubling: all extracted
	@failed=0; for bench in $(WIRE_BENCHES); do for corner in $(WIRE_CORNERS); do \
	  $(MAKE) --no-print-directory wire-bench BENCH=$$bench CORNER=$$corner || failed=1; \
	done; done; exit $$failed
