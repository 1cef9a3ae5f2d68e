current_design alltap_enc

set clock_period 100.0

# latest change of therm, from the converter's margin of 10 ns before the capture edge at ss_cold
set therm_max_delay 90.0

# earliest change of therm after clk. No arbiter can change before RST, which follows CLK by 1.96 ns
# at ff_hot in the control's block decks. Replace it with the figure that the dc bench measures.
set therm_min_delay 1.96

# code is read by the receiver's own logic, which is given half a period
set code_max_delay 50.0
set code_min_delay 0.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_input_delay -max $therm_max_delay -clock clk [get_ports {therm[*]}]
set_input_delay -min $therm_min_delay -clock clk [get_ports {therm[*]}]
set_input_delay -max 50.0 -clock clk [get_ports rst_n]
set_input_delay -min 1.0 -clock clk [get_ports rst_n]
set_output_delay -max $code_max_delay -clock clk [get_ports {code[*]}]
set_output_delay -min $code_min_delay -clock clk [get_ports {code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
