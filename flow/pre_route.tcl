# Before detailed routing: the fillers go in now, so that the router checks the rows as they will
# stay (the flow's own filler step after routing then finds the rows full).
filler_placement $::env(FILL_CELLS)
check_placement -verbose
