# make slow_partial's model decks found no resistor model

Seen: the first run of `make slow_partial` on the stopped slow-corner mod_dc runs failed in the model's first block deck with "Unable to find definition of model xrcm:res_rppd". The decks ran in build/slow_partial with the corner's lines taken from the run's deck, but the kit's compiled models (r3_cmc for rppd, the PSP 103 files) are loaded by the .spiceinit that signoff writes into its own spice/ folder, and ngspice reads that file only from the working directory or HOME. The sign-off's post step has it; a command started by make does not.

Fix: plasd2.partial copies the sign-off's spice/.spiceinit, found above the run folder, into each deck folder under build/slow_partial, and refuses a run folder with none above it. Both slow runs of the sign-off then gave their model density.

A related slip while wiring the command into `make signoff`: a recipe line that calls $(MAKE) runs even under `make -n`, and that line also held the sign-off loop, so `make -n signoff` started a whole sign-off. The recipe calls `python3 -m plasd2.partial` directly instead.
