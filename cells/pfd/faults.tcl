# PFD planted faults (see tools/faults.tcl).
# pfd_nodelay: the reset delay removed -- the reset NOR drives the q gates'
# reset input (rc) directly and the capacitor's gate is tied to vss (the
# resistor then only feeds the rstb inverter, off the pulse path), so the
# min UP/DN pulse collapses toward the bare loop delay (dead zone risk).
# One edit of three consecutive lines (NOR, resistor, capacitor).  Also used
# by the charge-pump dead-zone check.
faults::def pfd_nodelay pfd/pfd.spice \
    {^xnr qbu qbd r (vdd vss pfd_nor2)\n(xr r rc vss sky130_fd_pr__res_high_po_\S+ l=\S+)\nxc vss rc (vss vss sky130_fd_pr__nfet_01v8 .*)$} \
    "xnr qbu qbd rc \\1\n\\2\nxc vss vss \\3" \
    {reset delay removed: reset NOR drives the q gates' reset directly, RC capacitor disconnected}
