# Charge-pump planted faults (see tools/faults.tcl).
# cp_mirror_20pct: the UP output device M4u is drawn 20 % wide (W 4 -> 4.8 um
# per finger).  The replica loop only sees the replica devices, so the real
# UP current is 20 % high against DN: mismatch must FAIL.
faults::def cp_mirror_20pct cp/cp.spice \
    {^XM4U  cpout gu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=16$} \
    {XM4U  cpout gu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 m=16} \
    {UP output mirror device 20 % oversized (M4u:M3u = 2.4 instead of 2)}
# cp_bleed_shrunk: the UP bleed source M6u shrunk from 4 fingers to 1 (1/4:
# 0.6 uA instead of 2.5 uA).  A factor 4 is a plausible layout/netlist slip
# (finger count), still leaves a bleed (the gate does reach VDD eventually)
# and keeps the DC current nearly unchanged (I3 = Iqp - Ism moves 5 %), so
# only the switching (turn-off tail charge) should expose it: qlock/transfer.
faults::def cp_bleed_shrunk cp/cp.spice \
    {^XM6U  gu     ism_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=4$} \
    {XM6U  gu     ism_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=1} \
    {UP bleed source M6u shrunk 4x (slow mirror turn-off)}
