* hand-made hierarchy for the npn node test
.include npn_cells.spice
xdut vdda vref out top
.end
