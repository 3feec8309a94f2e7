# Layout: DRC (Magic + KLayout full deck), LVS (netgen, unique match, no
# property errors, finger counts), guard rings, PEX; and planted layout faults,
# each of which must make its check fail.  Flow: tools/layout.tcl.
set ::LC [file join $root tests cases layout]
proc layout_run {cell args} {
    set extra {}
    if {![file exists [file join $::root cells $cell $cell.tcl]]} {
        set extra [list -gen [file join $::LC $cell.tcl] -spice [file join $::LC $cell.spice]]
    }
    run tclsh [file join $::root tools layout.tcl] $cell {*}$extra {*}$args
}
proc layout_pass {cell args} {
    lassign [layout_run $cell {*}$args] rc out
    if {$rc} { error "layout flow of $cell failed:\n$out" }
    foreach {k v} {drc_magic 0 drc_klayout 0 lvs_match 1 lvs_property_errors 0 fingers_ok 1 rings_ok 1 pex_pins_ok 1} {
        if {[regexp "\n  $k +(\\S+)" $out -> got]} { assert {$got == $v} "$cell: $k is $got\n$out" }
    }
    return $out
}
# a planted fault: the flow must fail, and the named result must show it
proc layout_fault {cell fault steps key bad} {
    lassign [layout_run $cell -fault $fault -steps $steps] rc out
    if {!$rc} { error "fault $fault on $cell: flow passed but must fail\n$out" }
    if {![regexp "\n  $key +(\\S+)" $out -> got] || !([string is double -strict $got] && [expr "$got $bad"])} {
        error "fault $fault on $cell: $key must be $bad, got [expr {[info exists got] ? $got : {none}}]\n$out"
    }
    return $out
}

# ---- the flow itself, on a small test cell (tests/cases/layout/lt_demo) ----
test layout_demo_clean {
    set out [layout_pass lt_demo]
    assert {[regexp {pex_res +([0-9]+)} $out -> n] && $n > 0} "PEX must carry resistors"
}
test layout_demo_fault_open_bias   { layout_fault lt_demo open:bias   gen,lvs lvs_match {== 0} }
test layout_demo_fault_short       { layout_fault lt_demo short:bias,out gen,lvs lvs_match {== 0} }
test layout_demo_fault_spacing {
    set out [layout_fault lt_demo spacing gen,drc,klayout drc_magic {> 0}]
    assert {[regexp {drc_klayout +([0-9]+)} $out -> n] && $n > 0} "KLayout must see the spacing cut too"
}
test layout_demo_fault_ring_removed { layout_fault lt_demo ring_removed gen,rings rings_ok {== 0} }
test layout_demo_fault_ring_gap     { layout_fault lt_demo ring_gap gen,rings rings_ok {== 0} }
test layout_demo_fault_missize      { layout_fault lt_demo missize:xmo gen,lvs lvs_property_errors {== 1} }

# ---- the project's cells: every cell with a generator ----
foreach c {shoji pfd bias cp opcrab} {
    if {![file exists [file join $root cells $c $c.tcl]]} continue
    test layout_${c}_clean [list layout_pass $c]
}
# planted faults on the real layout: bias strap opened, key device mis-sized
if {[file exists [file join $root cells opcrab opcrab.tcl]]} {
    test layout_opcrab_area { spec_pass area }
    test layout_opcrab_fault_bias_open { layout_fault opcrab open:bias gen,lvs lvs_match {== 0} }
} elseif {[file exists [file join $root cells bias bias.tcl]]} {
    test layout_bias_fault_bias_open { layout_fault bias open:bias gen,lvs lvs_match {== 0} }
}
if {[file exists [file join $root cells cp cp.tcl]]} {
    test layout_cp_fault_missize { layout_fault cp missize:xm4u gen,lvs lvs_property_errors {== 1} }
}
