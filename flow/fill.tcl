# ----------------------------------------------------------------------------
# fill.tcl  Filler cells ahead of detailed routing
# ----------------------------------------------------------------------------

# The router then sees the fillers' rails, and the later fill step finds no gap.
filler_placement $::env(FILL_CELLS)
