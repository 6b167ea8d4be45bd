create_clock -name clk -period 125.0 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# PWRUP is asynchronous to CLK. Its release is timed by the synchroniser and
# the clock gate opens only in a low phase of CLK, so its paths are false.
# AMB_EN only reaches the mode latch, which is closed while PWRUP is high.
set_false_path -from [get_ports {PWRUP AMB_EN}]
set_input_transition 2.0 [get_ports {CLK PWRUP AMB_EN}]
set_load 0.02 [get_ports {READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE}]
set_output_delay 0.0 -clock clk [get_ports {READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE}]
