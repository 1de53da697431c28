IVERILOG ?= iverilog
VVP ?= vvp
BUILD ?= ../build/tb
RTL_DIR ?= ../rtl
RTL := $(addprefix $(RTL_DIR)/,letnull_pkg.sv letnull_prbs7.sv letnull_phase_counter.sv letnull_vote.sv \
	letnull_pd.sv letnull_capture.sv letnull_search.sv letnull_wire.sv letnull_word_align.sv \
	letnull_sequencer.sv letnull_regs.sv letnull_top.sv)
UNITS := pd vote phase_counter prbs7 search

.PHONY: reset units system $(UNITS:%=unit-%)

# Icarus prints a "sorry" line for every constant bit select in an always_comb block,
# so the compiler's messages go to a log that is shown only when the build fails.
$(BUILD)/%.vvp: %_tb.sv $(RTL)
	@mkdir -p $(BUILD)
	@$(IVERILOG) -g2012 -o $@ $(RTL) $< > $(BUILD)/$*.log 2>&1 || { cat $(BUILD)/$*.log; rm -f $@; exit 1; }

reset: $(BUILD)/reset.vvp
	@$(VVP) -n $< | tee $(BUILD)/reset.out | grep -v '^VCD' ; \
	grep -q '^output_bits = ' $(BUILD)/reset.out

units: $(UNITS:%=unit-%)

$(UNITS:%=unit-%): unit-%: $(BUILD)/%.vvp
	@$(VVP) -n $< | tee $(BUILD)/$*.out ; \
	grep -q '^failures = 0$$' $(BUILD)/$*.out

# Training of a near die against a far die through a behavioural front end, one case
# per run, for example ARGS="+far_delay=7 +beyond=0".
system: $(BUILD)/system.vvp
	@$(VVP) -n $< $(ARGS) | tee $(BUILD)/system.out | grep -v '^VCD' ; \
	grep -q '^trained = 1$$' $(BUILD)/system.out
