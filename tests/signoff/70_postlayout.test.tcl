# make postlayout: the block benches on the extracted netlists at tt and the
# two extreme corners (the PFD and chains on their cells' extraction, the pump
# benches on the flat top-level extraction opcrab_pex.spice, the real block
# with its wiring), and the whole post-layout table.  Needs `make layout`.
# Not in make check: pfd_pulse, skew, transfer and qlock fail post-layout
# today (issue 6; figures in docs/layout.md), and the three pump benches cost
# ~1 core-hour at three corners.
set ::pex_benches {pfd_pulse shoji_skew bias_supply cp_mismatch cp_transfer cp_deadzone cp_locked}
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
