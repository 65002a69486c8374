# The output averaging resistors loaded the OTA operating point

Cause: the CMFB sense level in ota1_loop, ota2_loop and trim_sweep is taken from the average of outp and outn through two equal rhigh resistors, each behind a 1e9 H inductor so that they carry no AC current. At DC they still sit across the outputs, and their resistance is below the output resistance of ota1. With 10 MOhm resistors gain_pos_db in ota1_loop fell by 0.003 dB at the typical corner. With 30 MOhm the DC gain of the operating point was still low enough to shrink the trimmed offset at code 0 from 20.7279 to 20.7256 mV, and the trim range by 0.011 %.

Fix: a DC current source (iavg) from outn to outp is set in the control block to the current that the resistors draw, so the OTA outputs carry no net DC load. The trim_sweep figures then agree with the controlled-source version within 0.4 uV at every corner.
