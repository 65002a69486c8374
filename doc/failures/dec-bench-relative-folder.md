# dec_bench failed to compile in a relative run folder

Cause: dec_bench runs iverilog and vvp with the run folder as their working folder, but passed them the image path as it came in SIGNOFF_DIR. With a relative SIGNOFF_DIR, as when the bench is started by hand from the project root, iverilog looked for the image below the run folder a second time and stopped with "Code generator failure: -1". signoff passes an absolute folder, so its runs were not affected.

Fix: the bench resolves the run folder to an absolute path before it compiles. A relative SIGNOFF_DIR now gives the same figures as signoff's run (8 cases, 4,760 words, 0 failures).
