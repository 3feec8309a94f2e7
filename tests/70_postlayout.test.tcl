# Post-layout in make check: every row of the table on the extracted (R+C)
# netlists that the layout tests wrote (build/layout/<cell>/<cell>_pex.spice):
# the PFD pulse on the PFD's extraction, the bias on the bias cell's, the skew
# and the pump benches on the flat extraction of the whole block
# (opcrab_pex.spice: the real wiring between PFD, chains and pump), the pump's
# mismatch on its own extraction (tests/40, layout_cp_pex_spec).  pfd_pulse
# and skew over the full 45-corner grid, the rest at tt and both extremes
# (ext).  Each row is then held against the table on its own (-view pex);
# spec/unmet.tcl lists the rows that do not meet it yet.
set ::pex_rows {pfd_pulse skew bias_supply bias_start mism_tt mism_corners span_lo span_hi
    icp_tt icp_corners deadzone transfer qlock iq}
simjob postlayout_benches -cost 400 cp_deadzone,cp_transfer,cp_locked ext -view pex
simjob postlayout_benches -cost 120 block_skew,pfd_pulse full -view pex
simjob postlayout_benches -cost 20 bias_startup,bias_supply ext -view pex
test postlayout_benches {
    # in the simulation batch (every bench runs even if one fails: a corner
    # without its figure then fails its row below)
    sim postlayout_benches
}
foreach r $::pex_rows { test postlayout_$r [list spec_pass [list $r] -view pex] }
