current_design macdor_seq

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# POWER-DOWN
# pd is asynchronous to clk. It clears the registers and drives bias_en directly, and its paths keep
# a 5 ns bound. Removal needs no check, because every register but the synchroniser's first stage
# loads its own reset value on the first edges after the release.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# The core's VDDD buffers get a third of the period. bias_en carries a delay only so that the pd
# bound above has an endpoint there.
set_output_delay -max 10.0 -clock clk [get_ports {if_rst_n ready}]
set_output_delay -min 0.0 -clock clk [get_ports {if_rst_n ready}]
set_output_delay -max 0.0 -clock clk [get_ports bias_en]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
