# Post-layout: extracted netlists (build/layout/<cell>/<cell>_pex.spice,
# written by the layout tests; R+C, parallel fingers merged) replace the
# schematics in the benches at tt and the two extreme corners, and the table
# must still hold.  The block benches (transfer, dead zone, locked charge) run
# on the flat top-level extraction (opcrab_pex.spice: the real block, with the
# wiring between the cells); cp_mismatch ran in tests/40 (layout_cp_pex_spec).
set ::pex_benches {pfd_pulse shoji_skew bias_supply cp_transfer cp_deadzone cp_locked}
set ::pex_rows {pfd_pulse skew bias_supply mism_tt mism_corners span_lo span_hi icp_tt icp_corners deadzone transfer qlock iq}
test postlayout_benches {
    # every bench runs even if one fails (each failure is reported)
    set errs {}
    foreach b $::pex_benches {
        assert {[file exists [file join $::root bench $b.spice]]} "bench $b missing"
        if {[catch {bench $b ext -view pex} e]} { lappend errs $e }
    }
    if {[llength $errs]} { error [join $errs \n] }
}
test postlayout_spec { spec_pass $::pex_rows -view pex }
