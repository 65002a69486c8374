.. ==========================================================================
.. design_review.rst - review of the plasd2 plan and its cover
.. ==========================================================================

=======================
plasd2 design review
=======================

1. Scope
========

The plan of the modulator was read against the specification before any
circuit was drawn. Each finding below names the case that fails, how serious
it is, the change made to the plan and the test or run that covers it. The
last column says whether that test exists in the project yet. Findings R1 to
R10 come from the first review of the plan. S1 comes from a second reading of
the plan and the specification. R11 to R19 come from the review of the first
whole circuit and of the plan for the drawn first integrator. R20 to R22 and
R29 come from the review of the corners, layout, model and logic work. R23
to R28 come from the review of the decimator's plan. R30 to R34 come from
the review of the third-order plan, and R35 to R37 from the review of the
landings that closed the specification and built the decimator. R35, R36
and the layout part of R37 belong to the drawing work that follows, and
stand open.

2. Findings
===========

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - test exists
   * - R1
     - Cc blocks DC, so an open-loop nramp integrated its own offset and the
       summing-node offset on the 9 pF node toward a rail, and the sampled
       noise rose above plain sampling.
     - serious
     - nramp's inputs and outputs are reset to VCM during pr (phi2 and p1b),
       and it senses only while ps is high.
     - nr_excursion (9 pF node excursion at pz under mismatch, each cycle
       starting from the reset), mod_dc from power-up
     - yes
   * - R2
     - With a1 = 0.5 the first integrator swung 0.8 V per side at -3 dBFS,
       where the OTA gain fell to 46 dB.
     - serious
     - a1 = b1 = 0.25 (Ci1 = 4 pF), separate Cd2 in the second integrator,
       model gain taken from a DC sweep against output.
     - ota1_loop prints the gain at +-0.5 V per side, sndr prints the peak
       swing of int1 and int2 per side and takes ota1's and ota2's gain
       against output from a DC sweep in their loops (ota1_transfer,
       ota2_transfer)
     - yes
   * - R3
     - Keeping the smaller signed sum after the search always kept the
       negative one, and code 63 wrapped to 0 as its neighbour.
     - serious
     - Compare magnitudes, keep the lower code on a tie, clamp the neighbour
       at 63, 24-bit signed sums.
     - logic_bench cases at 0.1 and 0.9 LSB, offsets beyond both ends, a
       higher code lowering the density; the RTL search replayed against
       the Python search (test_logic_replay); a planted fault that compares
       signed sums
     - yes
   * - R4
     - Non-overlap gaps from delay-cell chains needed about 130 cells and
       would not fit the CPU time of the whole-circuit run.
     - serious
     - Gaps and p1b from RC delays (rppd into cap_cmim) with one gate each.
     - mod_dc prints its CPU seconds, clock_phases prints the gaps
     - yes; the 10-minute target is missed (44 to 83 CPU minutes per run,
       see the failure note on the whole-circuit timestep)
   * - R5
     - nramp's flicker noise needed input devices so large that their
       capacitance doubled the flicker terms.
     - serious
     - nramp is one pair, chopped at the clock rate, with small inputs.
     - noise itemises each term at 85 C, ktc runs with the chopper toggling
     - yes
   * - R6
     - With a fixed trim current, gm1 moving over the corners breaks either
       the range or the LSB of the trim.
     - minor
     - The trim unit current comes from a replica of the ota1 pair driven by
       a fixed fraction of the references.
     - trim_sweep prints LSB and range per corner, calibration per seed
       (rows offset_before and trim_step, 20 samples at each corner), and
       the model's search on each seed's offsets (row offset, residual_mv)
     - yes
   * - R7
     - At Cc = 0.25 pF the noise reduction over both phases sat just below
       2 dB.
     - minor
     - Cc = 0.125 pF (two units in series), ktc reports both figures.
     - ktc (reduction_db, total_reduction_db)
     - yes
   * - R8
     - Quantization noise alone capped the SNDR near 83 dB.
     - minor
     - Reference of R10, margin stated in the budget, stretch row printed.
     - sndr prints the ideal-loop figure beside the modelled one
     - yes
   * - R9
     - A change of cal_short inside phi1 stepped the top plates while the
       noise-reduction loop was closed.
     - minor
     - cal_short is retimed on the falling clock edge.
     - clock_phases toggles cal_short and checks its retimed edges
     - yes
   * - R10
     - A 1 V reference overloaded the loop at full scale.
     - serious
     - 1.25 V differential reference, full scale at densities 0.1 to 0.9.
     - model density and integrator peaks at +-1.0 of full scale (sndr
       prints them), a crossing run at +-0.9
     - yes
   * - S1
     - Nothing at transistor level exercised the trim direction or the input
       short. Crossed trim wires would pass mod_dc at code 32 and drive the
       search to code 63, and a dead short would null the user's signal.
     - serious
     - The whole circuit is run with cal_short high and 0.3 of full scale at
       its input, at trim code 0 and then 63.
     - cal_polarity (rows input_short and trim_polarity, configuration
       plasd2_cal)
     - yes
   * - R11
     - The whole-circuit transient stopped with a timestep too small (slow
       corner, xin = -0.3, at 47 us) and cost 44 to 83 CPU minutes per run.
     - serious
     - The stop is a NaN reached by unbounded Newton iterates of the kit's
       PSP Verilog-A (R20), and ngspice's OSDI path retries from the
       iterate that held it. Trapezoidal integration
       and backward Euler were tried and stop as well. No fix inside the
       project; the decks keep gear at reltol 1e-4. The reproducer is make
       timestep_repro. The drawn leaves are simulated with the fingers of
       each transistor joined, which cut the CPU by a third at tt, and KLU
       solves in place of Sparse 1.3, which cut another tenth. The tt and
       fast runs took 51 to 57 CPU minutes in CI (aim 20 and 40), and
       both slow runs stopped later
       than with Sparse (375.2 us and 242.4 us).
     - mod_dc and cal_polarity print cpu_s; density at every corner
     - reproducer yes, fix open
   * - R12
     - nramp's loop gain of about 14 dB gave no noise reduction at the slow
       corner.
     - serious
     - nramp's input pair is cascoded, which raises its open-loop gain to
       55 to 64 dB. The sampling-phase reduction on the joined extraction
       is 3.12 dB at tt and 4.26 dB at fast, but 1.08 dB at slow, so the
       fix holds at two corners of three (R21, R22).
     - ktc_reduction at tt, ktc at slow and fast in the crossing record
     - yes, slow corner open
   * - R13
     - Nothing set nramp's output common mode while it sensed.
     - serious
     - A common-mode loop of two long NMOS pairs compares each 9 pF node with
       VCM and sets both loads while nramp senses.
     - nr_excursion, 20 samples at slow and fast, against the 400 mV linear
       range that nr_loop's DC sweep shows
     - yes
   * - R14
     - ota1's output common mode sat 50 to 90 mV above VCM.
     - minor
     - Margin shown at the top of the swing.
     - ota1_loop gain, the +-0.9 full-scale crossing run (make
       mod_fullscale)
     - yes: at tt both runs finished with density errors of 0.016 and
       0.0006, int1 at most 626 mV above VCM, and the step from full scale
       back to 0.3 recovered at once (crossing record)
   * - R15
     - A separate agreement bench would double the whole-circuit runs.
     - minor
     - The agreement row reads mod_dc.density_delta.
     - mod_dc post step
     - yes at tt and fast; the slow-corner runs stop before their bit
       stream is read (R11), and make slow_partial compares the model with
       the transistors over the cycles that finished (R20)
   * - R16
     - Samples and faults multiplied the CI time past its limit.
     - serious
     - Calibration seeds use operating points only, faults aim at short rows,
       configurations run side by side in CI, and the whole-circuit
       calibration-path run has a configuration of its own so that it starts
       at once.
     - CI wall time in each closing note
     - yes
   * - R17
     - A model failure in mod_dc's post step could take the density rows.
     - serious
     - density_error, power_uw and cpu_s are printed before any model figure,
       and a failed block deck of the model loses only density_delta.
     - mod_dc at every corner
     - yes
   * - R18
     - The analog configuration of int1 could not find its bench's blocks.
     - minor
     - int1_settle carries only int1, with sampler2, trimdac and bias included
       as schematics and phases from bench sources.
     - signoff run on int1.toml
     - yes
   * - R19
     - A common-mode loop added to nramp would have no stability row.
     - minor
     - nr_loop prints the phase margin of nramp's common-mode loop at every
       corner.
     - nr_loop (row nr_cm_stability)
     - yes
   * - R20
     - The slow-corner whole-circuit runs stop 38 ns after a falling clock
       edge, where p2 rises, at 375.2 us (xin = +0.3) and 242.4 us
       (xin = -0.3).
     - serious
     - The cause is in the simulator and the kit's model, not the circuit.
       The PSP 103.6 Verilog-A has no voltage limiting, so within that step
       Newton iterates put nramp's chopper gates near 800 V and int2 far
       beyond before a NaN. No circuit or integration setting is changed
       for it. The slow-corner density and agreement rows stand open with
       'tool:' reasons, and make slow_partial prints the same runs' figures
       over the counted cycles that finished, against the ideal loop and
       the model over those cycles.
     - make slow_partial, run by CI after the sign-off (it fails when a run
       can't be read or the partial density error exceeds 0.03); make
       timestep_repro
     - yes
   * - R21
     - The noise reduction held only weakly at the cold corner: 0.85 dB of
       sampling-phase reduction at slow against 3.36 dB at tt and 4.88 dB
       at fast on the schematic, with a residual that did not scale with
       kT.
     - serious
     - A budget per source at tt showed the bench's ps switch noise setting
       60 of the 68 uV residual. Its source has no resistance toward the
       nrip wiring and the nramp input, so the 30 ps grid, not kT/C, set
       its size. The ps noise has a 1 ns grid of its own, and the
       extraction gives 3.12, 1.08 and 4.26 dB at tt, slow and fast. The
       residual is then 38 to 40 uV at every corner, set by the input leg.
       A third attempt (copies of the deck with one change each) found
       that term to be the input switch's noise reaching Cs1 through the
       Cs1-to-Cc divider, within about 25 % of kT Cc/Cs1^2 once the
       extracted bottom-plate-to-cx coupling is added to Cc: a term of the
       technique that only a smaller Cc lowers. A fourth attempt halved Cc
       and redrew it: ktc gave 4.46 dB at tt (slow and fast stopped at
       their first time step), but nr_excursion on the extraction reached
       580.9 mV against its 400 mV at fast, so the drawn Cc stays at
       0.125 pF. The slow corner stays open with 1.08 dB, its best figure
       after four recorded attempts.
     - ktc_reduction at tt (CI), ktc at slow and fast in the crossing
       record, failure note on the slow-corner ktc reduction
     - yes, slow corner open
   * - R22
     - The noise-reduction figure had no value on the drawn core, because
       ktc stopped at its first time step on the joined extraction.
     - minor
     - 10 fF on every net (cshunt), as in the whole-circuit decks, lets the
       bench run to its end on the extraction in about 34 CPU minutes. It
       adds 1 % to each plate of Cs1 and takes 2 % off Cc. The schematics
       now stop at the first step with and without it, cause not found.
     - ktc at tt (row ktc_reduction)
     - yes
   * - R23
     - An input beyond full scale wrapped to a large negative word: an
       all-ones stream drives the comb one bit beyond N log2(R) + 1 bits
       and the word one beyond the largest 20-bit value, and the FIR
       overshoots a step by 6.4 %.
     - serious
     - Comb registers of 22 bits for the fourth-order comb (its full
       +-2^20 range), comb samples and words rounded half away from zero,
       two guard bits in the 36-bit FIR accumulator, and the word
       saturated to +-(2^19 - 1).
     - dec_bench cases dec_case_overrange (loop at +-1.4 V, 8,000 ones
       and 8,000 zeros) and dec_case_step (steps to +-0.95 of the
       reference), word for word against the integer model; pytest
       test_full_scale_stream_saturates_without_wrapping; the planted
       fault plasd2_dec_comb_width (21-bit comb registers) fails dec_bench
     - yes
   * - R24
     - A single 4 kS/s word missed 78 dB with a stopband from 3 kHz,
       because the shaped noise between 1 and 3 kHz stayed in the words.
     - serious
     - A 63-tap droop-correcting FIR by 2, flat to 1 kHz within 0.007 dB
       and 64.1 dB down from 1.5 kHz, computed from its coefficients.
     - sndr (row word_single_sndr at tt, slow and fast)
     - yes
   * - R25
     - Stale words were flagged valid right after calibration, because the
       filters filled long before cal_done rose.
     - serious
     - The fill count restarts at the edge that first sees cal_done
       changed and at the edge where the synchronised mode changes, and
       word_valid stays low until a word's 63 samples hold only bits
       taken from then on (word 32 after reset, about 33 words after a
       restart) and while cal_done is low. A restart one edge after
       cal_done, as first planned, still let one stale word through on
       the edge where plasd2_cal raises cal_done (failure note on the
       stale word at cal_done).
     - dec_bench cases dec_case_short (cal_done first seen at edge
       29,376, as plasd2_cal raises it), dec_case_tone, dec_case_mode and
       dec_case_average; pytest tests of every phase of cal_done within a
       word
     - yes
   * - R26
     - The decimator did not fit the controller's floorplan.
     - minor
     - The fourth-order comb, the 63 taps and the 64-entry sample buffer
       synthesise to about 176,400 um2 with 1,531 flip-flops, twice the
       rough estimate, so the logic top plasd2_logic has a core of 580 um
       square (0.53 filled at synthesis and 0.53 routed, CI run of commit
       8f46d11).
     - logic_flow (cell_area_um2, core_area_um2)
     - yes
   * - R27
     - A bench expecting the words to match the stream would have failed
       a correct droop-correcting filter. A third-order comb also let the
       shaped noise near 7 kHz fold into the band, 0.44 dB of loss on the
       ideal loop.
     - minor
     - The words' in-band SNDR is judged against the stream's on the same
       record, skipping the start-up, within 0.5 dB. A fourth-order comb
       takes the loss on the ideal loop to 0.13 dB.
     - sndr (row word_sndr_loss at tt, slow and fast)
     - yes
   * - R28
     - A new sample arrives in the middle of each FIR sweep, so a
       shifting delay line would hand half the taps a sample one step too
       new.
     - minor
     - A circular buffer of 64 entries for the 63 taps, with the read
       pointer latched at the start of each sweep.
     - dec_bench, every word of the six cases against the integer model
     - yes
   * - R29
     - ota1_loop read a flat, negative-real loop gain of 73.3 dB at 10 Hz
       that turned toward -90 deg near 2 kHz, 20 dB below ota1's gain
       times the feedback factor.
     - minor
     - The bench's DC-setting network is not the cause (inductors 1000
       times larger move the reading by 0.6 dB at 10 Hz). The probe opens
       the main loop but not ota1's own couplings from its outputs to its
       gates: the pair's gate-drain capacitance to the folding nodes and,
       on the extraction, 3.0 fF from inn and 0.6 fF from inp to the
       refresh plate crnt, which p2 ties to outn, whose positive part gives
       the right-half-plane pole. ota1_loop prints loop_band_khz, from
       which the loop gain over ota1's gain stays within 0.5 dB and 3 deg
       of its 1 MHz value, and the plot starts there. Below it the loop
       gain is ota1's gain times the feedback factor of 0.61.
     - ota1_loop (loop_band_khz, ota1_phase_margin), scripts/plots.py loop,
       which recomputes the band and refuses a run that disagrees, and its
       tests
     - yes
   * - R30
     - The third-order range was overstated from noiseless runs: with b3 =
       0.125 and 163 uV rms of noise per sample a DC input of 0.80 V lost
       stability in 2 of 4 records of 2^18 cycles and a -1.9 dBFS sine in
       1 of 6.
     - serious
     - b3 = a3 = 0.25, with every sampling capacitor also its
       integrator's DAC capacitor (Cs2 for int2, Cs3 for int3). The range
       is -2 dBFS and +-0.8 V, and ota1_transfer and ota2_transfer sweep
       the gain against output to +-0.8 V per side at every corner; the
       model takes its gain tables and clip levels from them.
     - sndr (rows sndr_order3, word_sndr_loss_order3,
       word_single_sndr_order3 at tt, slow and fast), tests/test_model3.py
     - yes
   * - R31
     - A run-length overload detector missed the saturated limit cycle of
       the b3 = 0.125 loop, which read 0.35 V for 0.5 V after overload
       indefinitely.
     - serious
     - b3 = a3 removes the limit cycle, so the loop has no reset switch and
       no overload detector and recovers through the amplifiers' own
       clipping, which the model takes from the transfer decks.
     - sndr (row overload_recovery_order3: 1.3 V for 10,000 cycles, then
       0.5 V), tests/test_model3.py, make mod_recover3 outside CI
     - yes
   * - R32
     - The third-order mode ran on transistors at tt only, and three more
       160-cycle runs would end CI near its hard limit.
     - serious
     - mod_dc3 (mod_dc's deck with order high) at tt, slow and fast, one
       input (xin = +0.5), 32 settling and 64 counted cycles, judged
       against the ideal third-order loop over the same cycles, in a
       configuration of its own so that CI starts the three runs at once.
     - plasd2_order3 (rows density_order3, agreement_order3,
       power_order3); CI wall time in the open items
     - yes
   * - R33
     - The decision could reach Cs2's reference switches after int2's
       phase starts, so that ota2 takes an extra 0.625 V step.
     - minor
     - ota2 stays on int3 until an RC tap after the rising edge, and int2's
       reference follows the comparator's own latch outputs q and qb at
       VDDA, with no gate or level shifter in between.
     - clock_phases with order high (row decision_margin_order3, at least
       50 ns at every corner)
     - yes
   * - R34
     - The plan called the second-order mode unchanged in every device,
       but the switches that the third-order mode needs stay in the netlist
       in both modes.
     - minor
     - Every second-order row is judged again on the new netlist. ota2_loop
       keeps the hand-over switches in series with Ci2 in its
       second-order configuration.
     - the whole sign-off
     - yes
   * - R35
     - The drawn first integrator's wiring triples the 9 pF nodes'
       excursion (308.9 mV on the extraction at fast against 92.1 mV on the
       schematic) and blocks the halved Cc that would lift the cold-corner
       noise reduction.
     - serious
     - Open: trace the coupling that sets the excursion and redraw
       sampler1's wiring, then try the halved Cc again.
     - nr_excursion on the extraction, ktc at slow and fast (drawing work)
     - no
   * - R36
     - ota1's inputs see an unequal coupling to a CMFB refresh plate (2.99
       fF from inn and 0.59 fF from inp to crnt).
     - minor
     - Open: route the CMFB plates symmetrically about the pair's axis.
     - ota1_loop on the extraction (drawing work)
     - no
   * - R37
     - int1_settle stepped its input in the middle of phi2, so on the
       extraction the settling row timed a 5.4 mV coupling from the input
       (bottom plate bpn to vinn, 21.7 fF), not the integrator.
     - serious
     - int1_settle steps its input 5 ns after the rising edge, while p1 and
       p2 are both low, and prints the output's move at an input edge in
       phi2 as feedthrough_pct in a cycle of its own. The layout repair
       that removes the coupling is open for the drawing work.
     - int1_settle in the models configuration (both orders) and in int1
       (settle_ns, feedthrough_pct at tt, slow and fast)
     - bench yes, layout no
   * - R38
     - At the end of phi2 p2p and p2n fall before p2, so the DAC phase edge
       couples into Cs1's top plate and the offset before trim leaves
       ±16 mV.
     - minor
     - Open: let p2 fall first.
     - no bench yet
     - no
