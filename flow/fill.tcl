# Fillers ahead of detailed routing

# Fill the rows without decaps
filler_placement $::env(FILL_CELLS)
check_placement
