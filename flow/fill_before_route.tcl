# Fill ahead of detailed routing

# Place the fill before the router, so that it routes around finished rows
filler_placement $::env(FILL_CELLS)
check_placement
