# Two-channel calibration logic of the comparator macro, 10 MHz clock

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
# Each decision comes from its comparator's sg13g2_inv_1, whose input (the gain node)
# moves slowly at small overdrive, so the inverter is given a 5 ns input edge.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
    -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y \
    -input_transition_rise 5.0 -input_transition_fall 5.0 [get_ports {decision_a decision_b}]

# Asynchronous inputs
# Each decision follows its sense input at any time and lands on a two-flop
# synchroniser. rst_n is released at any time and every flop is cleared by it,
# with the search held until the release has passed its own two flops. Neither
# has a clock to be timed against, so each keeps a 10 ns bound on its wires and
# buffers (a tenth of the period, so a release has reached every flop well
# before the next edge), and its hold and removal checks are dropped. The
# comparator's own delay, up to 40 ns, is covered by the search waiting five
# cycles after each trial code before it samples decision. The zero input delay
# only gives their endpoints a clock, and the bound replaces its setup check.
set_input_delay 0 -clock clk [get_ports {decision_a decision_b rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {decision_a decision_b rst_n}]
set_false_path -hold -from [get_ports {decision_a decision_b rst_n}]

# Static inputs
# period and pair are tied in the tile and never change while the logic runs, so
# their paths are false. The zero input delay only keeps check_setup from listing them.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
    -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports {period[*] pair}]
set_input_delay 0 -clock clk [get_ports {period[*] pair}]
set_false_path -from [get_ports {period[*] pair}]

# Output loads
# code, cal, hold and sel of each channel drive one sg13g2_buf_1 in the macro
# (2.3 fF) over a few fF of wire. code, done and valid also leave the IP, so they
# get 10 fF more for the tile's logic.
set_load 0.005 [get_ports {cal_a cal_b hold_a hold_b sel_a sel_b}]
set_load 0.015 [get_ports {code_a[*] code_b[*]}]
set_load 0.010 [get_ports {done valid_a valid_b}]

# Output budgets
# The trim DACs and input switches get four cycles to settle before each
# decision, so in the macro the outputs see no single-cycle path. The tile
# samples done, valid and code on this clock, and is given half the period.
set_output_delay -max 50 -clock clk [get_ports {code_a[*] code_b[*] cal_a cal_b done valid_a valid_b}]
set_output_delay -min 0 -clock clk [all_outputs]

# hold rises in the edge where cal moves the input switches, and must close the
# output latch before the comparator answers the new code, 23 ns after the edge
# at the earliest. It is given 10 ns, and so is sel, which turns the output
# multiplexer to the other channel's latch in the same edge.
set_output_delay -max 90 -clock clk [get_ports {hold_a hold_b sel_a sel_b}]
