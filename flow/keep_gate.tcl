# The a21o's B1 pair keeps a closed gate from drawing current as WCLK toggles, so the gate keeps
# its cell and WCLK reaches B1 with no buffer. Global connections skip a do-not-touch instance,
# so its supply pins are connected first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set gate [[ord::get_db_block] findInst clock_gate]
if {$gate eq "NULL"} {
  error "the synthesised netlist has no clock_gate"
}
foreach supply {VDD VSS} {
  if {[[$gate findITerm $supply] getNet] eq "NULL"} {
    error "clock_gate/$supply is not connected"
  }
}

set_dont_touch [get_cells clock_gate]
set_dont_touch [get_nets WCLK]
