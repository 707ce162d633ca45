# Fillers before detailed routing, so that the router sees them; the flow's own fill step then finds the rows full
filler_placement $::env(FILL_CELLS)
check_placement
