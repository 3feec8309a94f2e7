# The cost ledgers (tools/cost.tcl) and make profile (tools/profile.tcl):
# each deck's CPU read from its shell's `times`, a missing reading is unknown
# (never zero), a garbled or missing ledger is a one-line error, the largest
# items come first whatever their order in the ledger.
set ::CC [file join $root tests cases cost]
test cost_deck_cpu {
    # bash and dash print `times` with different precision
    foreach {log want} [list \
        "RES a 1\n0m0.001s 0m0.002s\n1m2.500s 0m0.250s\n" 62.75 \
        "RES a 1\n0m0.000000s 0m0.004000s\n0m12.100000s 0m0.400000s\n" 12.50] {
        set rest [cost::deck_cpu $log cpu]
        assert {$cpu == $want} "cpu $cpu, want $want"
        assert {$rest eq "RES a 1\n"} "log left: [list $rest]"
    }
    # a deck killed before its shell's times: unknown, the log untouched
    set log "RES a 1\nSegmentation fault\n"
    assert {[cost::deck_cpu $log cpu] eq $log && $cpu eq "?"} "cpu $cpu"
    # one times line alone is not a reading
    cost::deck_cpu "RES a 1\n1m2.5s 0m0.25s\n" cpu
    assert {$cpu eq "?"} "cpu $cpu from one line"
}
test cost_largest_both_orders {
    foreach l [list {{a 1.5} {b 30} {c 7}} {{b 30} {c 7} {a 1.5}} {{c 7} {a 1.5} {b 30}}] {
        set top [cost::largest $l 2]
        assert {$top eq {{b 30} {c 7}}} "from [list $l]: $top"
    }
    assert {[cost::largest {{a ?} {b 2}} 5] eq {{b 2}}} "an unknown is not ranked"
}
test profile_tables {
    set out [must tclsh [file join $::root tools profile.tcl] -dir [file join $::CC good]]
    # totals over every item; the largest test first; runs ordered by CPU
    assert {[regexp {3 items, 1693 CPU-s \(decks 453 CPU-s in 4 decks\)} $out]} $out
    assert {[regexp {item[^\n]*\n\s+pfd_pulse_full\s+662\.1} $out]} $out
    assert {[regexp {max-deck\n\s+cp_deadzone_short\s+cp_deadzone\s+2\s+420\.0\s+300\.0} $out]} $out
    assert {[regexp {Largest decks:\n\s+cp_deadzone\s+tt_1v2_27\s+300\.0} $out]} $out
}
test profile_unknown_cpu_named {
    set out [must tclsh [file join $::root tools profile.tcl] -dir [file join $::CC unknown]]
    assert {[regexp {1 with unknown CPU} $out] && [regexp {unknown CPU[^\n]*\n\s+pfd_pulse ss_1v1_125} $out]} $out
}
test profile_bad_input {
    lassign [tcl tools/profile.tcl -dir [file join $::CC garbled]] rc out
    set out [regsub {\nchild process exited abnormally$} $out ""]
    assert {$rc == 2 && [regexp {decks.tsv:2: malformed line} $out] && [llength [split [string trim $out] \n]] == 1} $out
    lassign [tcl tools/profile.tcl -dir [file join $::CC nosuchdir]] rc out
    assert {$rc == 2 && [regexp {no cost ledger} $out]} $out
    lassign [tcl tools/profile.tcl -n 0 -dir [file join $::CC good]] rc out
    assert {$rc == 2} $out
    lassign [tcl tools/profile.tcl -bogus] rc out
    assert {$rc == 2 && [regexp {^profile: } $out]} $out
}
test profile_against_base {
    # deck runs before -> after, the largest before first; a run only on one
    # side shows 0 on the other
    set out [must tclsh [file join $::root tools profile.tcl] -dir [file join $::CC good] -base [file join $::CC base]]
    assert {[regexp {against \S+: 1120 -> 453 CPU-s} $out]} $out
    assert {[regexp {before +after +decks\n +lock +790\.0 +0\.0 +1 -> 0 *\n +cp_deadzone +330\.0 +420\.0 +2 -> 2 *\n +pfd_pulse +0\.0 +33\.1 +0 -> 2} $out]} $out
    lassign [tcl tools/profile.tcl -dir [file join $::CC good] -base [file join $::CC nosuchdir]] rc out
    assert {$rc == 2 && [regexp {no cost ledger} $out]} $out
}
