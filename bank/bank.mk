# The 32-row bank outside CI, recorded in doc/bank.md

BANK_CORNERS := tt,ss,ff,nslow_pfast_cold,nfast_pslow_hot
BANK_JOBS ?= 5
BANK_RUNS := build/signoff/bank
BANK_CORNERS_COMMAND = signoff sim bank/bank.toml bank_slice bank_strobe --corner $(BANK_CORNERS) -j $(BANK_JOBS) --out $(BANK_RUNS)/corners
BANK_ARRAY_COMMAND = signoff sim bank/bank.toml bank_array --corner tt -j 1 --out $(BANK_RUNS)/array

.PHONY: bank

# The recorder reads each command's output as kept here: the command, a line for each run, and the
# exit status.
define bank_sim
	{ echo "$(2)"; $(2) 2>&1; echo "exit status $$?"; } | tee $(BANK_RUNS)/$(1).out
endef

# The whole bank (about 7 GB) runs after the corners, so that no more than BANK_JOBS simulations run
# at once. A failed run is recorded too, and make fails after the recorder.
bank: build
	@mkdir -p $(BANK_RUNS)
	@$(call bank_sim,corners,$(BANK_CORNERS_COMMAND))
	@$(call bank_sim,array,$(BANK_ARRAY_COMMAND))
	$(PYTHON) bank/record.py
