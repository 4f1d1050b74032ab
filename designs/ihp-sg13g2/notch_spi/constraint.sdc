current_design notch_spi

# clock
create_clock -name sclk -period 20.0 [get_ports sclk]
set period [get_property [get_clocks sclk] period]
set half [expr {$period / 2.0}]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# sclk and the data reach the pins together from the master, so the port delays count from sclk at
# its port and the tree's own latency is timed, not taken from the mean arrival at the registers
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sdi changes within 5 ns of the master's falling edge, board included
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]

# cs_n is timed by its fall, the release of the frame flops. It falls half a period or more before the
# first rising edge, as if launched by a falling edge, and at least half a period after the last
# falling edge of the previous frame, because it rose in between.
set_input_delay -clock sclk -clock_fall -max 0.0 [get_ports cs_n]
set_input_delay -clock sclk -clock_fall -min $half [get_ports cs_n]

# rst_n is asynchronous to sclk and is released between frames. Its release is bound to half a
# period, as for cs_n, so that a frame may start half a period after it. It stays unclocked, so it
# has no removal check, and no sclk edge comes that close behind a release.
set_max_delay $half -ignore_clock_latency -from [get_ports rst_n]

# sdo: the master's setup and the board's round trip, ahead of its rising edge
set_output_delay -clock sclk -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# the code pins settle within the period of the rising edge that loads them
set_output_delay -clock sclk -max 0.0 [get_ports {en c[*] d[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {en c[*] d[*]}]
