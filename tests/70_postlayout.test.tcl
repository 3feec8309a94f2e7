# Post-layout: the R+C-extracted netlists (build/layout/<cell>/<cell>_pex.spice,
# written by the layout tests) replace the schematics in the benches, at tt and
# the two extreme corners; the table must still hold.
set ::pex_benches {pfd_pulse shoji_skew bias_supply cp_mismatch cp_transfer cp_deadzone cp_locked}
set ::pex_rows {pfd_pulse skew bias_supply mism_tt mism_corners span_lo span_hi icp_tt icp_corners deadzone transfer qlock iq}
test postlayout_benches {
    foreach b $::pex_benches {
        assert {[file exists [file join $::root bench $b.spice]]} "bench $b missing"
        bench $b ext -view pex
    }
}
test postlayout_spec { spec_pass $::pex_rows -view pex }
