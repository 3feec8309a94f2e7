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

# cp_bleed_shrunk: the "bleed" branches of this topology are the dump holder's
# switched sinks XHS1/XHS2 (about Icp each while dirty; the paper's M5/M6
# bleeds kept the switched mirror gates from collapsing, these keep the dump
# node -- and through the idle switch pu/pd -- from collapsing).  Both drawn
# 4x too narrow (W 60 -> 15 um: ~19 uA instead of ~75 uA each), the kind of
# slip a finger count makes, the devices still present and working.  During
# a long DN-only pulse the UP source (Icp) flows into dump while S1+S2 sink
# only ~Icp/2; the pull-up-only follower cannot take the excess, dump and pu
# rise, and the charge on pu is dumped into cpout when UP next steers out.
# Fair: every dirty state (phase errors beyond ~2.5 ns) is affected, while at
# lock (zero phase) the holder is never enabled, so qlock is expected NOT to
# see it; the transfer row is the check that must fail.
faults::def cp_bleed_shrunk cp/cp.spice \
    {^(XHS1 hs1  vhb vss vss sky130_fd_pr__nfet_01v8_lvt) w=60 (l=0.5 m=1\n[^\n]*\nXHS2 hs2  vhb vss vss sky130_fd_pr__nfet_01v8_lvt) w=60 (l=0.5 m=1)$} \
    {\1 w=15 \2 w=15 \3} \
    {dump-holder sinks XHS1/XHS2 (the bleeds) 4x too narrow (W 60 -> 15 um)}
