# Calibration logic in the comparator channel, 10 MHz clock

# Clock
# The bench's 1 ns edges reach clk through a kit buffer.
create_clock -name clk -period 100 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
    -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input drivers
# decision comes from the comparator's sg13g2_inv_1, whose input (the gain node)
# moves slowly at small overdrive, so the inverter is given a 5 ns input edge.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
    -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y \
    -input_transition_rise 5.0 -input_transition_fall 5.0 [get_ports decision]

# Asynchronous inputs
# decision follows the sense input at any time and lands on a two-flop
# synchroniser. rst_n is released at any time and every flop is cleared by it,
# with the search held until the release has passed its own two flops. Neither
# has a clock to be timed against, so each keeps a 10 ns bound on its wires and
# buffers (a tenth of the period, so a release has reached every flop well
# before the next edge), and its hold and removal checks are dropped. The
# comparator's own delay, up to 40 ns, is covered by the search waiting five
# cycles after each trial code before it samples decision. The zero input delay
# only gives their endpoints a clock, and the bound replaces its setup check.
set_input_delay 0 -clock clk [get_ports {decision rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {decision rst_n}]
set_false_path -hold -from [get_ports {decision rst_n}]

# Static input
# period is tied in the tile and never changes while the logic runs, so its
# paths are false. The zero input delay only keeps check_setup from listing it.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
    -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports {period[*]}]
set_input_delay 0 -clock clk [get_ports {period[*]}]
set_false_path -from [get_ports {period[*]}]

# Output loads
# code[5:0], cal and hold each drive one sg13g2_buf_1 in the channel top
# (2.3 fF) over a few fF of wire. code, done and valid also leave the IP, so
# they get 10 fF more for the tile's logic.
set_load 0.005 [get_ports {cal hold}]
set_load 0.015 [get_ports {code[*]}]
set_load 0.010 [get_ports {done valid}]

# Output budgets
# The trim DAC and input switches get four cycles to settle before each
# decision, so in the channel the outputs see no single-cycle path. The tile
# samples done, valid and code on this clock, and is given half the period.
set_output_delay -max 50 -clock clk [get_ports {code[*] cal done valid}]
set_output_delay -min 0 -clock clk [get_ports {code[*] cal done valid hold}]

# hold rises in the edge where cal moves the input switches, and must close the
# output latch before the comparator answers the new code, 23 ns after the edge
# at the earliest. It is given 10 ns.
set_output_delay -max 90 -clock clk [get_ports hold]
