.. ==========================================================================
.. crossings.rst - block figures at the crossing corners
.. ==========================================================================

===========================
plasd2 crossing corners
===========================

1. Corners
==========

The locked corners move transistors, passives and supplies together. The
crossing corners below pull them apart, and are defined in
crossings/crossings.toml on top of the sign-off configuration. They run
outside CI with ``make crossings``. The table below lists them beside the
locked corners.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 10 12 30

   * - corner
     - MOS
     - VDDA (V)
     - VDDD (V)
     - T (C)
     - res, cap, hbt
     - purpose
   * - tt
     - tt
     - 3.3
     - 1.20
     - 27
     - typ
     - locked
   * - slow
     - ss
     - 3.0
     - 1.08
     - -40
     - wcs
     - locked, slow and cold
   * - fast
     - ff
     - 3.6
     - 1.32
     - 85
     - bcs
     - locked
   * - fast_hot_low
     - ff
     - 3.0
     - 1.08
     - 85
     - bcs
     - fast and hot transistors at the low supplies
   * - slow_bcs
     - ss
     - 3.0
     - 1.08
     - -40
     - bcs
     - slow transistors with fast passives
   * - fast_wcs
     - ff
     - 3.6
     - 1.32
     - 85
     - wcs
     - fast transistors with slow passives

Each block's shortest bench was run once at every crossing corner with
``signoff sim crossings/crossings.toml BENCH --corner
fast_hot_low,slow_bcs,fast_wcs -j 1``. Every figure below is from the
schematic. No block failed at a crossing corner.

2. First integrator
===================

The figures of ota1_loop (ota1 in its phi2 loop) are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - limit
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - DC gain (dB)
     - >= 66
     - 94.66
     - 94.80
     - 94.71
   * - gain at +-0.5 V per side (dB)
     -
     - 92.84
     - 93.93
     - 93.43
   * - unity-gain frequency (MHz)
     -
     - 10.65
     - 13.92
     - 9.84
   * - phase margin (deg)
     - >= 55
     - 83.0
     - 82.5
     - 83.3
   * - common-mode phase margin (deg)
     - >= 45
     - 87.1
     - 87.5
     - 87.0
   * - power (uW)
     -
     - 261.0
     - 250.8
     - 312.4

The settling of int1 after its largest step (562.2 mV differential, from p2
rising to within 0.05 % of its own final value) is given below for the
crossing and the locked corners. The bench carries int1 with sampler2,
trimdac at code 32 and bias, driven by phase sources with the clock
generator's gaps at the typical corner (10 ns gaps, 40 ns p1b). The locked
corners were run with ``signoff sim signoff/plasd2.toml int1_settle --corner
CORNER``, and the typical corner gives the same 189.57 ns from
``signoff/int1.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - figure
     - tt
     - slow
     - fast
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - settle_ns (limit 1500)
     - 189.6
     - 195.6
     - 176.0
     - 179.4
     - 167.7
     - 207.6

3. Second integrator
====================

The figures of ota2_loop are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - limit
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - DC gain (dB)
     -
     - 84.51
     - 85.18
     - 84.55
   * - unity-gain frequency (MHz)
     -
     - 7.11
     - 8.83
     - 6.22
   * - phase margin (deg)
     - >= 55
     - 90.9
     - 91.0
     - 90.5
   * - common-mode phase margin (deg)
     - >= 45
     - 89.5
     - 89.5
     - 89.4
   * - power (uW)
     -
     - 130.2
     - 124.6
     - 156.0

4. Comparator and clocks
========================

The figures of comparator_delay (decision at +-1 mV) are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - target
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - decision delay (ns)
     - <= 50
     - 0.876
     - 0.827
     - 0.790
   * - level_up delay (ns)
     - <= 20
     - 2.25
     - 2.28
     - 1.82
   * - level_down delay (ns)
     -
     - 0.072
     - 0.094
     - 0.047
   * - power (uW)
     -
     - 0.80
     - 0.71
     - 1.28

The figures of clock_phases (gaps at the switch gates) are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - target
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - smallest gap (ns)
     - >= 3
     - 8.86
     - 8.29
     - 12.53
   * - p2 falling to p1 rising (ns)
     -
     - 11.04
     - 15.77
     - 13.81
   * - pz falling to p1 falling (ns)
     -
     - 10.63
     - 15.91
     - 13.27
   * - p1 falling to p2 rising (ns)
     -
     - 9.01
     - 9.13
     - 12.53
   * - p1b falling to ps rising (ns)
     -
     - 8.86
     - 8.29
     - 12.61
   * - p1b width (ns)
     - 20 to 100
     - 35.9
     - 46.7
     - 48.6
   * - end-of-phi1 sequence (ns)
     - <= 60
     - 21.9
     - 28.0
     - 27.8
   * - VDDA power (uW)
     -
     - 6.78
     - 6.44
     - 11.26
   * - VDDD power (uW)
     -
     - 1.46
     - 0.87
     - 3.78

5. Trim
=======

The figures of trim_sweep (nominal devices, offset by operating points) are
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - target
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - offset at code 0 (mV)
     -
     - 20.75
     - 20.63
     - 20.88
   * - offset at code 32 (mV)
     -
     - -0.328
     - -0.326
     - -0.330
   * - mean step (mV)
     - <= 0.70
     - 0.659
     - 0.655
     - 0.663
   * - range (mV)
     - >= 40
     - 41.49
     - 41.26
     - 41.75
   * - DNL at code 32 (LSB)
     - within +-0.15
     - -0.003
     - -0.005
     - -0.003

6. Mismatch samples
===================

The calibration bench takes the ota1 input offset at all 64 trim codes by
operating points (ota1, trimdac and bias in the phi2 loop), and the sampled
offset at code 32 from a four-cycle transient of int1 with its loads, the
input shorted to VCM and the DAC alternating. The sampled offset is the input
that gives the same drift of int1 over two cycles, so it holds the switches'
charge injection. The figures below are the least and greatest of 20
fixed-seed samples from ``signoff sim signoff/plasd2.toml calibration
--corner tt,slow,fast --samples 20 -j 2``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - offset at code 32 (mV)
     - -16 to 16
     - -1.369 to 0.840
     - -1.304 to 0.767
     - -1.414 to 0.885
   * - largest trim step (mV)
     - <= 0.70
     - 0.637 to 0.815
     - 0.637 to 0.822
     - 0.642 to 0.813
   * - samples above 0.70 mV
     - 0
     - 11
     - 10
     - 12
   * - trim range (mV)
     - >= 40 (target)
     - 37.2 to 45.6
     - 37.1 to 45.0
     - 37.6 to 46.3
   * - sampled offset at code 32 (mV)
     -
     - -1.619 to 0.925
     - -1.688 to 0.692
     - -1.754 to 0.856
   * - sampled less operating-point offset (mV)
     -
     - -2.119 to 2.209
     - -2.186 to 1.910
     - -2.279 to 2.127
   * - CPU per sample (s)
     - < 60
     - 17.2 to 24.5
     - 18.7 to 25.7
     - 14.1 to 19.4

These figures belong to the first trimdac, whose largest trim step missed its
row at every corner. The redesigned trimdac (longer replica pair, mirrors and
unit sources, twice the divider drive), run with ``signoff sim
signoff/plasd2.toml calibration --corner C --samples 20 -j 2``, gives the
figures below, as described in the failure note on the trim step under
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure, 20 samples
     - limit
     - tt
     - slow
     - fast
   * - largest trim step (mV)
     - <= 0.70
     - 0.6815
     - 0.6801
     - 0.6827
   * - trim range (mV)
     - >= 40 (target)
     - 41.14 to 42.23
     - 40.93 to 42.08
     - 41.33 to 42.36
   * - offset before trim (mV)
     - within +-16
     - -1.12 to 0.47
     - -1.06 to 0.44
     - -1.16 to 0.48
   * - CPU per sample (s)
     - < 60
     - 41.6
     - 47.1
     - 34.8 The comparator input offset
over 20 samples at the typical corner, from ``make comparator_offset``, is
-9.97 to 15.65 mV with a standard deviation of 5.5 mV, at about 10 CPU
seconds per sample.

7. Noise-reduction sampling
===========================

ktc ran at the three locked corners with the cascoded nramp and its
common-mode loop, nramp and sampler1 from their joined extraction, with
``signoff sim signoff/plasd2.toml ktc --corner tt,slow,fast -j 3`` (132
cycles, seeded PWL noise sources, 10 fF on every net). The ps switch noise
has a grid of its own, 1 ns over the last 45 ns before the pz fall, since
its source has no resistance toward the nrip wiring and the nramp input and
the 30 ps grid of the other sources set its size (failure note on the
slow-corner ktc reduction). The table below gives the sampled noise below
plain 1 pF sampling, in the sampling phase alone and over both phases.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - aim
     - tt
     - slow
     - fast
   * - sampling-phase reduction (dB)
     - >= 2 (stretch row at tt)
     - 3.12
     - 1.08
     - 4.26
   * - reduction over both phases (dB)
     -
     - 1.29
     - 0.51
     - 1.63
   * - CPU (minutes)
     -
     - 34
     - 34
     - 34

The slow corner misses the 2 dB aim. With noise reduction the residual is 38
to 40 uV at every corner while plain sampling falls from 62.8 uV at fast to
45.8 uV at slow. A budget per source at tt (28-cycle copies of the deck,
each source alone) puts most of it in the input leg and bottom-plate switch
(28.9 uV against 32.6 uV plain), ahead of nramp (15.6 uV), pz (13.0 uV) and
ps (9.7 uV). A third attempt found the input-leg term to be the input
switch's noise reaching Cs1 through the Cs1-to-Cc divider, 27.7 uV at tt
over 60 samples, within about 25 % of kT Cc/Cs1^2 with the extracted
coupling from each bottom plate to its cx node added to Cc (36.2 uV at 27
C). Only a smaller Cc lowers it. A fourth attempt halved Cc and redrew it:
ktc gave 4.46 dB at tt (slow and fast stopped at their first time step), but
nr_excursion on the extraction reached 580.9 mV against its 400 mV at fast
(308.9 mV for the drawn Cc), so Cc stays at 0.125 pF and the slow corner
stays listed in signoff/pending with 1.08 dB (failure note on the
slow-corner ktc reduction). The schematic netlists of nramp and sampler1 now
stop at the bench's first time step with and without the 10 fF per net, so
the earlier schematic figures (3.36, 0.85 and 4.88 dB) were not reproduced
(failure note on ktc's first time step).

nr_excursion (nramp with both 9 pF loads, Cc and four cycles of its phases)
ran at the three crossing corners with ``signoff sim crossings/crossings.toml
nr_excursion --corner fast_hot_low,slow_bcs,fast_wcs -j 1``, with the row's
20 mismatch samples at each corner, nramp and sampler1 from their joined
extraction. The table below gives the widest excursion of the 9 pF nodes
from VCM at the pz fall and nramp's supply current, each over the 20
samples. All 60 runs are within the 400 mV of the nr_excursion row; the
worst, 286.4 mV, is slow_bcs sample 6 (the locked corners gave 308.9 mV at
fast in CI).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure (20 samples)
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - excursion (mV)
     - 216.0 to 269.3
     - 221.0 to 286.4
     - 224.6 to 278.1
   * - nramp supply (uA)
     - 37.6 to 41.3
     - 35.6 to 40.2
     - 37.3 to 41.0

8. Whole-circuit runs at full scale
===================================

``make mod_fullscale``, that is ``signoff sim crossings/crossings.toml
mod_fullscale --corner tt --at xin=-0.9,0.9 -j 2`` (here with ``--out``
outside the project), ran both inputs at tt with gear integration at reltol
1e-4, ota1, sampler1 and nramp from their joined extraction and the other
blocks from their schematics, 32 settling and 128 counted cycles. Both runs
finished. The peaks are each integrator output's excursion from VCM over
the counted cycles, per side (design review R10, R14).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - xin = -0.9
     - xin = +0.9
   * - ones density (ideal 0.14 and 0.86)
     - 0.15625
     - 0.85938
   * - density error
     - 0.01625
     - 0.000625
   * - int1 outp, highest and lowest (mV)
     - +307.5, -481.8
     - +626.2, -71.0
   * - int1 outn, highest and lowest (mV)
     - +608.6, -33.2
     - +354.1, -519.5
   * - int2 outp, highest and lowest (mV)
     - +140.3, -307.8
     - +242.5, -206.8
   * - int2 outn, highest and lowest (mV)
     - +218.3, -196.0
     - +142.5, -328.3
   * - CPU (s)
     - 3369
     - 3389

Both density errors are within the 0.03 that the density rows allow at
0.3 of full scale, so the loop does not overload at 0.9 of full scale at tt; int1 swings at most 626 mV above
VCM. The same runs with trapezoidal integration in place of gear (a copy of
the decks with method=trap) stopped with a timestep too small at node vrefp,
at 27.5 us (xin = -0.9) and 7.97 us (xin = 0.9), and gave no figure (design
review R11).

9. Recovery after a full-scale input
====================================

``make mod_recover``, that is ``signoff sim crossings/crossings.toml
mod_recover --corner tt`` (here with ``--out`` outside the project), ran the
whole circuit at tt with ota1, sampler1 and nramp from their joined
extraction: 32 settling cycles and 32 held cycles at 1.0 of full scale, then
96 cycles at 0.3, with gear integration at reltol 1e-4. It finished in about
an hour of CPU. The density over the held cycles was 0.90625 (ideal 0.90)
and over the last 64 cycles 0.625 (ideal 0.62). recover_cycles was 0: every
32-cycle window of the bit stream that starts after the step is within 2/32
of the ideal density, so the loop leaves full scale without a stall.

10. Third-order mode
====================

int2_step3 is the shortest bench of sampler3 and of the hand-over switches
of sampler2. ``signoff sim crossings/crossings.toml int2_step3 --corner
fast_hot_low,slow_bcs,fast_wcs`` on the circuit of commit be8b51a (every
block of the bench schematic) gave the figures below. int2 settles in
phi1 after p2i's rise, and the row int2_settling_order3 needs a margin of
at least 0 ns before the falling clock edge.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - limit
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - p2i after the rising edge (ns)
     -
     - 165.4
     - 202.2
     - 224.6
   * - int2 settling (ns)
     -
     - 229.2
     - 188.4
     - 248.2
   * - int2 margin to the falling edge (ns)
     - >= 0
     - 1558.5
     - 1562.5
     - 1480.3
   * - int3 settling (ns)
     -
     - 209.7
     - 173.5
     - 238.5

``make mod_recover3``, that is ``signoff sim crossings/crossings.toml
mod_recover3 --corner tt``, runs the whole circuit in the third-order mode
at tt with ota1, sampler1 and nramp from their joined extraction: 64 cycles
at 1.3 V differential, beyond full scale, then 192 cycles at 0.5 V. Its
first run, on the circuit of commit be8b51a and beside a whole CI run on the
same 8 cores, ran into the bench's 150-minute limit before its end, so it
gave no bits and no cpu_s. A parse run of 2 and 4 cycles took 190 CPU
seconds, about 25 CPU seconds per cycle, so the whole run needs about 105
CPU minutes on a machine of its own. The model's overload row stands in
for it (section 11 of the datasheet).
