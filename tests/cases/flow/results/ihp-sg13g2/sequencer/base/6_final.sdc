###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
create_clock -name WCLK -period 4.0000 [get_ports {WCLK}]
set_propagated_clock [get_clocks {WCLK}]
set_false_path\
    -from [list [get_ports {PD}]\
           [get_ports {RST_N}]]
set_load -pin_load 0.0100 [get_ports {READY}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0600
