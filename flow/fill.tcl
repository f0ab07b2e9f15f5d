# fill placed ahead of detailed routing, so the router sees every cell that the layout holds
filler_placement $::env(FILL_CELLS)
check_placement
