current_design bt_counter

# No clock is created, so nothing below is timed against one.
set_false_path -from [get_ports {test rst_n}]
set_load 0.02 [get_ports {sout svalid}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {lo[*] hi[*] test rst_n}]
