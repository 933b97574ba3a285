device two subcircuits down
.include nested_cells.spice
xdut padp padn vss guard
.end
