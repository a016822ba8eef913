# ===========================================================================
# encoder.sdc: encoder clock and port budgets
# ===========================================================================
current_design encoder

set clock_period 500.0

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# bus timing
# T1 and T3 settle within 20 ns of CLK rising and T2 within 20 ns of CLK
# falling; every bus is then steady for most of a period.
set_input_delay -clock clk -max 20.0 [get_ports {T1[*] T3[*]}]
set_input_delay -clock clk -min 2.0  [get_ports {T1[*] T3[*]}]
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports {T2[*]}]
set_input_delay -clock clk -clock_fall -min 2.0  [get_ports {T2[*]}]
set_input_delay -clock clk -max 20.0 [get_ports {PD RST_N}]
set_input_delay -clock clk -min 2.0  [get_ports {PD RST_N}]
set_output_delay -clock clk -clock_fall 20.0 [get_ports {D[*] VALID}]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.02 [all_outputs]
