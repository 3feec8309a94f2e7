# a fault the wire view must see: the overlay lands on the patched copy
faults::def wcap_half wcap/wcap.spice {^c0 n vss 1p$} {c0 n vss 0.5p} "test: half the cell's own capacitance"
