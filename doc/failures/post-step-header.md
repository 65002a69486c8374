# mod_dc's post step found no corner header

The post step of mod_dc runs the model's block decks at the run's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. In a ten-cycle mod_dc run at tt the first of them stopped with "Could not find include file .../header.spice": signoff names that file in SIGNOFF_HEADER for a post step, but writes it only for command benches. cells.spice is there.

The post step now takes the corner's lines (models, seed, temperature and parameters) from the top of run.sp, the deck that signoff wrote for the same run, up to its `.include cells.spice`, into corner.spice, and uses header.spice whenever it exists. With that the same run printed model_density = 0.625 and density_delta = 0 in 63 CPU seconds.
