# plasd2

plasd2 is the offset-nulling diagnostic ADC of an optical-transceiver chip: a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2. It converts a ±1 V differential input in a 1 kHz band at a 256 kHz clock (OSR 128) with 78 dB SNDR as its target, samples its input with active kT/C noise reduction, and trims its own offset at start-up with a 6-bit current DAC. The analog core runs on 3.3 V sg13_hv devices and the logic on 1.2 V sg13g2_stdcell cells.

## 1. Block diagram

The modulator is built from the blocks below, each a hand-written SPICE subcircuit under circuits/.

```
            +------------------- int1 ------------------+     +--------- int2 ---------+
 vinp/vinn -| sampler1 -- Cs1 -- ota1 (Ci1) -- outputs  |-----| sampler2 -- ota2 (Ci2) |--+
            |    |  nramp + 2 x Cnr       ^ trimp/trimn |     +------------------------+  |
            +----|------------------------|-------------+                                 |
                 |                     trimdac <-- trim[5:0] (level_up)                   |
 vrefp/vrefn/vcm +--> both samplers                                     comparator <-----+
 ibias --> bias --> ota1, ota2, nramp, trimdac                               |
 clk --> clockgen --> level_up --> every switch phase      d <-- level_down <-+
                          +--> decision flip-flop --> bs
```

## 2. Results

The table below is written by scripts/results_table.py from the report of the last whole sign-off run. Each figure names its source: transistors (schematic netlists in ngspice), model, or extracted layout.

<!-- results:begin -->
<!-- results:end -->

## 3. Ports

The top subcircuit plasd2 (circuits/plasd2.sp) has the ports below. The calibration controller sits outside it and drives trim and cal_short.

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 1.5 V ± 0.5 V | input, ±1 V differential full scale, from a 1 kΩ source in each leg |
| vrefp, vrefn | in | 2.125 V, 0.875 V | DAC references (1.25 V differential) |
| vcm | in | 1.5 V | common mode of inputs, summing nodes and outputs |
| ibias | in | 10 µA | bias current into the chip |
| clk | in | VDDD | 256 kHz, 50 % duty |
| trim0 to trim5 | in | VDDD | trim code, 32 at midscale, a higher code moves the offset negative |
| cal_short | in | VDDD | shorts the input to VCM, retimed inside so that it acts while p1 is low |
| bs | out | VDDD | bit stream, changes 20 to 40 ns after the falling clock edge |
| vdda, vddd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | |

## 4. Set-up and use

Two commands do all of the set-up on a fresh machine of this kind. The first runs the main job, the whole sign-off, and the second runs the tests:

```
make signoff
make test
```

`make BENCH CORNER=slow` runs one bench at one corner while designing (for example `make ota1_loop CORNER=fast`). `make results` rewrites the table above from the last sign-off report.

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice, the IHP SG13G2 kit under PDK_ROOT and Python 3 with pytest. `signoff run signoff/plasd2.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of open items, which CI prints.

## 5. Layout of the project

The folders are listed below.

| folder | content |
|---|---|
| circuits/ | one subcircuit per block, leaves and the wrappers int1, int2, clocks and plasd2 |
| benches/ | ngspice decks, one per bench, and the fixtures they share |
| plasd2/ | Python: bit-stream figures computed after a run |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table and notes on design failures |
| tests/ | tests of the Python code |
