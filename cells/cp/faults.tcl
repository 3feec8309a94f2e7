# Charge-pump planted faults (see tools/faults.tcl).
#
# cp_mirror_20pct: the UP output device M4u (XMPU, the output side of the
# MPD:MPU mirror that sets Icp) drawn 20 % wide (W 305 -> 366 um).  The
# calibration loop can raise the DN sink by at most +17 % (its trim range is
# asymmetric on purpose: -41 %..+17 %, README), so a 20 % too strong UP
# source is beyond what it can follow: the mismatch rows must FAIL.  (A
# deficit on this side, e.g. the UP source weakened by headroom at the top of
# the span, is inside the -41 % side and is calibrated out.)
faults::def cp_mirror_20pct cp/cp.spice \
    {^XMPU pu  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=305 l=1 m=1 } \
    {XMPU pu  ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=366 l=1 m=1 } \
    {UP output device M4u 20 % oversized (MPU:MPD = 9.15 instead of 7.6)}
