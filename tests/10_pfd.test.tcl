# PFD and Shoji chains (issue 3).  The cheap rows (pfd_pulse, skew) over the
# full 45-corner grid, the rest at the short corner set.
proc pfd_res {bench corner {dir ""}} { resdict $bench $corner $dir }
proc pfd_print {bench keys} {
    source [file join $::root tools corners.tcl]
    foreach c [corners::set_of short] {
        set d [pfd_res $bench $c]
        set l {}
        foreach k $keys { if {[dict exists $d $k]} { lappend l "$k=[dict get $d $k]" } }
        append ::log "RES $bench $c $l\n"
        puts "      $bench $c: $l"
    }
    # and the spread of the first key over every corner run
    set k [lindex $keys 0]; set lo {}; set hi {}
    set fs [glob -directory [file join $::root build results $bench] *.res]
    foreach fn $fs {
        set c [file rootname [file tail $fn]]; set d [resdict $bench $c]
        if {![dict exists $d $k]} continue
        set v [dict get $d $k]
        if {$lo eq "" || $v < [lindex $lo 0]} { set lo [list $v $c] }
        if {$hi eq "" || $v > [lindex $hi 0]} { set hi [list $v $c] }
    }
    puts "      $bench $k over [llength $fs] corners: [join $lo { at }] .. [join $hi { at }]"
}
# simulations: one batch for every test (tools/run_tests.tcl simjob); -cost
# is about the CPU seconds of one deck (grouped benches: up to 9 corners)
simjob pfd_pulse_full -cost 50 pfd_pulse full
simjob pfd_transfer_short -cost 12 pfd_transfer short
simjob pfd_freqdet_short -cost 10 pfd_freqdet short
simjob shoji_skew_standin -cost 7 shoji_skew short
simjob block_skew_full -cost 60 block_skew full
simjob pfd_fault_nodelay -cost 12 pfd_pulse short -fault pfd_nodelay -out [file join $root build fault_pfd]
simjob pfd_pulse_full_wire -cost 50 pfd_pulse full -view wire
simjob block_skew_full_wire -cost 60 block_skew full -view wire
test pfd_pulse_full {
    # a cheap bench: every corner of the 5x3x3 grid
    sim pfd_pulse_full
    spec_pass {pfd_pulse}
    pfd_print pfd_pulse {tmin_ns tmax_ns gain_err_pct}
}
test pfd_transfer_short {
    sim pfd_transfer_short
    source [file join $::root tools corners.tcl]
    foreach c [corners::set_of short] {
        set d [pfd_res pfd_transfer $c]
        assert {[dict get $d pfd_mono] == 1} "non-monotonic near zero at $c"
        # dead zone: small-error gain within 25 % of 1, large-error linearity 0.1 % of T
        assert {abs([dict get $d dz_gain] - 1) < 0.25} "dz_gain at $c: [dict get $d dz_gain]"
        assert {[dict get $d lin_err_pct] < 0.1} "lin_err_pct at $c: [dict get $d lin_err_pct]"
    }
    pfd_print pfd_transfer {pfd_mono dz_gain dw0_ps lin_err_ps}
}
test pfd_freqdet_short {
    sim pfd_freqdet_short
    source [file join $::root tools corners.tcl]
    foreach c [corners::set_of short] {
        assert {[dict get [pfd_res pfd_freqdet $c] freqdet_ok] == 1} "frequency detection wrong at $c"
    }
    pfd_print pfd_freqdet {duty_slow duty_fast}
}
test shoji_skew_standin {
    # cell-level diagnostic: the chains on an ideal 20 fF stand-in load; the
    # skew row is measured in the whole block (block_skew_full)
    sim shoji_skew_standin
    pfd_print shoji_skew {skew_ps skew_up_r_ps skew_up_f_ps}
}
test block_skew_full {
    # the skew row: crossings at the pump's inputs inside the whole block
    sim block_skew_full
    spec_pass {skew}
    pfd_print block_skew {skew_ps skew_up_r_ps skew_up_f_ps skew_dn_r_ps skew_dn_f_ps}
}
test pfd_fault_nodelay {
    # reset delay removed: min pulse collapses below 0.3 ns -> pfd_pulse FAILS
    set out [file join $::root build fault_pfd]
    sim pfd_fault_nodelay
    set o [spec_fail {pfd_pulse} -results $out -fault pfd_nodelay]
    assert {[regexp {pfd_pulse .*FAIL} $o]} $o
}
# The sch+wire view (issue 11): the schematic with the wiring budget each cell
# commits its layout to (cells/<cell>/wires.spice); the layout issue must meet
# these figures, so they are measured on every landing.
test pfd_pulse_full_wire {
    sim pfd_pulse_full_wire
    spec_pass {pfd_pulse} -view wire
}
test block_skew_full_wire {
    sim block_skew_full_wire
    spec_pass {skew} -view wire
}
