# =============================================================================
# sequencer.sdc         sequencer timing at the tester and the comparator
# =============================================================================

current_design sequencer

# Tester clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Comparator strobe
# The gated clock leaves on its own port, and the comparator's decision counts
# from it. Defined on the port, the clock carries the latency through the
# clock gate and the output buffer. The port has no output delay, so it is
# reported as an unconstrained endpoint, because nothing downstream samples it.
create_generated_clock -name strobe -combinational \
    -source [get_ports clk] [get_ports strobe]

# Clocks of the routed design
# The flow reads this file again once the tree is built, with
# ::clock_tree_built set, and from then on the clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# A pad cell's core-side buffer drives each input. The tester's outputs drive
# a pad's core-side input and the route to it (20 fF), the strobe drives the
# comparator's clock inverter and its short route (10 fF), and each code bit
# a kit buffer beside the detector's trim (10 fF).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [get_ports {tone_req pass done}]
set_load 0.010 [get_ports strobe]
set_load 0.010 [get_ports {code[*]}]

# Tester inputs
# Every register takes the falling edge, so the tester drives rst_n,
# test_en, en and autozero at the rising edge of clk, half a cycle away. 5 ns
# covers the tester's edge placement and the channel skew.
set_input_delay -clock clk -max 5.0 [get_ports {rst_n test_en en autozero}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n test_en en autozero}]

# Comparator decision
# The SR latch behind the StrongARM holds through the precharge, so decision
# moves only after a rising strobe. 10 ns is the resolve time allowed for a
# small input.
set_input_delay -clock strobe -max 10.0 [get_ports decision]
set_input_delay -clock strobe -min 0.0  [get_ports decision]

# Tester outputs
# The tester compares at the rising edge of clk, half a cycle after the
# falling edge that launches them.
set_output_delay -clock clk -max 5.0 [get_ports {tone_req pass done}]
set_output_delay -clock clk -min 0.0 [get_ports {tone_req pass done}]

# Trim code
# The detector strobes a new code 125 ns after the falling edge that sets it.
# The code is held to the tester outputs' half cycle, which leaves the rest
# to the filter's settling.
set_output_delay -clock clk -max 5.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
