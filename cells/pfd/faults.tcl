# PFD planted faults (see tools/faults.tcl).
# pfd_nodelay: the reset logic after the delay (rcd inverter) takes
# the reset NAND output directly instead of the RC node, bypassing the poly
# resistor and the MOS capacitor -> the min UP/DN pulse collapses toward the
# bare loop delay (dead zone risk). Also used by the charge-pump dead-zone
# check.
faults::def pfd_nodelay pfd/pfd.spice {^xlg rc rsn rcd rstb vdd vss pfd_rlog$} \
    {xlg rsn rsn rcd rstb vdd vss pfd_rlog} \
    {reset delay removed: reset logic fed from the reset NAND, not the RC node}
