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
# judged from the printed lines, one for each row count
ctrl-bench: $(LOGIC_BUILD)/ctrl/dabtag_ctrl_tb.vvp $(LOGIC_BUILD)/ctrl/dabtag_ctrl_tb_rows32.vvp
	$(VVP) -n $(word 1,$^)
	$(VVP) -n $(word 2,$^)

$(LOGIC_BUILD)/ctrl/dabtag_ctrl_tb.vvp: $(CTRL_RTL) $(CTRL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_ctrl_tb -o $@ $^

$(LOGIC_BUILD)/ctrl/dabtag_ctrl_tb_rows32.vvp: $(CTRL_RTL) $(CTRL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_ctrl_tb -P dabtag_ctrl_tb.ROWS=32 -o $@ $^

# The reset test stops on a fatal error, so vvp exits non-zero, when its run does not reach every register
CTRL_RESET_BENCH := $(ROOT)/rtl/bench/reset/dabtag_ctrl_reset_tb.sv $(ROOT)/rtl/bench/cam_array_model.sv

ctrl-reset: $(LOGIC_BUILD)/ctrl/dabtag_ctrl_reset_tb.vvp $(LOGIC_BUILD)/ctrl/dabtag_ctrl_reset_tb_rows32.vvp
	$(VVP) -n $(word 1,$^)
	$(VVP) -n $(word 2,$^)

$(LOGIC_BUILD)/ctrl/dabtag_ctrl_reset_tb.vvp: $(CTRL_RTL) $(CTRL_RESET_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_ctrl_reset_tb -o $@ $^

$(LOGIC_BUILD)/ctrl/dabtag_ctrl_reset_tb_rows32.vvp: $(CTRL_RTL) $(CTRL_RESET_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_ctrl_reset_tb -P dabtag_ctrl_reset_tb.ROWS=32 -o $@ $^

# Rows of the controller that runs each bench program: 16 unless listed here. The bank's slice
# holds four rows of the bank, run by the 32-row controller, and the bank bench all 32.
CTRL_ROWS_bank_slice := 32
CTRL_ROWS_bank_array := 32
ctrl_rows = $(or $(CTRL_ROWS_$(1)),16)

# one simulation image for each bench program, with the program compiled in
cosim: $(COSIM_BUILDS)

.PRECIOUS: $(LOGIC_BUILD)/cosim/%.svh

$(LOGIC_BUILD)/cosim/%.svh: $(ROOT)/benches/programs/%.txt $(ROOT)/benches/cosim/program.py
	@mkdir -p $(@D)
	$(PYTHON) $(ROOT)/benches/cosim/program.py --rows $(call ctrl_rows,$*) $< $@

$(LOGIC_BUILD)/cosim/%.vvp: $(LOGIC_BUILD)/cosim/%.svh $(COSIM_SOURCES)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_cosim -P dabtag_cosim.ROWS=$(call ctrl_rows,$*) -DPROGRAM='"$<"' -o $@ $(COSIM_SOURCES)
