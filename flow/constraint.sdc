# Wake sequencer constraints
current_design wake_sequencer

# Create the 32.768 kHz clock
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# Constrain the outputs
set_output_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {clamp mute ready}]
set_load 0.01 [get_ports {clamp mute ready}]

# Cut the clear inputs
# rst_n, en and vdda_ok reach only the asynchronous clears, and the release is synchronised inside.
set_input_delay 0 -clock clk [get_ports {rst_n en vdda_ok}]
set_false_path -from [get_ports {rst_n en vdda_ok}]
