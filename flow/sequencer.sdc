current_design sequencer

create_clock -name WCLK -period 4.0 [get_ports WCLK]
set_clock_uncertainty 0.1 [get_clocks WCLK]
set_input_transition 0.1 [all_inputs]

# read again after the clock tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The a21o ORs WCLK into the gated clock, and OpenSTA infers no gating check on it. Its enables
# A1 and A2 must change while WCLK is high, after the rising edge that launched them and before
# the next falling edge, so each is a data check against B1. The multicycle paths move the
# checks from the default zero-cycle edges onto the launching cycle.
foreach enable {A1 A2} {
  set_data_check -fall_from [get_pins clock_gate/B1] -to [get_pins clock_gate/$enable] -setup 0
  set_data_check -rise_from [get_pins clock_gate/B1] -to [get_pins clock_gate/$enable] -hold 0
}
set_multicycle_path -setup 1 -to [get_pins {clock_gate/A1 clock_gate/A2}]
set_multicycle_path -hold -1 -to [get_pins {clock_gate/A1 clock_gate/A2}]

# PD is asynchronous to WCLK. It reaches the registers only through the two-stage synchroniser
# (wake_sync1), and at the clock gate its change opens a closed gate at any phase of WCLK, where a
# runt first pulse reaches only the synchroniser's first stage and registers whose D equals Q.
set_false_path -from [get_ports PD]

# RST_N asserts asynchronously and is released at any phase of WCLK. On the first edge after the
# release, every register except the synchroniser's first stage has D equal to its reset value,
# so recovery and removal need no timing.
set_false_path -from [get_ports RST_N]

# header drivers, clamp and READY pin
set_output_delay -max 1.0 -clock WCLK [get_ports {EN[*] CLAMP READY}]
set_output_delay -min 0.0 -clock WCLK [get_ports {EN[*] CLAMP READY}]
set_load 0.01 [get_ports {EN[*] CLAMP READY}]
