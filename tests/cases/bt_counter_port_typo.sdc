current_design bt_counter

# CLOCKS
# DIVG runs at the fastest tank frequency over 16 (2911.2 MHz, 5.50 ns), taken
# 0.1 ns shorter so that the tank's spread beyond its simulated corners is covered.
create_clock -name REFCLK -period 25.0 [get_ports ref_clk]
create_clock -name DIVG -period 5.4 [get_ports div_clk]

# The count bus is read only after DIV has been gated off for two REFCLK cycles,
# and the window enters the DIV domain through its own two-flop synchroniser.
set_clock_groups -asynchronous -group REFCLK -group DIVG

# TESTER INPUTS
set_input_delay -max 5.0 -clock REFCLK [get_ports {lo[*] hi[*]}]
set_input_delay -min 0.0 -clock REFCLK [get_ports {lo[*] hi[*]}]

# TEST enters through a two-flop synchroniser. RST_N is released while TEST is low,
# when every REFCLK flop already loads its reset value, so neither has a timed arc.
set_false_path -from [get_ports {test rst_n}]

# TESTER OUTPUTS
set_output_delay -max 5.0 -clock REFCLK [get_ports {sout svalid}]
set_output_delay -min 0.0 -clock REFCLK [get_ports {sout svalid}]
set_load 0.02 [get_ports {sout svalid}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {lo[*] hi[*] test rst_n}]
