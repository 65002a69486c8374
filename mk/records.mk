# ==========================================================================
# records.mk - long model records and datasheet plots
# ==========================================================================
# Included from the Makefile, which sets PYTHON.
RECORDS   := build/records
PLOT_RUNS ?= build/signoff/plasd2/spec
SNDR_RUN  ?= $(PLOT_RUNS)/sndr/tt

.PHONY: sndr_sweep sndr_budget datasheet_plots

# --------------------------------------------------------------------------
# SNDR against amplitude in both modes, model and ideal loops (about four
# minutes on two cores)
# --------------------------------------------------------------------------
sndr_sweep:
	mkdir -p $(RECORDS)
	$(PYTHON) scripts/sndr_sweep.py $(SNDR_RUN)/parameters.json --order3 $(SNDR_RUN)/parameters_order3.json \
	    --csv $(RECORDS)/sndr_sweep.csv -j 2
	$(PYTHON) scripts/plots.py sweep $(RECORDS)/sndr_sweep.csv --png doc/sndr_sweep.png \
	    --run "model, parameters of $(SNDR_RUN); make sndr_sweep"

# --------------------------------------------------------------------------
# SNDR per impairment at every corner (about 3 minutes on two cores)
# --------------------------------------------------------------------------
sndr_budget:
	$(PYTHON) scripts/sndr_budget.py $(PLOT_RUNS)/sndr/tt $(PLOT_RUNS)/sndr/slow $(PLOT_RUNS)/sndr/fast -j 2

# --------------------------------------------------------------------------
# Datasheet plots from the bench runs of a sign-off folder
# --------------------------------------------------------------------------
# Needs sndr at tt, calibration at tt, ota1_loop at fast and noise at slow
# and 85 C in PLOT_RUNS, as make signoff leaves them.
datasheet_plots:
	$(PYTHON) scripts/plots.py spectrum $(SNDR_RUN) --run "model, $(SNDR_RUN)"
	$(PYTHON) scripts/plots.py spectrum $(SNDR_RUN) --order 3 --png doc/spectrum_order3.png \
	    --run "model, third-order mode, $(SNDR_RUN)"
	$(PYTHON) scripts/plots.py density doc/data/density_points.csv $(SNDR_RUN) \
	    --run "model, parameters of $(SNDR_RUN); transistor points in doc/data/density_points.csv"
	$(PYTHON) scripts/plots.py calibration $(PLOT_RUNS)/calibration/tt_sample_1 \
	    --run "model, $(PLOT_RUNS)/calibration/tt_sample_1"
	$(PYTHON) scripts/plots.py loop $(PLOT_RUNS)/ota1_loop/fast \
	    --run "ota1 extracted, $(PLOT_RUNS)/ota1_loop/fast"
	$(PYTHON) scripts/plots.py noise $(wildcard $(PLOT_RUNS)/noise/slow_temp_85*) \
	    --run "ota1 extracted, $(PLOT_RUNS)/noise, slow at 85 C"
	$(PYTHON) scripts/dec_plots.py response
	$(PYTHON) scripts/dec_plots.py spectrum $(SNDR_RUN) --run "model and integer decimator, $(SNDR_RUN)"
