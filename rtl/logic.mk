# Controller testbench and co-simulation builds, included by the top Makefile

LOGIC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ROOT ?= $(LOGIC_HOME)

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

LOGIC_BUILD := $(ROOT)/build
CTRL_RTL := $(ROOT)/rtl/dabtag_ctrl.sv
CTRL_BENCH := $(wildcard $(ROOT)/rtl/bench/*.sv)

COSIM_SOURCES := $(ROOT)/benches/cosim/dabtag_cosim.sv $(ROOT)/benches/cosim/dabtag_host.sv $(CTRL_RTL)
COSIM_PROGRAMS := $(wildcard $(ROOT)/benches/programs/*.txt)
COSIM_BUILDS := $(patsubst $(ROOT)/benches/programs/%.txt,$(LOGIC_BUILD)/cosim/%.vvp,$(COSIM_PROGRAMS))

.PHONY: ctrl-bench ctrl-reset cosim

# vvp exits 0 once the bench has run, whatever it counted, so failures are
# judged from the printed line
ctrl-bench: $(LOGIC_BUILD)/ctrl/dabtag_ctrl_tb.vvp
	$(VVP) -n $<

$(LOGIC_BUILD)/ctrl/dabtag_ctrl_tb.vvp: $(CTRL_RTL) $(CTRL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_ctrl_tb -o $@ $^

# The reset test stops on a fatal error, so vvp exits non-zero, when its run does not reach every register
CTRL_RESET_BENCH := $(ROOT)/rtl/bench/reset/dabtag_ctrl_reset_tb.sv $(ROOT)/rtl/bench/cam_array_model.sv

ctrl-reset: $(LOGIC_BUILD)/ctrl/dabtag_ctrl_reset_tb.vvp
	$(VVP) -n $<

$(LOGIC_BUILD)/ctrl/dabtag_ctrl_reset_tb.vvp: $(CTRL_RTL) $(CTRL_RESET_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_ctrl_reset_tb -o $@ $^

# one simulation image for each bench program, with the program compiled in
cosim: $(COSIM_BUILDS)

.PRECIOUS: $(LOGIC_BUILD)/cosim/%.svh

$(LOGIC_BUILD)/cosim/%.svh: $(ROOT)/benches/programs/%.txt $(ROOT)/benches/cosim/program.py
	@mkdir -p $(@D)
	$(PYTHON) $(ROOT)/benches/cosim/program.py $< $@

$(LOGIC_BUILD)/cosim/%.vvp: $(LOGIC_BUILD)/cosim/%.svh $(COSIM_SOURCES)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_cosim -DPROGRAM='"$<"' -o $@ $(COSIM_SOURCES)
