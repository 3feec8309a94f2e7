# PFD planted faults (see tools/faults.tcl).
# pfd_nodelay: the reset NAND takes the flip-flop outputs directly, bypassing
# the slow inverters -> the min UP/DN pulse collapses toward the bare loop
# delay (dead zone risk). Also used by the charge-pump dead-zone check.
faults::def pfd_nodelay pfd/pfd.spice {^xrst qud qdd rstb vdd vss pfd_nand2x$} \
    {xrst qu qd rstb vdd vss pfd_nand2x} \
    {reset delay removed: reset NAND fed from the flip-flops, not the delay chain}
