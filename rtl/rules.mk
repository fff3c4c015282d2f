# Trim logic build

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  ?= -g2012 -Wall

.PHONY: rtl logic-test

rtl: build/rtl/trim_search.vvp

# Build the search alone, so that d_cosim finds it as the only top module
build/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s trim_search -o $@ $<

build/tb/trim_search_tb.vvp: tb/trim_search_tb.sv rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s trim_search_tb -o $@ $^

logic-test: build/tb/trim_search_tb.vvp
	$(VVP) -n $<
