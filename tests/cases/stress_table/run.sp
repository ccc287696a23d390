* hand-written case of the stress table
.include cells.spice
XDUT  a b c0 pair
.end
