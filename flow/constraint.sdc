# Sequencer constraints

current_design sublume_seq

# Define the 50 MHz clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set inputs [get_ports {rst_n test_en step}]
set outputs [get_ports {force force_data bias_only sense_valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n test_en step}]
set_load 0.01 $outputs

# Budget the ports at a fifth of the period
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Keep only a setup bound on the inputs. They are asynchronous, and the synchroniser
# flops that catch them are the intended crossing points.
set_false_path -hold -from $inputs
