# ==========================================================================
# Makefile - benches, sign-off and tests of plasd2
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/plasd2.toml
CORNER  ?= tt
BENCHES := mod_dc cal_polarity ota1_loop ota2_loop nr_loop int1_settle noise ktc \
           trim_sweep clock_phases comparator_delay

.PHONY: setup test signoff results layout clean $(BENCHES)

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
# Drawn first integrator (GDS in build/layout, picture in doc)
# --------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null > build/layout/magic.log 2>&1
	$(KLAYOUT_PYTHON) scripts/gds_extblock.py build/layout/*.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png

# --------------------------------------------------------------------------
# One bench at one corner (make ota1_loop CORNER=slow)
# --------------------------------------------------------------------------
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
