# ==========================================================================
# constraint.sdc - 256 kHz clock and ports of plasd2_logic
# ==========================================================================
# The flow reads its synthesis target from a literal clk_period line, so
# the period must stay a plain number here.
set clk_period  3906.25
set half_period [expr {$clk_period / 2}]

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
# bs changes 20 to 40 ns after the falling edge and is sampled on the next
# rising edge, so its delays count from the rising edge before.
set_input_delay -clock clk -min [expr {$half_period + 20.0}] [get_ports bs]
set_input_delay -clock clk -max [expr {$half_period + 40.0}] [get_ports bs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bs rst_n mode order}]

# rst_n reaches only the reset synchronisers. mode and order, written by the
# monitor firmware at any time, reach only the first flop of a synchroniser,
# on the falling edge for order. All three are retimed to clk, so none is
# timed against it.
set_false_path -from [get_ports {rst_n mode order}]

# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------
# cal_short is retimed on the falling edge in the modulator, so every output
# must settle within half a period.
set_output_delay -clock clk -max $half_period [all_outputs]
set_output_delay -clock clk -min 0.0          [all_outputs]
set_load 0.01 [all_outputs]
