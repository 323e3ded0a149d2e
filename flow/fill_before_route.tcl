# Fillers go in before detailed routing, so the router works around them and their rails.
# The flow's own fill step after routing then finds no free site.
filler_placement $::env(FILL_CELLS)
check_placement
