# kat_decode is combinational: a virtual clock of 20 ns times its paths, with 30 % of the period
# for the outside on each side, and 5 % derates early and late on cells and nets.
current_design kat_decode

set clk_name  vclk
set clk_period 20.0
set io_pct    0.30

# Virtual clock: the design has no clock pin; it stands for the logic that drives CODE and RST_N.
create_clock -name $clk_name -period $clk_period

set_input_delay  -max [expr {$clk_period * $io_pct}] -clock $clk_name [all_inputs]
set_input_delay  -min 0.0 -clock $clk_name [all_inputs]
set_output_delay -max [expr {$clk_period * $io_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0.0 -clock $clk_name [all_outputs]

# Inputs from a small register's output; each SEL output drives one level shifter's input
# (an lv inverter and a 4 um hv NMOS gate, about 10 fF with its wire).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.012 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
