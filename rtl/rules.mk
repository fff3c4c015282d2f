# Trim logic build

IVERILOG ?= iverilog
IVFLAGS  ?= -g2012 -Wall

.PHONY: rtl logic-test

rtl: build/rtl/trim_logic.vvp

# Build the whole logic with trim_logic as the only top module, as d_cosim needs
build/rtl/trim_logic.vvp: rtl/trim_logic.sv rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s trim_logic -o $@ $^

# Self-checking testbench and reset test; their figures are judged by signoff
logic-test:
	python3 benches/logic.py
