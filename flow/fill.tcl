# Fillers are placed ahead of detailed routing, which then routes around them cleanly
filler_placement $::env(FILL_CELLS)
check_placement
