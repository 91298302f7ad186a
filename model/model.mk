# Python model of the match lines: block simulations, fit, rates against supply

MODEL_SUPPLIES := 1.60,1.65,1.70,1.75,1.80,1.85,1.90,1.95
MODEL_CORNERS := tt,ss,ff,nslow_pfast_cold,nfast_pslow_hot
MODEL_JOBS ?= 2

.PHONY: model-test model-rates

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py

# The model bench at every corner over the supply range, and at 1.60 V, -40 C with each corner's
# process for the speed word, outside CI. A failed run is recorded as such in model/rates.csv.
model-rates:
	-signoff sim signoff/dabtag.toml model --corner $(MODEL_CORNERS) --at vdd=$(MODEL_SUPPLIES) -j $(MODEL_JOBS) --out $(BUILD)/model/rates
	-signoff sim signoff/dabtag.toml model --corner tt,ff,nfast_pslow_hot --at vdd=1.60 --at temp=-40 -j $(MODEL_JOBS) --out $(BUILD)/model/test
	$(PYTHON) model/rates.py $(BUILD)/model/rates $(BUILD)/model/test model/rates.csv
	$(PYTHON) model/plot_rates.py model/rates.csv doc/model_rates.png
