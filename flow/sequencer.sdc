current_design sequencer

set clk_period 31250
set half_period [expr {$clk_period / 2.0}]

# both edges clock registers
create_clock -name clk -period $clk_period -waveform [list 0 $half_period] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TEST and POL come from the host's registers on the rising edge
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {test pol}]
set_input_delay -clock clk -min 0 [get_ports {test pol}]

# requests feed the level shifters, which are not clocked
set_output_delay -clock clk -max 0 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RST_N is asynchronous and its release is taken by a falling-edge register, so it
# keeps only a bound, 1 us against the 15 us allowed from a loss of VDDD to HOLD
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
