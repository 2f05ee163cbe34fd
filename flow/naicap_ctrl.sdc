# naicap_ctrl constraints

# Clocks
create_clock -name SCLK -period 100 [get_ports SCLK]
create_clock -name PHI1 -period 10000 -waveform {0 3930} [get_ports PHI1]

# CSN falls at least half an SCLK period before the first SCLK rising
# edge of a frame and rises at least as long after the last, so its clock
# is drawn with both edges on SCLK falling edges. That also times the
# marks of a frame from each CSN edge to the next SCLK edge and to the
# other CSN edge, so CSN stays high and low for 100 ns at least.
create_clock -name CSN -period 200 -waveform {50 150} [get_ports CSN]

# The write count and a change of the frame cross into PHI1 through two
# flip-flops, and the frame they announce has been still for two PHI1
# periods by then. The codes in use cross back into the SDO register
# unsynchronised, because a read is kept three PHI1 periods clear of a
# write.
set_clock_groups -asynchronous -group {SCLK CSN} -group {PHI1}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port electrical environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Serial inputs change around the SCLK falling edge
set_input_delay -clock SCLK -clock_fall -max 25 [get_ports {SDI}]
set_input_delay -clock SCLK -clock_fall -min -10 [get_ports {SDI}]

# Trim outputs settle within 1 us of PHI1 rising
set_output_delay -clock PHI1 -max 9000 [get_ports {GAIN[*] OSIGN OFS[*] RST}]
set_output_delay -clock PHI1 -min 0 [get_ports {GAIN[*] OSIGN OFS[*] RST}]

# SDO changes after SCLK falling and is sampled on the next rising edge,
# half a period later; it must be valid 25 ns after the falling edge
set_output_delay -clock SCLK -max 25 [get_ports SDO]
set_output_delay -clock SCLK -min 0 [get_ports SDO]

# RSTN is asserted asynchronously and released through a synchroniser in
# the PHI1 domain, and directly in the serial domain while SCLK and CSN
# are idle. Its input delay names no clock, because the clock groups
# would cut its paths into the serial domain, and it only anchors the
# bound below. Its release is not checked for hold.
set_input_delay 0 [get_ports RSTN]
set_max_delay 5 -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95
