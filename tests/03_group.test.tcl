# Corner groups (tools/group.tcl): corners sharing a library section run in
# one deck.  The figures must equal those of one deck per corner, a template
# that could carry state from one corner to the next is refused in one line,
# and the output is split at the deck's CORNER lines.
set ::GC [file join $root tests cases group]
# a scratch root: the project's tools, cells and models, the test benches
proc group_root {} {
    set R [file join $::root build grouproot]
    file delete -force $R
    file mkdir [file join $R tools] [file join $R bench]
    foreach f [glob [file join $::root tools *.tcl]] { file copy $f [file join $R tools] }
    foreach d {cells spec models} { file link -symbolic [file join $R $d] [file join $::root $d] }
    foreach f {grouptest single} { file copy [file join $::GC $f.spice] [file join $R bench $f.spice] }
    return $R
}
test group_same_figures {
    set R [group_root]
    set cs {tt_1v1_m40 ff_1v2_27 tt_1v3_125}
    set o1 [must tclsh [file join $R tools run_bench.tcl] grouptest {*}$cs -j 1]
    must tclsh [file join $R tools run_bench.tcl] single {*}$cs -j 1
    # two decks: tt (two corners) and ff
    assert {[regexp {3 corner\(s\) in 2 deck\(s\)} $o1]} $o1
    foreach c $cs {
        set g [resdict grouptest $c [file join $R build results]]
        set s [resdict single $c [file join $R build results]]
        assert {$g eq $s} "$c grouped {$g} against one deck {$s}"
        # each corner got its own supply and temperature, and the previous
        # corner's alter was undone (idn well above zero)
        lassign [split [string range $c 3 end] _] v t
        assert {[dict get $g vdd_V] == [string map {v .} $v] && [dict get $g temp_C] == [string map {m -} $t]} $g
        assert {[dict get $g idn_uA] > 10} $g
    }
    # supply and temperature reach the devices: hot 1.3 V against cold 1.1 V
    set hot [resdict grouptest tt_1v3_125 [file join $R build results]]
    set cold [resdict grouptest tt_1v1_m40 [file join $R build results]]
    assert {[dict get $hot ir_uA] != [dict get $cold ir_uA]} "$hot / $cold"
}
test group_lint_refuses {
    foreach {case pat} {
        setplot    {no setplot, const or set}
        const      {no setplot, const or set}
        set        {no setplot, const or set}
        temp       {@TEMP@ only on the .temp line}
        vddexpr    {@VDD@ only as a whole value}
        corner     {@CORNER@ and @BUILD@ only in the .control body}
        twocontrol {exactly one .control}
        early      {makes its vectors after its first analysis}
    } {
        set f [open [file join $::GC lint $case.spice]]; set t [read $f]; close $f
        set e [group::lint $t]
        assert {[llength $e] >= 1 && [string match *$pat* [lindex $e 0]]} "$case: $e"
    }
    set f [open [file join $::GC grouptest.spice]]; set t [read $f]; close $f
    assert {[group::lint $t] eq {}} [group::lint $t]
    # the runner stops on it in one line, before any deck
    set R [group_root]
    file copy -force [file join $::GC lint set.spice] [file join $R bench grouptest.spice]
    lassign [run tclsh [file join $R tools run_bench.tcl] grouptest tt_1v2_27] rc out
    assert {$rc == 2 && [regexp {^run_bench: bench grouptest: control line \d+ 'set x = 1'} $out]} $out
}
test group_split_and_balance {
    set d [group::split_log "load\nCORNER a\nRES x 1\nCORNER b\nRES x 2\n"]
    assert {[dict keys $d] eq {a b}} $d
    assert {[dict get $d a] eq "load\nRES x 1\n" && [dict get $d b] eq "load\nRES x 2\n"} $d
    # groups by library and seed, in the order given
    proc ::gkey {c} { lindex [split $c _] 0 }
    assert {[group::plan {tt_a ss_a tt_b ff_a ss_b} gkey] eq {{tt_a tt_b} {ss_a ss_b} ff_a}}
    # fewer decks than jobs: the largest is halved in place, wherever it is
    proc ::qflat {q} { join [lmap x $q {concat [lindex $x 0] : [lindex $x 1]}] " | " }
    set q [qflat [group::balance {{b {f1}} {a {t1 t2 t3 t4 t5}}} 3]]
    assert {$q eq "b : f1 | a : t1 t2 t3 | a : t4 t5"} $q
    set q [qflat [group::balance {{a {t1 t2 t3 t4 t5}} {b {f1 f2}}} 3]]
    assert {$q eq "a : t1 t2 t3 | a : t4 t5 | b : f1 f2"} $q
    set q [qflat [group::balance {{b {f1 f2}} {a {t1 t2 t3 t4 t5}}} 4]]
    assert {$q eq "b : f1 f2 | a : t1 t2 | a : t3 | a : t4 t5"} $q
    # enough decks already: nothing split, the order kept
    set q [qflat [group::balance {{a {t1 t2}} {b {f1 f2 f3}}} 2]]
    assert {$q eq "a : t1 t2 | b : f1 f2 f3"} $q
    # single corners cannot be split further
    assert {[llength [group::balance {{a t1} {b f1}} 8]] == 2}
}
