create_clock -name clk -period 5.0 [get_ports clk]

set inputs [get_ports {rst_n ce we}]
set outputs [get_ports {pdis rd_en wr_en wd_en wa_en sae sense_window cyc}]

# core and macro pin buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n ce we}]
set_load 0.005 $outputs

# ce and we leave the core on the rising edge of cyc, one clock period ahead of the sampling edge,
# and rst_n, which also reaches the D inputs of pdis, wd_en and wa_en, has the same budget
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# every output leaves a flop, at most about 0.8 ns from clock to Q at the slow corner
set_output_delay -clock clk -max 2.5 $outputs
set_output_delay -clock clk -min 0.0 $outputs
