# Calibration logic at 20 MHz
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator fires while CLK is low, so DEC settles at most 30 ns after the
# rising edge. It holds until the next comparison, but hold is timed from zero.
set_input_delay -clock clk -max 30.0 [get_ports DEC]
set_input_delay -clock clk -min 0.0 [get_ports DEC]

# EN is asynchronous. It reaches only reset pins, and its release is taken up by
# the synchroniser, so its paths get a bound and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# TRACK, OVR and CODE_IN are asynchronous as well and reach only the first flops of
# their synchronisers, so they get the same bound and no hold check.
set modes [get_ports {TRACK OVR CODE_IN[*]}]
set_max_delay 10.0 -ignore_clock_latency -from $modes
set_false_path -hold -from $modes

# CMP_EN must settle before CLK falls 25 ns after the edge, because it gates the
# comparator clock, so every output gets 20 ns.
set outputs [get_ports {CODE[*] DONE CMP_EN SENSE_EN}]
set_output_delay -clock clk -max 30.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK EN DEC TRACK OVR CODE_IN[*]}]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
