# Deliverables a designer integrating OPCRAB needs: LEF, datasheet, model.
test lef_opcrab {
    # the LEF Magic wrote for the laid-out block: six pins, size = layout area
    set lef [file join $::root build layout opcrab opcrab.lef]
    assert {[file exists $lef]} "no LEF: $lef (the layout flow writes it)"
    set f [open $lef]; set t [read $f]; close $f
    assert {[regexp {MACRO opcrab} $t]} "LEF has no MACRO opcrab"
    set pins [regexp -all -inline {\n\s*PIN (\S+)} $t]
    set names {}; foreach {- p} $pins { lappend names $p }
    foreach p {vdd vss ref div cpout bias} { assert {$p in $names} "LEF lacks pin $p (has $names)" }
    assert {[llength $names] == 6} "LEF must have exactly 6 pins, has $names"
    assert {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} "LEF has no SIZE"
    set a [expr {$w*$h*1e-6}]
    set f [open [file join $::root build results layout layout.res]]; set r [read $f]; close $f
    set la [dict get $r area_mm2]
    assert {abs($a-$la)/$la < 0.02} "LEF size $w x $h um = $a mm2 disagrees with layout area $la mm2"
    assert {$a < 0.025} "LEF area $a mm2 over the 0.025 mm2 limit"
}
test datasheet_generates {
    must tclsh [file join $::root tools datasheet.tcl] -o [file join $::root build datasheet_test.md]
    set f [open [file join $::root build datasheet_test.md]]; set t [read $f]; close $f
    source [file join $::root spec spec.tcl]
    dict for {r s} $spec { assert {[regexp "\n\\| $r \\|" $t]} "datasheet lacks row $r" }
}
test release_refuses_while_unmet {
    # make release copies the views only when spec/unmet.tcl is empty: a list
    # with one row must refuse (rc 1) and print the list; a bad list is rc 2
    set C [file join $::root tests cases unmet]
    lassign [tcl tools/release.tcl -unmet [file join $C listed.tcl] -out [file join $::root build release_test]] rc out
    assert {$rc == 1 && [regexp {refused: 1 figure} $out] && [regexp {mism_corners sch} $out]} $out
    assert {![file exists [file join $::root build release_test]]} "a refused release wrote files"
    lassign [tcl tools/release.tcl -unmet [file join $C unknown_row.tcl]] rc out
    assert {$rc == 2 && [regexp {unknown row 'nosuchrow'} $out]} $out
    # and the project's own list: refuses while it holds a row
    set f [open [file join $::root spec unmet.tcl]]; set n [regexp -all -line {^\s*unmet\s} [read $f]]; close $f
    lassign [tcl tools/release.tcl -out [file join $::root build release_test]] rc out
    if {$n} { assert {$rc == 1 && [regexp "refused: $n figure" $out]} $out }
}
test release_copies_when_clean {
    # an empty list and a clean complete run (tests/cases/release/clean.info):
    # the five views are copied; one failure or a subset run: refused (the
    # clean case last, so its copy is what is checked below)
    layout_pass opcrab
    set C [file join $::root tests cases]
    set o [file join $::root build release_test]
    foreach {info rc pat} {failed.info 1 {not a complete, clean make check} subset.info 1 {filter layout} clean.info 0 {release: 5 views}} {
        file delete -force $o
        lassign [tcl tools/release.tcl -unmet [file join $C unmet empty.tcl] -info [file join $C release $info] -out $o] got out
        assert {$got == $rc && [regexp $pat $out]} "$info: rc $got (want $rc): $out"
    }
    foreach f {opcrab.gds opcrab.lef opcrab_pex.spice datasheet.md opcrab.va} { assert {[file exists [file join $o $f]]} "release lacks $f" }
}
