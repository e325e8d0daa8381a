# Lane and slice logic: build, tests and checks

LOGIC_BUILD := build/logic
LOGIC_RTL   := rtl/prbs_gen.sv rtl/tx_gearbox.sv rtl/rx_gearbox.sv rtl/deskew_decoder.sv rtl/lane_logic.sv
SLICE_RTL   := rtl/prbs_gen.sv rtl/zcal_fsm.sv rtl/deskew_decoder.sv rtl/prbs_check.sv \
               rtl/track_loop.sv rtl/eye_trainer.sv rtl/word_align.sv rtl/tx_launch.sv \
               rtl/train_seq.sv rtl/regs.sv rtl/idle_ctrl.sv rtl/slice_logic.sv
TOP_RTL     := $(filter-out rtl/deskew_decoder.sv,$(SLICE_RTL)) rtl/rx_gearbox.sv rtl/tx_gearbox.sv rtl/slice_top.sv
LOGIC_UNITS := deskew_decoder prbs_check track_loop idle_ctrl slice
SLICE_CASES := normal zcal_open track_dead jitter
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys
VERILATOR   ?= verilator

# Icarus prints a "sorry" note for every constant select inside an always_comb;
# the process is then sensitive to the whole vector, which is harmless here.
IVERILOG_QUIET := 2>&1 | { grep -v ': sorry: constant selects' || true; }

.PHONY: logic test-logic lint-logic reset-test

# Compile the co-simulation model
logic: $(LOGIC_BUILD)/lane_logic.vvp

$(LOGIC_BUILD)/lane_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lane_logic -o $@ $(LOGIC_RTL)

# Run the unit tests, the reset test and the lint
test-logic: $(LOGIC_BUILD)/logic_tb.vvp $(LOGIC_UNITS:%=$(LOGIC_BUILD)/%_tb.vvp) reset-test lint-logic
	$(VVP) -n $(LOGIC_BUILD)/logic_tb.vvp
	@for unit in $(filter-out slice,$(LOGIC_UNITS)); do \
	  echo "test-logic: $$unit"; \
	  $(VVP) -n $(LOGIC_BUILD)/$${unit}_tb.vvp | tee $(LOGIC_BUILD)/$${unit}_tb.txt; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_BUILD)/$${unit}_tb.txt \
	    || { echo "test-logic: $$unit failed" >&2; exit 1; }; \
	done
	@for case in $(SLICE_CASES); do \
	  echo "test-logic: slice, $$case"; \
	  $(VVP) -n $(LOGIC_BUILD)/slice_tb.vvp +scenario=$$case | tee $(LOGIC_BUILD)/slice_$${case}.txt; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_BUILD)/slice_$${case}.txt \
	    || { echo "test-logic: slice $$case failed" >&2; exit 1; }; \
	done
	@grep -q '^reset_unknown_bits = 0$$' $(LOGIC_BUILD)/reset_test.txt \
	  || { echo "test-logic: outputs unknown after reset" >&2; exit 1; }
	@echo "test-logic: every logic test passed"

$(LOGIC_BUILD)/logic_tb.vvp: tests/logic/logic_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_tb -o $@ $^

$(LOGIC_BUILD)/deskew_decoder_tb.vvp: tests/logic/deskew_decoder_tb.sv rtl/deskew_decoder.sv
$(LOGIC_BUILD)/prbs_check_tb.vvp: tests/logic/prbs_check_tb.sv rtl/prbs_check.sv
$(LOGIC_BUILD)/track_loop_tb.vvp: tests/logic/track_loop_tb.sv rtl/track_loop.sv
$(LOGIC_BUILD)/idle_ctrl_tb.vvp: tests/logic/idle_ctrl_tb.sv rtl/idle_ctrl.sv
$(LOGIC_BUILD)/slice_tb.vvp: tests/logic/slice_tb.sv $(SLICE_RTL)

$(LOGIC_UNITS:%=$(LOGIC_BUILD)/%_tb.vvp):
	@mkdir -p $(@D)
	@rm -f $@
	$(IVERILOG) -g2012 -s $(notdir $(basename $@)) -o $@ $^ $(IVERILOG_QUIET)
	@test -s $@

# Run the slice logic through reset and count unknown outputs
# The figures are printed even when bits are unknown; the target fails only
# when a figure is missing or the simulation does not finish.
reset-test: $(LOGIC_BUILD)/reset_tb.vvp
	@echo "reset-test: running slice_logic through reset"
	@$(VVP) -n $< > $(LOGIC_BUILD)/reset_test.txt 2>&1 \
	  || { cat $(LOGIC_BUILD)/reset_test.txt; echo "reset-test: simulation failed" >&2; exit 1; }
	@cat $(LOGIC_BUILD)/reset_test.txt
	@grep -Eq '^reset_unknown_bits = [0-9]+$$' $(LOGIC_BUILD)/reset_test.txt \
	  && grep -Eq '^reset_checked_bits = [1-9][0-9]*$$' $(LOGIC_BUILD)/reset_test.txt \
	  || { echo "reset-test: a figure is missing" >&2; exit 1; }

$(LOGIC_BUILD)/reset_tb.vvp: tests/logic/reset_tb.sv $(SLICE_RTL)
	@mkdir -p $(@D)
	@rm -f $@
	$(IVERILOG) -g2012 -s reset_tb -o $@ $(SLICE_RTL) tests/logic/reset_tb.sv $(IVERILOG_QUIET)
	@test -s $@

# Lint the slice in Verilator, then synthesise it and the lane logic in Yosys
# read_slang turns an incomplete always_comb into a logic loop rather than a
# latch cell, so the check fails on a loop (check -assert) as well as on any
# latch cell.
LATCH_CELLS := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*

lint-logic:
	@mkdir -p $(LOGIC_BUILD)
	@echo "lint-logic: verilator lint of slice_top, with slice_logic"
	$(VERILATOR) --lint-only -Wall $(TOP_RTL) --top-module slice_top
	@echo "lint-logic: yosys synthesis of slice_top"
	$(YOSYS) -q -l $(LOGIC_BUILD)/lint_slice.log \
	  -p 'read_slang $(TOP_RTL); synth -top slice_top; check -assert; select -assert-none $(LATCH_CELLS); stat'
	@echo "lint-logic: yosys synthesis of lane_logic"
	$(YOSYS) -q -l $(LOGIC_BUILD)/lint_lane.log \
	  -p 'read_slang $(LOGIC_RTL); synth -top lane_logic; check -assert; select -assert-none $(LATCH_CELLS)'
	@echo "lint-logic: no latch in slice_top or lane_logic"
