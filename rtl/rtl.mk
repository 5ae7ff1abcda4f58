IVERILOG ?= iverilog
VVP      ?= vvp

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/fintank_counter_pkg.sv rtl/fintank_counter.sv
CAL_SOURCES := $(RTL_SOURCES) rtl/fintank_prescaler.sv rtl/fintank_cal.sv
CAL_TABLE   := tests/cases/model_table_tt.txt

.PHONY: rtl rtl-test cal-test

rtl: $(RTL_BUILD)/fintank_count_probe.vvp

rtl-test: $(RTL_BUILD)/counter_tb.vvp cal-test
	$(VVP) -n $<

# the sweep driver needs a target list, so it is only built here
cal-test: $(RTL_BUILD)/cal_tb.vvp $(RTL_BUILD)/cal_reset_tb.vvp $(RTL_BUILD)/cal_sweep_tb.vvp
	$(VVP) -n $(RTL_BUILD)/cal_tb.vvp +table=$(CAL_TABLE)
	$(VVP) -n $(RTL_BUILD)/cal_reset_tb.vvp

# d_cosim takes the first root module it finds, so the probe is named as the only root
$(RTL_BUILD)/fintank_count_probe.vvp: $(RTL_SOURCES) rtl/fintank_count_probe.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s fintank_count_probe -o $@ $^

$(RTL_BUILD)/counter_tb.vvp: $(RTL_SOURCES) tests/rtl/counter_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s counter_tb -o $@ $^

$(RTL_BUILD)/cal_tb.vvp: $(CAL_SOURCES) benches/fintank_osc_table.sv tests/rtl/cal_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_tb -o $@ $^

$(RTL_BUILD)/cal_reset_tb.vvp: $(CAL_SOURCES) tests/rtl/cal_reset_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_reset_tb -o $@ $^

$(RTL_BUILD)/cal_sweep_tb.vvp: $(CAL_SOURCES) benches/fintank_osc_table.sv benches/cal_sweep_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_sweep_tb -o $@ $^

$(RTL_BUILD):
	mkdir -p $@
