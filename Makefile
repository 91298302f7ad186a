# DABTAG build and test

ROOT := $(CURDIR)
BUILD := $(ROOT)/build
PYTHON ?= python3
CONFIG := signoff/dabtag.toml

.PHONY: all build generated tables test signoff check pending times clean

all: build

include rtl/logic.mk

build: generated cosim

# committed files that scripts write must match their scripts
generated:
	$(PYTHON) cells/levels.py --check
	$(PYTHON) benches/decks.py --check
	$(PYTHON) benches/strobe_deck.py --check

# regenerates the committed sizing tables (about 25 s)
tables:
	$(PYTHON) tables/generate.py

test: build
	$(PYTHON) -m pytest -q tests

# A whole-array run holds about 3.7 GB, almost all of it the kit's model cards copied into every
# device instance, so at most five runs share the machine's 24 GB.
SIGNOFF_JOBS ?= 5

signoff: build
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

times:
	@$(PYTHON) benches/run_times.py build/signoff/dabtag/spec

check: test signoff

clean:
	rm -rf $(BUILD)
