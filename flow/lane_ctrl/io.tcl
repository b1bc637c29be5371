# Pin sides

# Receiver and driver pins
set_io_pin_constraint -region right:* -pin_names {tm s1 b1[0] b1[1] b1[2] b1[3] s2 b2[0] b2[1] b2[2] b2[3] tx_bits[0] tx_bits[1] rx_bits[0] rx_bits[1]}

# Datapath pins
set_io_pin_constraint -region left:* -pin_names {clk rst_n trim_shift trim_sdi trim_update trim_sdo trim_load_error tx_start tx_active tx_done rx_start rx_active frame_done error_count[0] error_count[1] error_count[2] error_count[3] error_count[4] error_count[5] error_count[6] error_count[7]}
