# First run for a newcomer, and the datasheet's curves

DEMO_ROW := $(BUILD)/extracted/dabtag_row.merged.spice
DEMO_COMMAND = signoff sim demo/demo.toml demo --corner $(1) --out build/demo/$(1)

# the array bench against supply, outside CI: four whole-array runs of 3.6 GB and some 37 CPU-minutes each
SWEEP_SUPPLIES ?= 1.6,1.7,1.8,1.95
SWEEP_JOBS ?= 4
SWEEP_COMMAND = signoff sim signoff/dabtag.toml array --corner tt --at vdd=$(SWEEP_SUPPLIES) -j $(SWEEP_JOBS) --out build/signoff/sweep

.PHONY: demo datasheet-curves supply-sweep demo-row

# The drawn row's extraction is made only when it is missing; `make extracted` remakes it.
demo-row:
	@test -f $(DEMO_ROW) || $(MAKE) extracted

# one run of demo/demo.sp at corner $(1), plotted into $(2)
define demo_run
	$(PYTHON) demo/demo_deck.py --check
	$(call DEMO_COMMAND,$(1))
	$(PYTHON) doc/plot_match_lines.py build/demo/$(1)/spec/demo/$(1) $(2) --command "$(call DEMO_COMMAND,$(1))"
endef

demo: demo-row
	$(call demo_run,tt,build/demo/match_lines_tt.png)

datasheet-curves: demo-row
	$(call demo_run,ss,doc/match_lines_ss.png)

# A failed run is recorded too, so the recorder runs whatever the sweep returned, and fails after it.
supply-sweep: demo-row $(BUILD)/cosim/array.vvp
	$(PYTHON) benches/decks.py --check
	-$(SWEEP_COMMAND)
	$(PYTHON) doc/plot_energy_delay.py build/signoff/sweep $(SWEEP_SUPPLIES) --command "$(SWEEP_COMMAND)"
