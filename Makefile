# DABTAG build and test

ROOT := $(CURDIR)
BUILD := $(ROOT)/build
PYTHON ?= python3

.PHONY: all build generated stimulus layout extracted bank-state tables test signoff check pending times crossings skew-trim clean

all: build

include rtl/logic.mk
include model/model.mk
include demo/demo.mk
include bank/bank.mk

build: generated cosim stimulus layout bank-state

# Trim benches run in two passes: the controller's RTL launches the stimulus here, with MN
# and MT low, and replays the sampled MN and MT after each run (benches/searches.py).
REPLAYED := trim_mc trim_slice trim_nominal bank_slice bank_array
rows_trim_mc := 16
rows_trim_slice := 4
rows_trim_nominal := 4
rows_bank_slice := 4
rows_bank_array := 32

.SECONDARY: $(patsubst %,$(BUILD)/replay/%.vvp,$(REPLAYED))

stimulus: $(patsubst %,$(BUILD)/stimulus/%.sp,$(REPLAYED))

$(BUILD)/replay/%.vvp: $(BUILD)/cosim/%.svh benches/cosim/dabtag_replay.sv benches/cosim/dabtag_host.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dabtag_replay -P dabtag_replay.ROWS=$(call ctrl_rows,$*) -DPROGRAM='"$<"' -o $@ benches/cosim/dabtag_replay.sv benches/cosim/dabtag_host.sv $(CTRL_RTL)

$(BUILD)/stimulus/%.sp: $(BUILD)/replay/%.vvp benches/replay.py
	$(PYTHON) benches/replay.py $* $(rows_$*)

# committed files that scripts write must match their scripts; the decks name devices of the
# drawn row's extraction
generated: extracted
	$(PYTHON) cells/levels.py --check
	$(PYTHON) benches/decks.py --check
	$(PYTHON) benches/strobe_deck.py --check

# initial state of the bank's benches, named as in the bank row's extraction, under build/bank
bank-state: extracted
	$(PYTHON) benches/bank_deck.py

# GDS of the drawn blocks for signoff/dabtag_row.toml, under build/gds
layout:
	$(PYTHON) layout/draw_row.py

# C-only extraction of the drawn row and of the bank's row, under build/extracted, and the same with
# their parallel fingers merged (m = N), which the array, slice, strobe and write benches simulate
extracted: layout
	signoff extract signoff/dabtag_row.toml dabtag_row
	$(PYTHON) layout/merge_fingers.py build/extracted/dabtag_row.spice build/extracted/dabtag_row.merged.spice
	signoff extract signoff/dabtag_row.toml dabtag_row32
	$(PYTHON) layout/merge_fingers.py build/extracted/dabtag_row32.spice build/extracted/dabtag_row32.merged.spice

# regenerates the committed sizing tables (about 25 s)
tables:
	$(PYTHON) tables/generate.py

test: build
	$(PYTHON) -m pytest -q tests

# One simulation per core, but no more whole-array runs than the free memory holds: each holds up to
# RUN_MB (MiB), almost all of it the kit's model cards, which ngspice keeps for every device instance.
# On the drawn row's extraction with its parallel fingers merged a whole-array run holds 3590 MiB
# resident (ngspice prints 3673 MB), so 3700 leaves 3% and gives six runs at once from 22.7 GiB free.
RUN_MB ?= 3700
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) -v run=$(RUN_MB) \
	'/^MemAvailable:/ { jobs = int(($$2 / 1024 - 1024) / run); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

# every configuration under signoff/, each run whole; a failed one does not stop the others
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@echo "signoff: $(SIGNOFF_JOBS) simulations at a time"
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(SIGNOFF_JOBS)"; \
		signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; exit $$status

# Each block's shortest bench at the crossings of the ranges, outside CI; failures are recorded too.
crossings: build
	-signoff run crossings/crossings.toml -j $(SIGNOFF_JOBS)
	$(PYTHON) crossings/record.py

# trim_mc under mismatch at both skew corners, two samples each, outside CI; recorded in
# doc/skew_trim.md with the revision that made it, failures too
skew-trim: build
	-signoff sim signoff/dabtag.toml trim_mc --corner nslow_pfast_cold,nfast_pslow_hot --samples 2 -j $(SIGNOFF_JOBS) --out build/signoff/skew_trim
	$(PYTHON) crossings/record.py skew_trim

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

times:
	@$(PYTHON) benches/run_times.py build/signoff/dabtag/spec
	@echo
	@echo "The 32-row bank (signoff/dabtag_bank32.toml):"
	@$(PYTHON) benches/run_times.py build/signoff/dabtag_bank32/spec

check: test signoff

clean:
	rm -rf $(BUILD)
