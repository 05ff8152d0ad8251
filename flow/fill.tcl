# Filler cells

# Fill the rows before detailed routing, so that the router sees the fillers
# and its report covers them. The flow's own fill step then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
