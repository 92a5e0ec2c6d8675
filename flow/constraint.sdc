# junwell controller constraints

current_design junwell_ctrl

# Define the clocks
# The ring runs at up to 210 MHz at the fast corner. The slow corner is timed at the
# same period, which is pessimistic there because the ring runs slower.
set ref_period  50.0
set ring_period 4.76
create_clock -name ref_clk  -period $ref_period  [get_ports ref_clk]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]

# Allow for the ring's jitter and the reference's
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Drive and load the ports
# The Liberty unit is pF, so the outputs see 10 fF.
set data_inputs [get_ports {rst_n en k[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ref_clk ring_clk rst_n en k[*]}]
set_load 0.01 [all_outputs]

# Budget the ports against the reference clock
# The outputs drive buffers into the analog blocks and the macro's pins, which act within
# microseconds, and the inputs come from pins of the macro. A fifth of the REF period
# outside the controller leaves the rest to the wiring inside it.
set port_budget [expr {0.2 * $ref_period}]
set_input_delay  -clock ref_clk -max $port_budget $data_inputs
set_input_delay  -clock ref_clk -min 0.0          $data_inputs
set_output_delay -clock ref_clk -max $port_budget [all_outputs]
set_output_delay -clock ref_clk -min 0.0          [all_outputs]

# Drop hold on the asynchronous inputs
# en, k and rst_n change with no relation to either clock. en and k enter two-flop
# synchronisers, and k is taken only on two equal samples. rst_n clears the reset
# synchroniser at once and is released through it, so any arrival is safe.
set_false_path -hold -from $data_inputs

# Bound the gate and the reset from REF into the ring domain
# The gate enters the ring domain's two-flop synchroniser, so it may arrive at any time
# in a ring period. Both of its edges take the same path, so the window's length does
# not depend on the delay. The released reset clears the ring-domain flops, whose next
# state equals their reset state while the gate is low, so a flop that leaves reset one
# ring edge later holds the same value. One ring period bounds both.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks ring_clk] $ring_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks ring_clk]

# Bound the count from the ring domain into REF
# REF reads the count two REF periods (100 ns) after the gate falls, and at no other
# time. The count stops at most three ring periods after the gate reaches the ring
# domain (one to the first flop, one more if it resolves late, one through the second).
# For the slowest ring that passes (32 counts in 800 ns) that is 75 ns, plus 4.76 ns for
# the gate's path. The count path must settle in the 20 ns that are left. The count
# starts again only two ring periods after the read, so it has no hold check.
set count_settle 20.0
set_max_delay -ignore_clock_latency -from [get_clocks ring_clk] -to [get_clocks ref_clk] $count_settle
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks ref_clk]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
