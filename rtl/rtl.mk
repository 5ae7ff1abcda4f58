IVERILOG ?= iverilog
VVP      ?= vvp

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/fintank_counter_pkg.sv rtl/fintank_counter.sv

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/fintank_count_probe.vvp

rtl-test: $(RTL_BUILD)/counter_tb.vvp
	$(VVP) -n $<

# d_cosim takes the first root module it finds, so the probe is named as the only root
$(RTL_BUILD)/fintank_count_probe.vvp: $(RTL_SOURCES) rtl/fintank_count_probe.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s fintank_count_probe -o $@ $^

$(RTL_BUILD)/counter_tb.vvp: $(RTL_SOURCES) tests/rtl/counter_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s counter_tb -o $@ $^

$(RTL_BUILD):
	mkdir -p $@
