# Post-layout in make check: the static rows on the extracted netlists
# (build/layout/<cell>/<cell>_pex.spice, R+C, written by the layout tests) at
# tt and the two extreme corners.  cp_mismatch ran in tests/40
# (layout_cp_pex_spec).  The block benches (PFD pulse, skew, transfer, dead
# zone, locked charge) on the extracted top are `make postlayout`
# (tests/signoff/): they do not yet meet the table (issue 6, docs/layout.md).
test postlayout_static {
    bench bias_supply ext -view pex
    spec_pass {bias_supply mism_tt mism_corners span_lo span_hi icp_tt icp_corners} -view pex
}
