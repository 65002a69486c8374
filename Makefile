# ==========================================================================
# Makefile - benches, sign-off and tests of plasd2
# ==========================================================================
PYTHON  ?= python3
CONFIG  := signoff/plasd2.toml
CAL_CONFIG := signoff/plasd2_cal.toml
ORDER3_CONFIG := signoff/plasd2_order3.toml
CORNER  ?= tt
BENCHES := mod_dc ota1_loop ota2_loop nr_loop int1_settle int2_step3 noise ktc \
           trim_sweep clock_phases comparator_delay sndr
LOGIC   := logic_bench logic_flow dec_bench

CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS := fast_hot_low,slow_bcs,fast_wcs
CROSSING_BENCHES := ota1_loop ota2_loop nr_excursion int1_settle int2_step3 comparator_delay \
                    clock_phases trim_sweep
SAMPLES          ?= 20

.PHONY: setup test signoff results layout extracted timestep_repro clean $(BENCHES) $(LOGIC) cal_polarity calibration \
        comparator_offset crossings mod_fullscale mod_recover mod_recover3 mod_dc3 slow_partial

include mk/records.mk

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
signoff: setup extracted
	status=0; for config in $(CONFIG) $(CAL_CONFIG) $(ORDER3_CONFIG) signoff/int1.toml; do \
	    signoff run $$config || status=1; done; \
	$(PYTHON) -m plasd2.partial $(SLOW_RUNS) || status=1; exit $$status

# The slow-corner mod_dc runs stop in ngspice before their end (design review
# R20) and signoff then runs no post step, so this prints their figures over
# the counted cycles that finished. It feeds no row; CI runs it after the
# sign-off.
SLOW_RUNS ?= build/signoff/plasd2/spec/mod_dc/slow_xin_0.3 \
             build/signoff/plasd2/spec/mod_dc/slow_xin_-0.3 \
             build/signoff/plasd2_order3/spec/mod_dc3/slow_counted_64_order_1_xin_0.5

slow_partial:
	$(PYTHON) -m plasd2.partial $(SLOW_RUNS)

results:
	$(PYTHON) scripts/results_table.py build/signoff/plasd2 build/signoff/plasd2_cal \
	    build/signoff/plasd2_order3 build/signoff/int1 README.md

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

# The drawn leaves as the models configuration simulates them: Magic's
# extraction with the fingers of each transistor joined (scripts/join_fingers.py)
extracted: layout
	signoff extract signoff/int1.toml ota1 sampler1 nramp --to build/extracted/magic
	$(PYTHON) scripts/join_fingers.py build/extracted/magic/ota1.spice \
	    build/extracted/magic/sampler1.spice build/extracted/magic/nramp.spice \
	    --to build/extracted/joined

# --------------------------------------------------------------------------
# One bench at one corner (make ota1_loop CORNER=slow)
# --------------------------------------------------------------------------
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

cal_polarity:
	signoff sim $(CAL_CONFIG) $@ --corner tt

# The third-order whole-circuit run as its rows set it
mod_dc3:
	signoff sim $(ORDER3_CONFIG) $@ --corner $(CORNER) --at xin=0.5 --at order=1 --at counted=64

# Logic: the Icarus testbenches and the OpenROAD flow
$(LOGIC):
	signoff sim $(CONFIG) $@

# --------------------------------------------------------------------------
# Mismatch runs with fixed seeds, two at a time
# --------------------------------------------------------------------------
calibration:
	signoff sim $(CONFIG) calibration --corner tt,slow,fast --samples $(SAMPLES) -j 2

comparator_offset:
	signoff sim $(CONFIG) comparator_offset --corner $(CORNER) --samples $(SAMPLES) -j 2

# --------------------------------------------------------------------------
# Crossing runs, outside CI
# --------------------------------------------------------------------------
# Each block's shortest bench once at every crossing corner, and ktc at the
# locked slow and fast corners. A failing bench does not stop the others.
crossings:
	-for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j 2 \
	    --out build/signoff/crossings.$$bench; \
	done
	-signoff sim $(CROSSINGS) ktc --corner slow,fast -j 2 --out build/signoff/crossings.ktc

# Whole-circuit runs at the typical corner, 45 CPU minutes or more each
mod_fullscale:
	signoff sim $(CROSSINGS) mod_fullscale --corner tt --at xin=-0.9,0.9 -j 2

mod_recover:
	signoff sim $(CROSSINGS) mod_recover --corner tt

mod_recover3:
	signoff sim $(CROSSINGS) mod_recover3 --corner tt

# --------------------------------------------------------------------------
# Whole-circuit stop at reltol 1e-3 (ten cycles, stops within them)
# --------------------------------------------------------------------------
timestep_repro:
	signoff sim $(CONFIG) mod_dc --corner tt --at xin=0.3 --at settle=2 \
	    --at counted=8 --at reltol_run=1e-3 --out build/timestep_repro

clean:
	rm -rf build
