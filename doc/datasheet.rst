.. ==========================================================================
.. datasheet.rst - plasd2 datasheet
.. ==========================================================================

==================
plasd2 datasheet
==================

1. Design
=========

plasd2 is the offset-nulling diagnostic ADC of an optical-transceiver chip.
It is a single-bit, fully differential switched-capacitor delta-sigma
modulator on IHP SG13G2 with a second-order loop, or a third-order loop in
which the second amplifier serves two integrators (section 11). The static
input order selects the loop. The analog core runs on 3.3 V sg13_hv devices
and the clock and decision logic on 1.2 V sg13g2_stdcell cells. Sections 1
to 10 describe the second-order mode, which is the default.

The modulator converts a ±1 V differential input in a 1 kHz band at a clock
of 256 kHz (OSR 128) into a bit stream whose ones density is 0.5 + 0.4 xin
for a DC input of xin times full scale. The DAC reference is 1.25 V
differential, so full scale sits at densities 0.1 and 0.9 and the loop keeps
margin before overload. The first integrator samples its input with active
kT/C noise reduction. While the input is sampled, an auxiliary amplifier
(nramp) senses the floating bottom plates of Cs1 and drives a correction
back onto them through Cc from its two 9 pF output nodes, which cancels part
of the sampled noise. At start-up a search of the
trim code nulls the input offset with a 6-bit current DAC (trimdac) that
steers ota1.

The loop coefficients are given below. With them the noise transfer function
of the ideal loop is (1 - z^-1)^2 at a quantizer gain of 16.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - quantity
     - value
     - capacitors per side
   * - first integrator, input and DAC
     - 0.25
     - Cs1 1 pF, Ci1 4 pF
   * - second integrator, input
     - 0.25
     - Cs2 0.5 pF, Ci2 2 pF
   * - second integrator, DAC
     - 0.125
     - Cd2 0.25 pF
   * - noise-reduction coupling
     - Cc 0.125 pF
     - Cnr 9 pF on each nramp output

The main figures of the specification are listed below. The measured values
are in section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - quantity
     - specification
   * - signal band
     - 1 Hz to 1 kHz
   * - clock
     - 256 kHz, OSR 128
   * - full scale
     - ±1 V differential
   * - SNDR, 250 Hz at -3 dBFS
     - at least 78 dB (stretch 84 dB)
   * - input-referred noise, 1 Hz to 1 kHz, 85 C
     - at most 20 uVrms
   * - input offset after calibration
     - at most 0.5 mV, at the supply and temperature of the calibration
       (section 8)
   * - total power at tt
     - at most 1500 uW

2. Block diagram
================

The modulator is built from the blocks below, each a SPICE subcircuit of its
own.

::

               +------------------- int1 ------------------+     +------------ int2 -------------+
    vinp/vinn -| sampler1 -- Cs1 -- ota1 (Ci1) -- outputs  |-----| sampler2 (Cs2, Cd2, Ci2) --+  |
               |    |  nramp + 2 x Cnr       ^ trimp/trimn |     |                 ota2 ------+--|--+
               +----|------------------------|-------------+     | sampler3 (Cs3, Ci3) -------+  |  |
                    |                     trimdac <-- trim[5:0]  +-------------------------------+  |
    vrefp/vrefn/vcm +--> every sampler          q, qb (order high) --> sampler2                     |
    ibias --> bias --> ota1, ota2, nramp, trimdac              comparator <-------------------------+
    clk, order --> clockgen --> level_up --> every phase    d <-- level_down <-- q
                             +--> decision flip-flop --> bs

The function of each block is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - block
     - function
   * - sampler1
     - input and DAC sampling onto Cs1, bottom-plate switches, Cc and the two
       9 pF noise-reduction nodes
   * - ota1
     - first integrator amplifier with switched-capacitor common-mode
       feedback and the trim inputs
   * - nramp
     - chopped, cascoded noise-reduction amplifier with its own common-mode
       loop, active while it senses
   * - trimdac
     - 6-bit current DAC into ota1, unit current from a replica of the ota1
       input pair
   * - sampler2, ota2
     - second integrator, and the switches that put ota2 on int2
   * - sampler3
     - third integrator's sampling, DAC and integrating capacitors and the
       switches that put ota2 on int3, idle with order low
   * - comparator
     - StrongARM latch with an SR output latch on the second integrator's
       outputs
   * - bias
     - currents of ota1, ota2, nramp and trimdac from the 10 uA input
   * - clockgen, level_up, level_down
     - non-overlapping phases from RC delays, the hand-over phases of the
       third-order mode, level shifting between the 1.2 V and 3.3 V
       domains, retiming of cal_short and order and the decision flip-flop

3. Pins
=======

The top subcircuit plasd2 has the pins below. The calibration controller
sits outside it and drives trim0 to trim5 and cal_short.

.. list-table::
   :header-rows: 1
   :widths: 20 12 25 43

   * - pin
     - direction
     - level
     - function
   * - vinp, vinn
     - in
     - 1.5 V ± 0.5 V
     - input, ±1 V differential full scale, from a 1 kOhm source in each
       leg
   * - vrefp, vrefn
     - in
     - 2.125 V, 0.875 V
     - DAC references, 1.25 V differential
   * - vcm
     - in
     - 1.5 V
     - common mode of inputs, summing nodes and outputs
   * - ibias
     - in
     - 10 uA
     - bias current into the chip
   * - clk
     - in
     - VDDD
     - 256 kHz, 50 % duty
   * - trim0 to trim5
     - in
     - VDDD
     - trim code, 32 at midscale, a higher code moves the offset negative
   * - cal_short
     - in
     - VDDD
     - shorts the input to VCM, retimed inside so that it acts while p1 is
       low
   * - order
     - in
     - VDDD
     - low for the second-order loop, high for the third-order loop,
       retimed inside like cal_short so that it acts at a cycle boundary
   * - bs
     - out
     - VDDD
     - bit stream, changes when p2 rises, two RC delay gaps after the
       falling clock edge, and is stable at the rising edge
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - vss
     - supply
     - 0 V
     - ground

The calibration controller plasd2_cal (rtl/plasd2_cal.sv) runs from VDDD
on sg13g2_stdcell cells and has the pins below. Everything is clocked on the
rising edge of clk, where bs is stable.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - pin
     - direction
     - function
   * - clk
     - in
     - the modulator's 256 kHz clock
   * - rst_n
     - in
     - asynchronous reset, active low; its release passes two flip-flops, and
       the search starts on the third rising edge after it
   * - bs
     - in
     - the modulator's bit stream
   * - cal_short
     - out
     - high during the search, low in reset and after it
   * - cal_done
     - out
     - high from the end of the search until the next reset
   * - trim[5:0]
     - out
     - 32 in reset, the trial codes during the search, then the final code

The decimator plasd2_dec and the logic top plasd2_logic, which holds both
pieces of logic, are described in section 10.

4. Operating conditions
=======================

Every row of the specification is judged at the three corners below unless
its own entry in section 5 names fewer. MOS and passive corners move
together with the supplies and the temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - corner
     - MOS
     - VDDA (V)
     - VDDD (V)
     - T (C)
     - resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 3.0
     - 1.08
     - -40
     - wcs
   * - fast
     - ff
     - 3.6
     - 1.32
     - 85
     - bcs

The noise row is judged at 85 C at every corner. Corners that pull the
transistors, passives and supplies apart are kept outside the sign-off, in
the crossing record (plasd2 crossing corners, section 1).

5. Electrical characteristics
=============================

The netlist of the third-order mode (section 11) changed every
second-order row's figure slightly. The README's results table gives the
worst figure of every row in the CI run of commit 4b8f2eb; the SNDR rows
read 83.19, 84.08 and 83.23 dB at tt, slow and fast there, ota2_stability
89.25 deg at fast, int1_settling 404.4 ns on the leaves and 438.1 ns on
the drawn int1 since the bench's input edge moved into phi1 (finding R37),
and the slow-corner runs stop in their settling cycles (section 12). The
tables of this section and of sections 6 to 8 keep the figures of the
earlier runs that they name.

Each figure below is the worst over the corners and samples of its row in
the CI sign-off run of commit 92fe1c4 (``.ci/run`` in a fresh clone with an
empty HOME, 55.9 minutes on 8 cores). The CI runs of commits 18e74e7
(52.9 minutes) and c209b6a (48.6 minutes), whose circuits and benches are
those of 92fe1c4, gave every row figure of the README's results table
unchanged. The CI run of commit 8abe9be (58.6 minutes), which adds the
decimator, gave the same figures again except for logic_setup and
logic_hold, and the CI run of commit 8f46d11 (64.2 minutes), whose flow
spreads the logic top's placement and repairs hold to a smaller margin,
gave them again except for those two. The CI run of commit 7aa8264
(60.0 minutes) gave every figure of the run of 8f46d11. The three rows of the flow now judge the logic top with the
calibration controller and the decimator (section 10). The
source names what was simulated. "Transistors" means the blocks in ngspice,
with the blocks named as extracted taken from their Magic extraction with
the fingers of each transistor joined, and every other block from its
schematic. "Extracted layout" means the drawn first integrator as a whole.

The rows of the specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 17 13 14 14 30 12

   * - row
     - limit
     - worst figure
     - where
     - source
     - run
   * - density_typical
     - <= 0.03
     - 0.01063
     - tt, xin = -0.3
     - transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - density
     - <= 0.03
     - 0.01063 (tt and fast), slow not measured
     - tt and fast, xin = -0.3
     - transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - power
     - <= 1500 uW
     - 618.7 uW
     - tt, xin = -0.3
     - transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - ota1_gain
     - >= 66 dB
     - 94.76 dB
     - fast
     - transistors (ota1 extracted)
     - CI 92fe1c4
   * - ota1_phase_margin
     - >= 55 deg
     - 80.36 deg
     - fast
     - transistors (ota1 extracted)
     - CI 92fe1c4
   * - ota1_cm_stability
     - >= 45 deg
     - 87.43 deg
     - fast
     - transistors (ota1 extracted)
     - CI 92fe1c4
   * - int1_settling
     - <= 1500 ns
     - 1036 ns
     - fast
     - transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - ota2_stability
     - >= 55 deg
     - 89.99 deg
     - fast
     - transistors (schematic)
     - CI 92fe1c4
   * - ota2_cm_stability
     - >= 45 deg
     - 89.20 deg
     - fast
     - transistors (schematic)
     - CI 92fe1c4
   * - nr_stability
     - >= 45 deg
     - 95.83 deg
     - slow
     - transistors (sampler1, nramp extracted)
     - CI 92fe1c4
   * - noise
     - <= 20 uV
     - 16.02 uV
     - slow, 85 C
     - transistors, estimate (ota1 extracted)
     - CI 92fe1c4
   * - ktc_reduction (stretch)
     - >= 2 dB
     - 3.12 dB
     - tt
     - transistors, estimate (sampler1 and nramp extracted)
     - CI 92fe1c4
   * - offset
     - <= 0.5 mV
     - 0.3076 mV
     - slow, sample 7 (20 samples at each corner)
     - model's search on the calibration bench's offsets (ota1, sampler1,
       nramp extracted), at the supply and temperature of the calibration
     - CI 92fe1c4
   * - sndr
     - >= 78 dB
     - 83.29 dB
     - fast
     - model (ota1 and sampler1 parameters from their extraction)
     - CI 92fe1c4
   * - sndr_stretch (stretch)
     - >= 84 dB
     - 83.29 dB, missed
     - fast
     - model (ota1 and sampler1 parameters from their extraction)
     - CI 92fe1c4
   * - agreement
     - <= 0.02
     - 0.0078 (tt and fast), slow not measured
     - tt xin = -0.3, fast xin = ±0.3
     - model against transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - logic_bench
     - 0 failures
     - 0 of 45 checks
     - once
     - RTL (Icarus)
     - CI 92fe1c4
   * - logic_reset
     - 0 unknown outputs
     - 0
     - once
     - RTL (Icarus)
     - CI 92fe1c4
   * - logic_route
     - 0 violations
     - 0
     - once
     - routed netlist of the logic top (OpenROAD flow)
     - CI 8f46d11
   * - logic_setup
     - >= 0 ns
     - 1904.80 ns
     - slow, 5 % derate
     - routed netlist of the logic top (OpenROAD flow)
     - CI 8f46d11
   * - logic_hold
     - >= 0 ns
     - 0.062 ns
     - fast, 5 % derate
     - routed netlist of the logic top (OpenROAD flow)
     - CI 8f46d11

The density and agreement rows have no figure at the slow corner because
both slow-corner whole-circuit runs stop in ngspice (section 12). Since the
third-order switches joined the netlist the stop comes at 47.1 us with
xin = +0.3 and at 54.9 us with xin = -0.3, inside the 32 settling cycles
(it came at 375.2 and 242.4 us before), so no counted cycle finishes. Up to
the stop, make slow_partial reads the same runs' bit streams of the settling
cycles that finished, from the first clock edge. At xin = +0.3 the 10
finished cycles hold 6 ones (density 0.6000) and at xin = -0.3 the 12
finished cycles hold 5 ones (0.4167), each equal to the ideal loop over the
same cycles and input, and the model at the slow corner gives the same
densities. These figures come from the transistors (sampler1, ota1 and
nramp extracted) and stand in for the rows, which they do not feed. At tt and fast the model and the transistors differ
by at most one decision of 128. The ktc figures at every corner are in
section 7.

The project adds the rows below to the specification's, and judges the
calibration path and the drawn first integrator in configurations of their
own.

offset_before and trim_step are found by operating points of ota1 in its
phi2 loop with trimdac at each code, so they give ota1's DC offset and its
step per code, not the modulator's. The offset row's search adds the charge
injection of int1 under bench phase sources that open every phi2 switch at
the same instant. With the clock generator's own phases the modulator's
offset before trim fails the ±16 mV of offset_before, and one code moves the
offset at the modulator's input further than trim_step (plasd2 design
review, finding R38).

.. list-table::
   :header-rows: 1
   :widths: 17 13 14 14 30 12

   * - row
     - limit
     - worst figure
     - where
     - source
     - run
   * - nr_cm_stability
     - >= 45 deg
     - 69.83 deg
     - fast
     - transistors (sampler1, nramp extracted)
     - CI 92fe1c4
   * - nr_excursion
     - <= 400 mV
     - 308.9 mV
     - fast, sample 6 of 20
     - transistors (sampler1, nramp extracted)
     - CI 92fe1c4
   * - offset_before
     - within ±16 mV
     - -1.522 mV
     - fast, sample 3 (60 samples over tt, slow, fast)
     - transistors, DC offset of ota1 with trimdac at code 32 (ota1
       extracted)
     - CI 92fe1c4
   * - trim_step
     - <= 0.70 mV
     - 0.6838 mV
     - fast, sample 8 (60 samples)
     - transistors, largest step of ota1's DC offset between neighbouring
       codes (ota1 extracted)
     - CI 92fe1c4
   * - input_short
     - <= 0.03
     - 0.01705
     - tt
     - transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - trim_polarity
     - >= 0.008
     - 0.02273
     - tt
     - transistors (sampler1, ota1, nramp extracted)
     - CI 92fe1c4
   * - int1_settling
     - <= 1500 ns
     - 1039 ns
     - fast
     - extracted layout (int1)
     - CI 92fe1c4
   * - int1 DRC, LVS
     - clean
     - clean
     -
     - extracted layout (int1)
     - CI 92fe1c4

6. Dynamic performance
======================

The SNDR row is carried by the behavioural model of the loop (plasd2/model.py).
It holds two delaying switched-capacitor integrators and the comparator as
difference equations. Each integrator's output follows from charge
conservation at its summing node with the amplifier's gain against output
voltage, and a fraction of each step is left unsettled at the end of phi2.
The sampled noise is added at the input as white noise of the same in-band
power, and the comparator decides against its offset. The parameters come
from short block decks that the bench runs at its own corner through the
corner's models and netlists (plasd2/blocks.py), as listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - parameter
     - deck
   * - ota1 and ota2 gain against output
     - ota1_transfer and ota2_transfer: operating points and 10 Hz AC gain in
       the phi2 loop of ota1_loop and ota2_loop at nine output levels from
       -0.6 to +0.6 V per side, integrated into the summing-node voltage
       that holds each output
   * - Cs1/Ci1, Cs2/Ci2 and Cd2/Ci2
     - int1_step and int2_step: the integrator under its phases from bench
       sources, with sampler1 and sampler2 as simulated (sampler1 from its
       extraction), a constant input and the decision high and then low
   * - settling
     - the same decks: the time the last step takes to come within 0.05 %,
       extrapolated as an exponential to the end of phi2 (1.93 us)
   * - summing-node parasitic of int1
     - noise (cp_ff)
   * - sampled and OTA noise
     - noise: the bench's in-band total at the run's corner and temperature
   * - comparator offset
     - comparator_offset
   * - input offset at each trim code
     - calibration and mod_dc only: the DC offset of ota1 with trimdac at
       the 64 codes and the switches' charge injection at code 32

The sndr bench runs a 250 Hz tone at -3 dBFS for 2^17 samples after 1,024
settling cycles and measures the SNDR in the 1 kHz band with a 4-term
Blackman-Harris window. It also prints the ideal loop's SNDR on the same
record, the peak swing of int1 and int2 per side, and the density and
integrator peaks of the model for DC inputs at -1.0 and +1.0 of full
scale.

The figures of the sndr bench at each corner, from the CI sign-off run of
commit 92fe1c4, are given below. The SNDR and sndr_stretch rows take the
worst of them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - SNDR at -3 dBFS (dB)
     - 83.43
     - 84.32
     - 83.29
   * - SNDR of the ideal loop (dB)
     - 85.81
     - 85.81
     - 85.81
   * - in-band noise given to the model (uVrms)
     - 14.37
     - 12.64
     - 15.71
   * - int1 peak per side (V)
     - +0.452, -0.453
     - +0.450, -0.451
     - +0.437, -0.446
   * - int2 peak per side (V)
     - +0.184, -0.185
     - +0.180, -0.182
     - +0.168, -0.177
   * - density at -1.0 and +1.0 of full scale
     - 0.0986, 0.9014
     - 0.1016, 0.8984
     - 0.0950, 0.9050
   * - largest int1 and int2 swing at full scale (V)
     - 0.532, 0.358
     - 0.530, 0.347
     - 0.537, 0.384

The SNDR budget below is printed by ``make sndr_budget``
(scripts/sndr_budget.py) from the parameters of the sndr bench at the three
corners. Each row is the ideal loop with one impairment of the model. It is
run on 32 records whose tone starts 0 to 496 samples later than the bench's,
with seeds 1 to 32, and the SNDR of their mean error power is given. The
parameters are those of the sndr runs of the CI sign-off run of commit
92fe1c4 (``make sndr_budget PLOT_RUNS=FOLDER``), and the figures come from
the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - mean SNDR over 32 records (dB)
     - tt
     - slow
     - fast
   * - ideal loop
     - 84.06
     - 84.06
     - 84.06
   * - in-band noise alone
     - 83.50
     - 83.56
     - 83.32
   * - gain against output alone
     - 84.28
     - 84.00
     - 84.03
   * - settling alone
     - 84.06
     - 84.06
     - 84.06
   * - capacitor ratios alone
     - 84.31
     - 84.07
     - 84.55
   * - comparator offset alone
     - 84.05
     - 84.05
     - 84.05
   * - every impairment but the noise
     - 84.00
     - 84.24
     - 84.47
   * - model
     - 83.46
     - 83.43
     - 83.42

The ideal loop gives 82.2 to 85.8 dB over these records, and the bench's
record is its best case. The model gives 82.3 to 84.6 dB over the same
records at every corner. Only the in-band noise lowers the mean by more than
the 0.1 dB that 32 records resolve. Gain, settling, capacitor ratios and
comparator offset together move the model's mean against the noise alone by
-0.13 to +0.09 dB. The 84 dB stretch row is therefore held by the loop's own
quantization error at -3 dBFS with the in-band noise, and a lower error
needs a change of the loop, such as the third-order loop that the
specification names as later work (failure note on the model's SNDR stretch row).

The plots of this section were drawn from the run folders of the same CI
run with ``make datasheet_plots PLOT_RUNS=FOLDER`` and ``make sndr_sweep``
(scripts/plots.py and scripts/sndr_sweep.py). Figure 1 shows the spectrum
of the bit stream of the sndr bench at tt.

.. figure:: spectrum.png
   :width: 800px

   Figure 1. Spectrum of the bit stream, 250 Hz at -3 dBFS, 2^17 samples,
   Blackman-Harris window (model with the parameters of the sndr bench at
   tt above, ota1 and sampler1 parameters from their extracted layout). Plotted with
   ``python3 scripts/plots.py spectrum RUN_FOLDER``.

Figure 2 shows the SNDR against the input amplitude, from -100 to 0 dBFS in
1 dB steps with 2^16 samples each, for the model with the parameters of the
same run and for the ideal loop. The record is made by ``make sndr_sweep
SNDR_RUN=RUN_FOLDER``, which runs ``scripts/sndr_sweep.py`` and writes
build/records/sndr_sweep.csv and the plot. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure, 2^16 samples
     - model
     - ideal loop
   * - SNDR at -3 dBFS (dB)
     - 82.9
     - 84.8
   * - peak SNDR (dB)
     - 83.7 at -4 dBFS
     - 84.8 at -3 dBFS
   * - SNDR at 0 dBFS (dB)
     - 78.3
     - 77.7
   * - input where the SNDR reaches 0 dB (dBFS)
     - -93.8
     -

Below about -50 dBFS the model gives a higher SNDR than the ideal loop.
The ideal loop has no input noise to break up its idle patterns (an
explanation, not traced further).

.. figure:: sndr_sweep.png
   :width: 800px

   Figure 2. SNDR against input amplitude, 250 Hz tone (model, parameters of
   the sndr bench at tt as above). Made with ``make sndr_sweep``.

Figure 3 shows the ones density over 128 cycles after 32 settling cycles,
from zero state and with the trim at midscale, against the DC input. The
line is the model with the parameters of the same sndr run. The points are
the whole circuit in ngspice at tt with sampler1, ota1 and nramp from their
joined extraction. Their values and runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - xin
     - ones of 128
     - density
     - run
   * - -0.9
     - 20
     - 0.15625
     - mod_fullscale, plasd2 crossing corners, section 8
   * - -0.3
     - 50
     - 0.390625
     - mod_dc, CI sign-off run of commit 92fe1c4
   * - +0.3
     - 80
     - 0.625
     - mod_dc, CI sign-off run of commit 92fe1c4
   * - +0.9
     - 110
     - 0.859375
     - mod_fullscale, plasd2 crossing corners, section 8

The agreement row compares the model with mod_dc over the same window and
stimulus: mod_dc's post step runs the model with its own corner's block
decks, without noise because ngspice's devices are silent in transient. In
the CI run of commit 92fe1c4 the model gave 49 and 80 ones at tt and at
fast, against 50 and 80 for the transistors at both corners (density_delta
at most 0.0078).

.. figure:: density.png
   :width: 800px

   Figure 3. Ones density against DC input at tt. The line is the model
   with the parameters of the sndr bench at tt above. The points are
   transistors, sampler1, ota1 and nramp from their extracted layout and
   the other blocks from their schematics, from the runs listed above.
   Plotted with ``python3 scripts/plots.py density
   doc/data/density_points.csv RUN_FOLDER``.

7. Noise
========

The noise bench holds the first integrator in its phi2 state with ota1,
trimdac and bias as transistors and estimates the input-referred noise from
1 Hz to 1 kHz. ngspice has no periodic noise analysis, so the sampled terms
are estimates. The in-band noise of ota1, trimdac and bias is taken at the
differential summing node and multiplied by 1 + Cp/Cs1, because only the
summing-node voltage at the end of phi2 stays in the integrator. The
sampling term is plain bottom-plate kT/C of Cs1 and takes no credit for the
noise reduction, so it is an upper bound.

The budget at the worst corner, slow at 85 C, is given below. It comes from
the noise bench at slow and 85 C in the CI sign-off run of commit 92fe1c4,
with ota1 from its joined extraction.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - term, 1 Hz to 1 kHz
     - uVrms
   * - sampling kT/C of Cs1, both sides
     - 8.79
   * - integration kT/C of Cs1, both sides
     - 8.79
   * - ota1 thermal, sampled
     - 8.25
   * - ota1 flicker, in band
     - 5.39
   * - nramp
     - 1.36
   * - trimdac, bias, references and the int2 bound
     - 1.73
   * - total
     - 16.02

.. figure:: noise.png
   :width: 800px

   Figure 4. Input-referred noise density and its integral at slow, 85 C,
   from the noise bench run above (transistors, ota1 from its extracted
   layout, trimdac and bias from their schematics). The sampled terms are
   drawn as a white density of the same in-band power. Plotted with ``python3
   scripts/plots.py noise RUN_FOLDER``.

The ktc bench runs the sampler with seeded noise sources over 132 cycles and
gives the sampled noise below plain 1 pF sampling. Every net carries 10 fF
to ground (cshunt), as in the whole-circuit decks, because the bench
otherwise stops at its first time step. That adds 1 % to each plate of Cs1
and takes 2 % off Cc. With nramp and sampler1 from their joined extraction
it gave the reductions below, in ``signoff sim signoff/plasd2.toml ktc
--corner tt,slow,fast`` runs outside CI on the circuit of this release
(transistors, about 34 CPU minutes per corner). The CI sign-off run of
commit 92fe1c4 gave the same 3.12 dB at tt for the ktc_reduction row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure (extracted nramp and sampler1)
     - tt
     - slow
     - fast
   * - plain sampling (uVrms)
     - 54.9
     - 45.8
     - 62.8
   * - with noise reduction (uVrms)
     - 38.3
     - 40.5
     - 38.5
   * - sampling-phase reduction (dB)
     - 3.12
     - 1.08
     - 4.26
   * - reduction over both phases (dB)
     - 1.29
     - 0.51
     - 1.63

With noise reduction the residual is 38 to 40 uV at every corner while
plain sampling scales with temperature, so the slow corner misses the 2 dB
aim. A noise budget per source at tt puts most of the residual in the input
leg and bottom-plate switch term, which the noise reduction hardly lowers
(28.9 uV against 32.6 uV plain). Its cause is open (section 12).

8. Calibration
==============

At start-up the calibration controller shorts the input to VCM with
cal_short and searches the trim code on the bit stream. A higher code moves
the input offset negative, so a window whose weighted sum is positive keeps
its trial bit. The search is integer arithmetic only and runs as follows.

1. 256 settling cycles at code 32.
2. Six windows, one for each code bit from the MSB down. Each window sets
   the trial code (the code so far with the bit under test set), ignores 64
   cycles and adds 4,096 decisions into a 24-bit signed sum, +w for a one
   and -w for a zero, with the triangular weight w rising from 1 to 2,048
   and falling back to 1. The bit is kept when the sum is positive.
3. One more window at the neighbour of the last trial, one code up (at most
   63) when its sum was positive and one code down otherwise.
4. The final code is the one of the two last windows whose sum has the
   smaller magnitude, and the lower code on a tie.

The timing of the search is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - quantity
     - value
   * - settling at code 32
     - 256 cycles
   * - window, ignored and counted
     - 64 + 4,096 cycles
   * - windows
     - 7
   * - whole search
     - 29,376 cycles, 115 ms at 256 kHz
   * - largest sum magnitude
     - 4,196,352, within 24 bits signed

The calibration bench takes, for each mismatch sample, the ota1 input offset
at all 64 trim codes by operating points and the charge injection of the
switches from a four-cycle transient of int1, driven by bench phase sources
that open every phi2 switch at the same instant, and runs the search on the
model with those offsets. The model of the search takes the sample's noise
and the amplifiers' gain at rest from their decks and keeps the capacitor
ratios of the plan, since neither the ratios, the gain against output nor
the comparator offset moves the DC density that the search nulls. ota1's DC
offset and step with trimdac are in section 5 (offset_before, trim_step).
The residual offset after the search over 20 samples at each corner is
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure, 20 samples
     - tt
     - slow
     - fast
   * - residual offset, worst magnitude (mV)
     - 0.305
     - 0.308
     - 0.281
   * - DC offset of ota1 at code 32, worst (mV)
     - see offset_before in section 5
     -
     - 

The residuals come from the CI sign-off run of commit 92fe1c4. They stay
below half of ota1's largest DC trim step of 0.68 mV at every corner. They
are residuals of the model on the bench's offsets. With the clock
generator's own phases the modulator's offset before trim fails the ±16 mV
of offset_before, and one code moves the offset at the input further than
trim_step (section 5). Figure 5 shows the search of sample 1 at tt (seed 1,
ota1, sampler1 and nramp from their joined extraction) in the same run. The
bench gave the sample a DC offset of ota1 of -0.839 mV at code 32 and
2.01 mV of charge injection under its phase sources. The search ended at
code 34 with a residual offset of -0.147 mV.

The offset after calibration holds at the supply and temperature at which
the calibration ran. The charge that the DAC phases couple into Cs1 moves
with both, so the calibration must be run again, by a reset of plasd2_cal,
after the supply or the temperature has moved.

.. figure:: calibration.png
   :width: 800px

   Figure 5. Trim code and running weighted sum of the start-up search, tt,
   sample 1 (model with the transistor offsets of the calibration bench).
   The thin grey bands are the ignored cycles and the dots the sum at the end of
   each window. Plotted with ``python3 scripts/plots.py calibration
   RUN_FOLDER``, which reruns the search and compares its bits with those
   of the run.

9. Layout
=========

The first integrator (int1, made of sampler1, ota1 and nramp) is drawn with
Magic from a script and shown in figure 6. Its bounding box is 470 um by 568 um.
In the CI sign-off run of commit 92fe1c4 int1 passed DRC and LVS, and its
settling after the largest step was 1039 ns at fast on the extracted layout
as a whole.

.. figure:: int1_layout.png
   :width: 600px

   Figure 6. Layout of int1 (written by ``make layout``).

Figure 7 shows the differential loop gain of ota1 in its phi2 loop at the
fast corner, the worst for the ota1 rows, from ota1_loop in the CI sign-off
run of commit 92fe1c4 with ota1 from its joined extraction. The run gave
94.76 dB of DC gain, 80.36 deg of phase margin and 87.43 deg in the
common-mode loop.

The curve starts at the frequency that ota1_loop prints as loop_band_khz,
from which the loop gain divided by ota1's gain stays within 0.5 dB and
3 deg of its value at 1 MHz (31.6, 31.6 and 28.2 kHz at tt, slow and fast
in signoff sim runs of ota1_loop with ota1 extracted). Below it the probe
also reads ota1's own couplings from its outputs and folding nodes to its
gates, which the probe does not open and which rule the reading there. At
low frequency the loop gain is ota1's gain times the feedback factor
Ci1 / (Ci1 + Cs1 + wiring + gate) = 4.00 / (4.00 + 1.00 + 0.12 + 1.44) =
0.61, about 90.5 dB at 10 Hz (failure note on ota1_loop's low-frequency reading).

.. figure:: ota1_loop.png
   :width: 800px

   Figure 7. Loop gain and phase of ota1 in its phi2 loop at fast (extracted
   layout of ota1, bias and trimdac schematic), from the band edge that the
   bench prints. The phase margin is 180 deg
   plus the phase at unity gain. Plotted with ``python3 scripts/plots.py
   loop RUN_FOLDER``.

10. Decimator
=============

The decimator plasd2_dec (rtl/plasd2_dec.sv) turns the bit stream into
20-bit signed words that the transceiver's monitor firmware reads. It runs
from VDDD on sg13g2_stdcell cells and takes every input on the rising edge
of clk, where bs is stable, as the calibration controller does. A
fourth-order cascaded integrator-comb filter decimates by 32 to 8 kS/s, and
a symmetric 63-tap FIR filter decimates by 2 to 4 kS/s. The FIR filter
corrects the comb's droop, is flat to 1 kHz and stops from 1.5 kHz, so that
the modulator's shaped noise between 1 and 2 kHz stays out of every single
word. A second mode averages 16 words into one at 250 S/s for slow monitor
signals, which cuts the noise bandwidth to 125 Hz.

The decimator has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - pin
     - direction
     - function
   * - clk
     - in
     - the modulator's 256 kHz clock
   * - rst_n
     - in
     - asynchronous reset, active low; its release passes two flip-flops, as
       in plasd2_cal
   * - bs
     - in
     - the modulator's bit stream
   * - cal_done
     - in
     - from plasd2_cal on the same clock, taken without a synchroniser
   * - mode
     - in
     - 0 for 4 kS/s words, 1 for 250 S/s averages; from the monitor
       firmware's register through a two-flop synchroniser
   * - order
     - in
     - the modulator's loop order, the same signal as the modulator's
       order pin; taken on the falling clock edge, where the modulator
       retimes it, and then through two flip-flops as mode
   * - word[19:0]
     - out
     - signed output word, 0 after reset, held until the next output
   * - word_valid
     - out
     - high for one clock with each new word, low after reset

The logic top plasd2_logic (rtl/plasd2_logic.sv) holds plasd2_cal and
plasd2_dec. cal_done runs from the controller into the decimator and also
leaves the top as a pin. The top's inputs are clk, rst_n, bs, mode and order, and
its outputs are trim[5:0], cal_short, cal_done, word[19:0] and word_valid.

10.1 Filter arithmetic
----------------------

The arithmetic is integer throughout, and the RTL and the integer model
(plasd2/decimator.py) agree bit for bit. Each bit enters as +1 for a one and
-1 for a zero. The stages and their widths are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 46 22

   * - stage
     - rate
     - arithmetic
     - width
   * - comb integrators
     - 256 kHz
     - four in cascade, modulo 2^22
     - 22 bits
   * - comb differentiators
     - 8 kHz
     - fourth difference of every 32nd value of the last integrator
     - 22 bits, range ±2^20
   * - sample
     - 8 kHz
     - divided by 16, rounded half away from zero
     - 18 bits, range ±2^16
   * - FIR filter
     - 4 kHz
     - 63 symmetric taps whose sum is 2^17, applied to every second sample
     - 36-bit accumulator
   * - word
     - 4 kHz
     - divided by 2^14, rounded half away from zero, saturated to
       ±(2^19 - 1)
     - 20 bits
   * - average
     - 250 Hz
     - sum of 16 consecutive words divided by 16, rounded half away from
       zero
     - 24-bit sum

The taps are in plasd2/dec_coefficients.txt and, as the same integers, in
rtl/plasd2_dec_coefficients.svh. Both are written by
scripts/dec_coefficients.py. The integrators wrap as they count, but the
comb's output is exact, because an all-ones stream drives it to exactly
+2^20, within its 22 bits. The samples are kept in a circular buffer of 64 entries. The FIR
filter makes one multiply-accumulate per clock, 63 per word, with its read
pointer latched at the start of each sweep. A new sample arrives every 32
clocks, in the middle of a sweep, and is written into the one entry that
the sweep does not read.

The response of comb and FIR filter together, computed from the taps with
``python3 -m plasd2.decimator`` (model), is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - quantity
     - value
   * - passband ripple, 0 to 1 kHz
     - 0.007 dB
   * - stopband attenuation, 1.5 to 4 kHz
     - at least 64.1 dB
   * - rejection of every band that folds onto 0 to 1 kHz at 4 kS/s
     - at least 67.6 dB (worst at 7 kHz)
   * - group delay
     - 1,054 clocks (4.12 ms)

.. figure:: decimator_response.png
   :width: 800px

   Figure 8. Response of the comb and FIR filter against frequency,
   computed from the taps (model). Plotted with ``python3
   scripts/dec_plots.py response``.

10.2 Words and their timing
---------------------------

A DC input of xin times full scale gives a ones density of 0.5 + 0.4 xin,
so a word reads 0.8 x 2^19 x xin. The input of +1 V reads +419,430 and
-1 V reads -419,430, so one step of the word is 2.38 uV at the input. The
word saturates at ±524,287, which only an input beyond full scale or the
filter's overshoot after a large step reaches. Such an input reads as the
largest word of its own sign.

The edges are counted from the first rising edge at which the filter takes
a bit after the reset, which is the third rising edge after rst_n rises.
The same edge starts the calibration search. Word m takes its newest sample
at edge 64m + 64. Its output is seen with word_valid high at edge
64m + 64 + 65 in both modes. The centre of a word's response lies 1,058
clocks before edge 64m + 64, so a word leaves 1,123 clocks (4.39 ms) after
the centre of the input that it stands for. An average carries the index of
its last word, so it leaves 1,603 clocks (6.26 ms) after its own centre.

The two modes are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - mode
     - output rate
     - output
   * - 0
     - 4 kS/s
     - every clean word
   * - 1
     - 250 S/s
     - the average of each block of 16 consecutive clean words, with the
       blocks counted from the first clean word after a restart

10.3 Validity after reset, cal_done and a mode change
-----------------------------------------------------

The filters still hold the shorted input and the trial codes when cal_done
rises, so the decimator flags no word valid until they hold only new input.
The fill count restarts at the reset, at every edge at which cal_done
differs from its value at the edge before, and at every edge at which the
synchronised mode changes. The mode pin is sampled through two flip-flops,
so the mode in effect at edge n is the pin's value at edge n - 2. After a restart at edge r, the first clean word is the first whose 63
samples hold only bits taken at or after edge r, which is word
ceil((r + 2048) / 64). A word m is clean when cal_done is high at edge
64m + 64 and m is at least the first clean word of the latest restart at or
before that edge. No word is output while cal_done is low, so nothing comes
out during the calibration search.

After cal_done rises the first word comes 2,177 to 2,240 clocks later
(8.50 to 8.75 ms). The search lasts 29,376 = 459 x 64 clocks, so with
plasd2_cal cal_done is first seen high at edge 29,376, and the first word
is word 491 at edge 31,553 (123.3 ms after the reset is released). The word
judged on the edge that first sees cal_done is held back, because it is
made only of calibration input (failure note on a stale word when cal_done
is first seen on a word edge). In the averaging mode the first average
follows 960 clocks after the first word, once its block of 16 clean words
is complete.

A mode change restarts the count in the same way. The words made before it
in the old mode are output as usual, and a block of the averaging mode that
is not yet complete at a restart is dropped.

A change of order restarts the count as well, so that no word that mixes
the two loops is flagged valid. The decimator takes order on the falling
clock edge, where the modulator retimes it, and then through the same two
flip-flops as mode. The modulator's latch passes a change during phi2 at
once, so the loop can change up to one cycle before the decimator sees it,
never after, and a change of order at edge c restarts the count at edge
c + 2, one edge after the first bit of the new loop.

10.4 Results
------------

The decimator's rows are listed below. The SNDR rows are judged on the
sndr bench's record, 250 Hz at -3 dBFS, decimated by the integer model.

.. list-table::
   :header-rows: 1
   :widths: 17 13 14 14 30 12

   * - row
     - limit
     - worst figure
     - where
     - source
     - run
   * - dec_bench
     - 0 failures
     - 0 of 3,299 words in 6 streams
     - once
     - RTL (Icarus) against the integer model
     - CI 8abe9be
   * - dec_reset
     - 0 unknown outputs
     - 0
     - once
     - RTL (Icarus)
     - CI 8abe9be
   * - word_sndr_loss
     - within ±0.5 dB
     - 0.035 dB (-0.005, -0.013 at tt, slow)
     - fast
     - model (loop model and integer decimator)
     - CI 8abe9be
   * - word_single_sndr
     - >= 78 dB
     - 80.00 dB (80.63, 81.50 at tt, slow)
     - fast
     - model (loop model and integer decimator)
     - CI 8abe9be
   * - logic_route
     - 0 violations
     - 0
     - once
     - routed netlist (OpenROAD flow)
     - CI 8f46d11
   * - logic_setup
     - >= 0 ns
     - 1904.80 ns
     - slow, 5 % derate
     - routed netlist (OpenROAD flow)
     - CI 8f46d11
   * - logic_hold
     - >= 0 ns
     - 0.062 ns
     - fast, 5 % derate
     - routed netlist (OpenROAD flow)
     - CI 8f46d11
   * - cell area
     - none
     - 176,632 um2
     - core 580 um square
     - routed netlist (OpenROAD flow)
     - CI 8f46d11

The logic top goes through the stock OpenROAD flow with flow/plasd2_logic,
under the controller's constraints. bs is timed from the rising edge before
it, and rst_n, mode and order are not timed against clk, because each
passes a two-flop synchroniser first (order after a falling-edge flop). Every output must settle
within half a period, and both Liberty corners of sg13g2_stdcell are timed
with a 5 % derate. Synthesis gives about 176,400 um2 of cells with 1,531
flip-flops, 1,152 of them in the sample buffer. That is about twice the
rough synthesis of a third-order comb with 47 taps (92,000 um2, plasd2
design review, finding R26), so the core is 580 um square rather than the
420 um expected there. The synthesised cells fill
0.53 of it, and placement spreads them evenly with a density of 0.56.
Hold is repaired to 0.05 ns beyond the 0.1 ns clock uncertainty, which
adds 2 delay cells; the loops that hold the sample buffer's entries run
from a flip-flop back to itself and see no skew. The clock tree adds 257
buffers (sg13g2_buf_4), and the routed cells fill 0.53 of the core. In the
CI run of commit 8f46d11 the flow took 14 minutes and 35 CPU minutes on
four threads beside the whole-circuit runs, 10 minutes of it in detailed
routing. With a density of 0.65 and a hold margin of 0.15 ns (CI run of
commit 8abe9be) hold repair added 1,413 delay cells, the routed cells were
202,888 um2 and the flow took 24 minutes on two threads; in a later run it
passed the sign-off's 30-minute time-out for a command (failure note on the
flow's time-out).

.. figure:: decimator_spectrum.png
   :width: 800px

   Figure 9. Spectrum of 2,048 consecutive words of the sndr bench's record
   at tt, 250 Hz at -3 dBFS (model with the parameters of the sndr bench,
   integer decimator, CI sign-off run of commit 8abe9be). Plotted with ``python3
   scripts/dec_plots.py spectrum RUN_FOLDER``.

11. Third-order mode
====================

With order high a third integrator, int3, follows int2, and ota2 serves
int2 in phi1 and int3 in phi2, so three integrators run on two amplifiers.
ota1, sampler1, nramp and the trim are the same in both modes, so the
first integrator, which sets the noise and carries the trim, is never
shared. Every sampling capacitor is also its integrator's DAC capacitor,
as Cs1 is, and the loop stays plain feedback with one comparator, which
now decides on int3 while ota2 still holds it at the start of phi1. The
loop equations of one cycle are y2 <- y2 + a2 y1 - b2 v in phi1, after the
decision v of this rising edge, y1 <- y1 + a1 u - b1 v and
y3 <- y3 + a3 y2 - b3 v in phi2. The quantization noise then falls far
below the thermal noise, so the in-band error is set by the 14 to 16 uV of
sampled and amplifier noise. The coefficients are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - coefficient
     - second order
     - third order
     - capacitors per side
   * - a1 = b1
     - 0.25
     - 0.25
     - Cs1 1 pF, Ci1 4 pF
   * - a2
     - 0.25
     - 0.25
     - Cs2 0.5 pF, Ci2 2 pF
   * - b2
     - 0.125 (Cd2)
     - 0.25 (Cs2)
     - Cd2 0.25 pF, idle with order high
   * - a3 = b3
     - none
     - 0.25
     - Cs3 0.5 pF, Ci3 2 pF

The third-order mode converts a sine up to -2 dBFS and a DC input up to
±0.8 V of the ±1 V full scale. int1 and int2 then swing up to about ±0.75
and ±0.64 V per side, so ota1_transfer and ota2_transfer sweep both
amplifiers' gain against output to ±0.8 V per side, and the model takes
its gain tables and its clip levels from them at every corner. The loop has
no reset switch and no overload detector: it recovers through the
amplifiers' own clipping (plasd2 design review, findings R30 and R31).

11.1 Phases
-----------

Four phases are added to those of the second-order mode. Each comes from clockgen at
VDDD and reaches the switches through one level_up. The tap is an RC of
102 kOhm into 2 pF from the delayed clock, gated by order so that it stands
still in the second-order mode, and ota2 stays on int3 until it has
passed, so that the decision has reached Cs2's reference switches before
int2's phase starts (finding R33). int2's reference follows the
comparator's SR-latch outputs q and qb at VDDA directly, so the decision
needs no gate or level shifter of its own. p3p and p3n of the plan are
p2p and p2n. The phases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 30 38

   * - phase
     - order low
     - order high
     - drives
   * - p3i
     - low
     - from p2's rise to the tap after the rising edge
     - ota2 on int3's summing node and Ci3; Cs3's bottom plate on int3's
       summing node; with p2, Cs2's bottom plate to VCM in phi2
   * - p2i
     - high
     - from one gap after the tap to one gap after the falling edge
     - ota2 on int2's summing node and Ci2; Cs3's bottom plate to VCM; in
       series with p2, the second-order paths of Cs2 and Cd2
   * - p3s
     - low
     - as p2i
     - Cs3's top plate to int2; Cs2's top plate to its reference and its
       bottom plate to int2's summing node
   * - p2s
     - as p1
     - as p3i
     - Cs2's top plate to int1's output

The timing of the hand-over at each corner is listed below, from
clock_phases with order high (the decision from the comparator at 1 mV
through level_down) and from int2_step3 (clockgen, level_up and int2 with
int1's output held), both on the schematic in the CI run of commit 4b8f2eb.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure (ns)
     - tt
     - slow
     - fast
   * - decision at Cs2's reference switches after the rising edge
     - 17.6
     - 27.2
     - 13.4
   * - p2i's rise after the rising edge
     - 198.8
     - 284.5
     - 155.4
   * - decision margin before p2i (row decision_margin_order3, at least 50)
     - 171.2
     - 241.8
     - 134.0
   * - int2 settled to 0.05 % after p2i's rise
     - 223.4
     - 217.5
     - 216.4
   * - phi1 left to int2 after p2i's rise
     - 1754.3
     - 1668.7
     - 1797.7
   * - int3 settled to 0.05 % in phi2
     - 214.1
     - 206.1
     - 207.4

The tap was meant to put p2i about 200 ns after the edge at the slow
corner. A shorter tap made clock_phases stop in ngspice at slow (failure
note on the shorter hand-over tap), so the tap stays at 285 ns there, which
costs nothing that a row sees.

11.2 Results
------------

The rows of the third-order mode are listed below with their worst value
at each corner, from the CI run of commit 4b8f2eb. The transistor rows of
mod_dc3 ran with ota1, sampler1 and nramp from their joined extraction and
every other block from its schematic; at the slow corner the run stopped in
ngspice at 78.3 us, in settling cycle 19 (section 12), and make
slow_partial found the 18 settling cycles that finished equal to the ideal
third-order loop and to the model (12 ones). The ota2 rows take the worse
of its two configurations, on int2 in phi1 (config 2) and on int3 in phi2
(config 3).

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 34

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - density_order3
     - <= 0.03
     - 0
     - stopped
     - 0
     - transistors (ota1, sampler1, nramp extracted), from the post step of each run
   * - agreement_order3
     - <= 0.02
     - 0
     - stopped
     - 0
     - model against transistors, from the post step of each run
   * - power_order3
     - <= 1500 uW
     - 623.5
     - not run
     - not run
     - transistors (ota1, sampler1, nramp extracted)
   * - ota2_stability_order3
     - >= 55 deg
     - 89.8
     - 90.35
     - 89.36
     - transistors (schematic)
   * - ota2_cm_stability_order3
     - >= 45 deg
     - 89.4
     - 89.7
     - 89.2
     - transistors (schematic)
   * - int1_settling_order3
     - <= 1500 ns
     - 329.7
     - 352.2
     - 315.9
     - transistors (ota1, sampler1, nramp extracted)
   * - int2_settling_order3
     - >= 0 ns
     - 1531
     - 1451
     - 1581
     - transistors (schematic)
   * - decision_margin_order3
     - >= 50 ns
     - 171.2
     - 241.8
     - 134
     - transistors (schematic)
   * - sndr_order3
     - >= 86 dB
     - 90.37
     - 91.36
     - 89.73
     - model
   * - word_sndr_loss_order3
     - within ±0.5 dB
     - 0.13
     - 0.093
     - 0.077
     - model and integer decimator
   * - word_single_sndr_order3
     - >= 78 dB
     - 88.81
     - 89.65
     - 88.25
     - model and integer decimator
   * - overload_recovery_order3
     - <= 2000
     - 0
     - 0
     - 0
     - model with measured clipping
The model rows are computed from the sndr bench's record of 2^17 cycles at
-3 dBFS and 250 Hz (ideal third-order loop 100.34 dB on the same record
without noise), with the block parameters of its corner: int2 and int3
ratios of 0.2484 to 0.2486 and 0.2456 to 0.2470, and int1, int2 and int3
peaks of 0.585, 0.561 and 0.288 V per side at most. With the clipping that
the transfer decks measure, the loop came back within the first 128-cycle
window after 10,000 cycles at 1.3 V (row overload_recovery_order3). The
amplifiers' gain against output is listed below, from the transfer decks of
the same runs (ota1 extracted, ota2 schematic); the clip level is where the
incremental gain has fallen 40 dB below its value at rest.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - ota1 gain at rest
     - 55,052
     - 55,230
     - 54,682
   * - ota1 gain at +0.8 / -0.8 V per side
     - 24,804 / 23,778
     - 13,930 / 14,575
     - 7,984 / 7,386
   * - ota1 clip (V differential)
     - +2.26 / -2.23
     - +2.09 / -2.09
     - +2.14 / -2.11
   * - ota2 gain at rest
     - 17,446
     - 18,158
     - 16,847
   * - ota2 gain at ±0.8 V per side
     - 1,956
     - 8,196
     - 476
   * - ota2 clip (V differential)
     - ±2.04
     - ±2.17
     - ±1.92

Both amplifiers hold the ±0.8 V per side of the third-order range with a
gain of at least 476 (53.6 dB, ota2 at fast), and the model with these
tables meets the 86 dB row at every corner, so the range of -2 dBFS and
±0.8 V stands. The SNDR against amplitude in both modes (doc/sndr_sweep.png)
and the third-order spectrum at -3 dBFS (doc/spectrum_order3.png) come from
the model with the parameters of the sndr run at tt of the same CI run
(make sndr_sweep and scripts/plots.py spectrum --order 3).

11.3 Cost
---------

With order high the circuit draws 623.5 uW at tt, 4.0 uW more than with
order low (619.5 uW, both from mod_dc runs of the CI run of commit
4b8f2eb), against a budget of 40 uW. The third-order mode adds 140
transistors to the whole circuit (695 against 555), and device evaluation
sets the CPU time of a whole-circuit run, so every such run costs about a
third more CPU than before, in both modes (failure note on the phase count
of the third-order mode). In the CI run of commit 4b8f2eb mod_dc took 81.6
to 82.7 CPU minutes at tt and fast (30.6 to 31.0 CPU s per cycle) and
cal_polarity 82.5, and mod_dc3 took 68.5 and 69.5 CPU minutes over its 96
cycles (42.8 and 43.4 CPU s per cycle), about 40 % more per cycle than the
second-order mode on the same netlist against the 15 % of the plan. The
whole CI run took 95.5 minutes against its 80-minute budget. Both stand in
section 12.

12. Open items
==============

The items below are open, with the figures of the CI sign-off run of commit
4b8f2eb. Each stands in the project's list of open items, which CI prints.

- The slow-corner whole-circuit runs do not finish. ngspice stops with a
  timestep too small about 38 ns after a falling clock edge, where p2
  rises, at 47.1 us (mod_dc, xin = +0.3), 54.9 us (xin = -0.3) and 78.3 us
  (mod_dc3), inside the 32 settling cycles. The kit's PSP 103.6 Verilog-A
  has no voltage limiting, so within that step Newton iterates run away to
  a NaN (plasd2 design review, findings R11 and R20), and the stop moves
  with any change of the netlist: it came at 375.2 and 242.4 us before the
  third-order switches joined it, and at 2.2 us with Cs3's reference
  switches gated by order. The density and agreement rows of both modes
  are judged at tt and fast, and at slow make slow_partial judges the
  settling cycles that finished (10, 12 and 18), where the transistors
  equal the ideal loop and the model.
- The model's SNDR misses the 84 dB stretch row of the second-order mode by
  0.8 dB at tt and fast (83.19 and 83.23 dB) and meets it at slow
  (84.08 dB). Over 32 start phases and seeds the ideal loop averages
  84.06 dB, so the row lies at the loop's own quantization error with the
  in-band noise (section 6). The third-order mode gives 89.73 to 91.36 dB.
- The ktc bench gives 1.08 dB of sampling-phase reduction at slow against
  the 2 dB aim on the joined extraction of nramp and sampler1 (3.12 dB at
  tt, 4.26 dB at fast), its best figure after four recorded attempts.
  The residual is set by the input switch's noise reaching Cs1 through the
  Cs1-to-Cc divider, a term of the technique that only a smaller Cc
  lowers. Cc halved and redrawn gave 4.46 dB at tt but took nr_excursion
  on the extraction from 308.9 to 580.9 mV against its 400 mV at fast, so
  the drawn Cc stays at 0.125 pF.
- A 160-cycle whole-circuit run takes 81.6 to 82.7 CPU minutes at tt and
  fast in the CI run of commit 4b8f2eb (cal_polarity 82.5), against 54.8
  to 56.5 before the third-order mode and aims of 20 minutes at tt and 40
  at every corner.
- mod_dc3 takes about 40 % more CPU per cycle than mod_dc on the same
  netlist, against the 15 % of the plan (section 11.3).
- CI took 95.5 minutes against its 80-minute budget. On a host that gave
  the sndr bench about 2.3 times its CPU time, the CI run of commit 4380691
  took 145 minutes, and every whole-circuit run at tt and fast, ktc at tt
  and the logic flow ran into their time-outs. A looser step control (a
  40 ns step ceiling with trtol 10) took 17 to 18 % fewer Newton
  iterations in short runs, but stopped the third-order run at tt within
  its second cycle, so the whole-circuit decks keep a 10 ns ceiling and
  trtol 7. On the slower host, with the whole-circuit
  time-outs at 180 minutes, the CI run of commit 11058b9 took 204
  minutes: each whole-circuit run at tt and fast reported 144 to 178
  minutes of analysis time, with the same densities, density errors,
  power and calibration-path figures as the CI run of commit 4b8f2eb.
  The trapezoidal rule, which takes less CPU than gear in short runs,
  stopped the third-order run at tt within its first clock cycle. The CI
  run of commit accbb0d on the same host took 197 minutes with the same
  verdicts and figures, and 132 to 165 minutes of analysis time for each
  whole-circuit run at tt and fast. On a faster machine of the same kind,
  with nothing else running, the CI run of commit 1cdcde9 took 90.0
  minutes with the same verdicts and figures: 71.5 to 73.7 minutes of
  analysis time for mod_dc at tt and fast, 72.0 for cal_polarity and 59.0
  and 59.3 for mod_dc3, and ktc at tt finished with 3.124 dB.
- make mod_recover3 ran into its 150-minute limit on a machine shared with a
  whole CI run and has no figure in the crossing record yet.
- With the clock generator's own phases, p2p and p2n fall before p2 at the
  end of phi2, and the DAC phase's edge couples into Cs1's top plate. The
  modulator's offset before trim then fails the ±16 mV of offset_before,
  and one code moves the offset at its input further than trim_step. No
  bench measures the modulator's own offset before trim yet (plasd2 design
  review, finding R38).
