# Control logic: synthesis check, reset test and sequence testbench
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_BUILD := build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: rtl-synth rtl-reset rtl-test

rtl-synth: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -p 'read_slang $(LOGIC_RTL) --top mr_ctrl; synth -top mr_ctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR* t:$$sr; tee -o $(LOGIC_BUILD)/stat.txt stat'

rtl-reset: $(LOGIC_RTL) bench/logic/reset_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $(LOGIC_BUILD)/reset.vvp -s reset_tb bench/logic/reset_tb.sv $(LOGIC_RTL)
	$(VVP) -n $(LOGIC_BUILD)/reset.vvp | tee $(LOGIC_BUILD)/reset.log
	@grep -qx 'reset_unknown = 0' $(LOGIC_BUILD)/reset.log

rtl-test: $(LOGIC_RTL) tests/logic/seq_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $(LOGIC_BUILD)/seq.vvp -s seq_tb tests/logic/seq_tb.sv $(LOGIC_RTL)
	$(VVP) -n $(LOGIC_BUILD)/seq.vvp | tee $(LOGIC_BUILD)/seq.log
	@grep -qx 'failures = 0' $(LOGIC_BUILD)/seq.log
