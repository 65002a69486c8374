# ==========================================================================
# Makefile - benches, sign-off and tests of plasd2
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/plasd2.toml
CORNER  ?= tt
BENCHES := mod_dc cal_polarity ota1_loop ota2_loop nr_loop int1_settle noise ktc \
           trim_sweep clock_phases comparator_delay

.PHONY: setup test signoff results clean $(BENCHES)

# --------------------------------------------------------------------------
# Set-up and tests
# --------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build

test: setup
	$(PYTHON) -m pytest -q tests

# --------------------------------------------------------------------------
# Sign-off and results
# --------------------------------------------------------------------------
signoff: setup
	signoff run $(CONFIG)

results:
	$(PYTHON) scripts/results_table.py build/signoff/plasd2 README.md

# --------------------------------------------------------------------------
# One bench at one corner (make ota1_loop CORNER=slow)
# --------------------------------------------------------------------------
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
