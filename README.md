# plasd2

plasd2 is the offset-nulling diagnostic ADC of an optical-transceiver chip: a single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2 whose loop is of second order, or of third order with its second amplifier shared between two integrators. It converts a ±1 V differential input in a 1 kHz band at a 256 kHz clock (OSR 128) with 78 dB SNDR as its target (86 dB in the third-order mode), samples its input with active kT/C noise reduction, trims its own offset at start-up with a 6-bit current DAC, and hands the monitor firmware 20-bit words at 4 kS/s, or averages of 16 words at 250 S/s, from a fourth-order comb and a 63-tap droop-correcting FIR filter. The analog core runs on 3.3 V sg13_hv devices and the logic on 1.2 V sg13g2_stdcell cells.

## 1. Block diagram

The modulator is built from the blocks below, each a hand-written SPICE subcircuit under circuits/. The calibration controller plasd2_cal and the decimator plasd2_dec are synthesisable SystemVerilog under rtl/, placed and routed together as the logic top plasd2_logic.

```
            +------------------- int1 ------------------+     +------------- int2 ---------------+
 vinp/vinn -| sampler1 -- Cs1 -- ota1 (Ci1) -- outputs  |-----| sampler2 (Ci2) --+               |
            |    |  nramp + 2 x Cnr       ^ trimp/trimn |     |                  +-- ota2 -------|--+
            +----|------------------------|-------------+     | sampler3 (Ci3) --+ (p2i / p3i)   |  |
                 |                     trimdac <-- trim[5:0]  +----------------------------------+  |
 vrefp/vrefn/vcm +--> every sampler         comparator's q, qb --> sampler2 (order high)         |
 ibias --> bias --> ota1, ota2, nramp, trimdac                          comparator <----------------+
 clk, order --> clockgen --> level_up --> every switch phase    d <-- level_down <-+
                          +--> decision flip-flop --> bs --+--> plasd2_cal (SystemVerilog) --> trim[5:0], cal_short, cal_done
                                                           |        | cal_done
                                                           |        v
                                                           +--> plasd2_dec (SystemVerilog) --> word[19:0], word_valid
                                                                    ^
                                                                    mode, order
```

## 2. Results

The table below is written by scripts/results_table.py from the reports of the last whole sign-off run, one table per configuration. Each figure names its source: the model, the transistors in ngspice (listing the blocks that the run took from their extracted layout, with the fingers of each transistor joined, while every other block is its schematic), or the extracted layout of the whole first integrator (configuration int1). The worst value is taken over the corners tt, slow (ss, 3.0 V, 1.08 V, -40 C) and fast (ff, 3.6 V, 1.32 V, 85 C). signoff words a row whose run still holds schematic blocks as "met on the schematic".

The run was `.ci/run` in a fresh clone of commit 1cdcde9 with an empty HOME and the shared documents beside it, on 8 cores, with nothing else running. It passed (exit 0) in 90.0 minutes, within CI's 120 but past the 80-minute budget: int1 and plasd2_cal signed off, plasd2 and plasd2_order3 open on their pending rows alone, the lock items passed and the planted faults 5 of 5. Its circuits are those of commit 4b8f2eb, and it gave the same figures: the SNDR model 83.19, 84.08 and 83.23 dB at tt, slow and fast, the third-order mode 89.73 dB at worst, and mod_dc3 the ideal third-order loop's density 0.7031 at tt and fast, with the model equal to the transistors. The three slow-corner whole-circuit runs stop in ngspice with a timestep too small (design review R20), at 47.1 and 54.9 us (mod_dc, xin = +0.3 and -0.3) and 78.3 us (mod_dc3), inside the settling cycles, so their density and agreement rows stand in signoff/pending with reasons that start with 'tool:'. `make slow_partial`, run by CI after the sign-off, judges the settling cycles that finished (10, 12 and 18): the transistors equal the ideal loop and the model over them. Each whole-circuit run at tt and fast reported 59.0 to 73.7 minutes of analysis time. On a slower machine of the same kind the same circuits took 132 to 165 minutes each and CI 197 minutes (commit accbb0d), so whether CI keeps within its 120 minutes depends on the machine; both stand in the open items. The datasheet gives every figure with its source and run, the model's parameters and the plots.

The rows offset_before and trim_step give ota1's DC offset with the trim DAC at code 32 and its largest step per code, by operating points, and the offset row gives the model's search on those offsets with int1's charge injection under bench phase sources that open every phi2 switch together. None of the three is the modulator's own offset or step, which the datasheet describes in sections 5 and 8 together with the conditions under which the offset after calibration holds.

<!-- results:begin -->
Sign-off run of configuration plasd2, verdict OPEN.

| row | limit | worst value | where | source | status |
|---|---|---|---|---|---|
| density_typical | ≤ 0.03 | 0.01063 | tt xin=-0.3 | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |
| density | ≤ 0.03 | not measured |  |  | error, open |
| power | ≤ 1500 uW | 619.5 uW | tt xin=0.3 | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |
| ota1_gain | ≥ 66 dB | 94.76 dB | fast | transistors (ota1 extracted, the rest schematic) | pass |
| ota1_phase_margin | ≥ 55 deg | 80.36 deg | fast | transistors (ota1 extracted, the rest schematic) | pass |
| ota1_cm_stability | ≥ 45 deg | 87.43 deg | fast | transistors (ota1 extracted, the rest schematic) | pass |
| int1_settling | ≤ 1500 ns | 404.4 ns | slow | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |
| ota2_stability | ≥ 55 deg | 89.25 deg | fast | transistors (schematic) | pass |
| ota2_cm_stability | ≥ 45 deg | 89.33 deg | fast | transistors (schematic) | pass |
| nr_stability | ≥ 45 deg | 95.83 deg | slow | transistors (sampler1, nramp extracted, the rest schematic) | pass |
| noise | ≤ 20 uV | 16.02 uV | slow temp=85 | transistors, estimate (ota1 extracted, the rest schematic) | pass |
| ktc_reduction | ≥ 2 dB | 3.124 dB | tt | transistors, estimate (sampler1, nramp extracted, the rest schematic) | stretch, met |
| offset | ≤ 0.5 mV | 0.3337 mV | slow sample 19 | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| sndr | ≥ 78 dB | 83.19 dB | tt | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| sndr_stretch | ≥ 84 dB | 83.19 dB | tt | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | stretch, missed on the schematic |
| agreement | ≤ 0.02 | not measured |  |  | error, open |
| logic_bench | ≤ 0 | 0 | tt | RTL (Icarus) | pass |
| logic_reset | ≤ 0 | 0 | tt | RTL (Icarus) | pass |
| logic_route | ≤ 0 | 0 | tt | routed netlist (OpenROAD flow) | pass |
| logic_setup | ≥ 0 ns | 1905 ns | tt | routed netlist (OpenROAD flow) | pass |
| logic_hold | ≥ 0 ns | 0.033 ns | tt | routed netlist (OpenROAD flow) | pass |
| dec_bench | ≤ 0 | 0 | tt | RTL (Icarus) | pass |
| dec_reset | ≤ 0 | 0 | tt | RTL (Icarus) | pass |
| nr_cm_stability | ≥ 45 deg | 69.83 deg | fast | transistors (sampler1, nramp extracted, the rest schematic) | pass |
| nr_excursion | ≤ 400 mV | 308.9 mV | fast sample 6 | transistors (sampler1, nramp extracted, the rest schematic) | pass |
| word_sndr_loss | ≥ -0.5 dB, ≤ 0.5 dB | -0.038 dB | tt | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| word_single_sndr | ≥ 78 dB | 80.1 dB | tt | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| offset_before | ≥ -16 mV, ≤ 16 mV | -1.522 mV | fast sample 3 | transistors (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| trim_step | ≤ 0.7 mV | 0.6838 mV | fast sample 8 | transistors (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| ota2_stability_order3 | ≥ 55 deg | 89.36 deg | fast config=3 | transistors (schematic) | pass |
| ota2_cm_stability_order3 | ≥ 45 deg | 89.2 deg | fast config=3 | transistors (schematic) | pass |
| int1_settling_order3 | ≤ 1500 ns | 352.2 ns | slow order=1 | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |
| int2_settling_order3 | ≥ 0 ns | 1451 ns | slow | transistors (schematic) | pass |
| decision_margin_order3 | ≥ 50 ns | 134 ns | fast order=1 | transistors (schematic) | pass |
| sndr_order3 | ≥ 86 dB | 89.73 dB | fast | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| word_sndr_loss_order3 | ≥ -0.5 dB, ≤ 0.5 dB | 0.13 dB | tt | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| word_single_sndr_order3 | ≥ 78 dB | 88.25 dB | fast | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |
| overload_recovery_order3 | ≤ 2000 | 0 | tt | model, parameters from block decks (ota1, sampler1, nramp extracted, the rest schematic) | pass |

Sign-off run of configuration plasd2_cal, verdict PASS.

| row | limit | worst value | where | source | status |
|---|---|---|---|---|---|
| input_short | ≤ 0.03 | 0.01799 | tt | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |
| trim_polarity | ≥ 0.008 | 0.02273 | tt | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |

Sign-off run of configuration plasd2_order3, verdict OPEN.

| row | limit | worst value | where | source | status |
|---|---|---|---|---|---|
| density_order3 | ≤ 0.03 | not measured |  |  | error, open |
| agreement_order3 | ≤ 0.02 | not measured |  |  | error, open |
| power_order3 | ≤ 1500 uW | 623.5 uW | tt counted=64 order=1 xin=0.5 | transistors (sampler1, ota1, nramp extracted, the rest schematic) | pass |

Sign-off run of configuration int1, verdict PASS.

| row | limit | worst value | where | source | status |
|---|---|---|---|---|---|
| int1_settling | ≤ 1500 ns | 438.1 ns | slow | extracted layout | pass |
<!-- results:end -->

## 3. Ports

The top subcircuit plasd2 (circuits/plasd2.sp) has the ports below. The calibration controller sits outside it and drives trim and cal_short; the logic top plasd2_logic takes order beside it, so that the decimator restarts its words on a change of loop.

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 1.5 V ± 0.5 V | input, ±1 V differential full scale, from a 1 kΩ source in each leg |
| vrefp, vrefn | in | 2.125 V, 0.875 V | DAC references (1.25 V differential) |
| vcm | in | 1.5 V | common mode of inputs, summing nodes and outputs |
| ibias | in | 10 µA | bias current into the chip |
| clk | in | VDDD | 256 kHz, 50 % duty |
| trim0 to trim5 | in | VDDD | trim code, 32 at midscale, a higher code moves the offset negative |
| cal_short | in | VDDD | shorts the input to VCM, retimed inside so that it acts while p1 is low |
| order | in | VDDD | low for the second-order loop, high for the third-order loop, retimed inside like cal_short so that it acts at a cycle boundary |
| bs | out | VDDD | bit stream, changes when p2 rises, two RC delay gaps after the falling clock edge, and is stable at the rising edge |
| vdda, vddd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | |

## 4. Set-up and use

Two commands do all of the set-up on a fresh machine of this kind. The first runs the main job, the whole sign-off, and the second runs the tests:

```
make signoff
make test
```

`make BENCH CORNER=slow` runs one bench at one corner while designing (for example `make ota1_loop CORNER=fast`). `make layout` draws the first integrator from layout/int1.tcl into build/layout and writes doc/int1_layout.png. `make extracted` (which runs `make layout` first) extracts ota1, sampler1 and nramp with Magic through `signoff extract` and joins the fingers of each transistor into one multi-finger instance, as the schematic writes it (scripts/join_fingers.py); the models configuration simulates those netlists, which cuts the whole circuit's CPU time by about a third against one instance per finger. The sign-off needs both, and `make signoff` and CI run them first. `make results` rewrites the table above from the last sign-off report. Records too long for CI are make targets whose results are kept in the crossing record: `make crossings` (each block's shortest bench at the crossing corners), `make calibration` and `make comparator_offset` (20 mismatch samples), `make mod_fullscale` and `make mod_recover` (whole-circuit runs at ±0.9 of full scale and after a step), and `make mod_recover3` (the whole circuit in the third-order mode at 1.3 V for 64 cycles, then 0.5 V). `make mod_dc3 CORNER=slow` runs the third-order whole-circuit run of the sign-off at one corner. `make timestep_repro` reproduces the whole-circuit stop of the failure note on the whole-circuit timestep stop in a short run, and `make slow_partial`, which `make signoff` and CI run after the sign-off, prints the figures of the stopped slow-corner mod_dc and mod_dc3 runs over the counted cycles that finished. `make sndr`, `make logic_bench`, `make dec_bench` and `make logic_flow` run the model's SNDR bench (with the words of the integer decimator), the controller's testbenches, the decimator's testbenches against its integer model, and the flow of the logic top alone; `make sndr_sweep` records the model's SNDR against input amplitude, `make sndr_budget` prints the model's SNDR with one impairment at a time at every corner from the sndr runs of a sign-off folder, and `make datasheet_plots` redraws the datasheet's plots from a sign-off folder (the datasheet says which run made each).

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice, Magic, netgen, KLayout, Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT and Python 3 with pytest, NumPy and matplotlib (requirements.txt, installed by `make setup`). `signoff run signoff/plasd2.toml` judges every row of the specification on the transistors, `signoff run signoff/plasd2_cal.toml` judges the input short and the trim direction on one whole-circuit run (a configuration of its own, so that CI starts that long run at once beside the others), `signoff run signoff/plasd2_order3.toml` judges the whole circuit in the third-order mode at every corner for the same reason, and `signoff run signoff/int1.toml` judges the drawn first integrator (DRC, LVS and its settling on the extracted layout). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of open items, which CI prints.

## 5. Layout of the project

The folders are listed below.

| folder | content |
|---|---|
| circuits/ | one subcircuit per block, leaves and the wrappers int1, int2, clocks and plasd2 |
| layout/ | the Magic script that draws ota1, sampler1, nramp and int1 |
| benches/ | ngspice decks, one per bench, the fixtures they share, the command benches (calibration, sndr, logic_bench, dec_bench, logic_flow) and the testbenches of the controller and the decimator |
| plasd2/ | Python: the behavioural model of the loop, its block decks, the spectrum and SNDR code, the trim search, the decimator's integer model with its taps and the figures computed after a run |
| rtl/ | the calibration controller plasd2_cal, the decimator plasd2_dec with its generated taps, and the logic top plasd2_logic, in SystemVerilog |
| flow/ | the configuration, constraints and report script of the OpenROAD flow of the logic top |
| mk/ | make targets of the long model records and the datasheet plots |
| signoff/ | sign-off configurations, the locked limits and the open items |
| crossings/ | the crossing corners, outside CI |
| doc/ | datasheet and its plots, design review, crossing record, layout picture and notes on design failures |
| scripts/ | results table, datasheet plots, the decimator's taps and plots, the SNDR sweep, layout picture, GDS fix-up and the joining of extracted fingers |
| tests/ | tests of the Python code, the RTL search replayed against the Python search, the decimator bench's own tests, their cases and the planted faults |
