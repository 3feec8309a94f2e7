# Layout: DRC (Magic + KLayout full deck), LVS (netgen, unique match, no
# property errors, finger counts), guard rings, PEX; the area row; and
# planted layout faults, each of which must make its check fail.  Flow:
# tools/layout.tcl.  The layout runs of all selected tests are started
# together, in parallel (LAYOUT_JOBS, default: processors, at most 8), the
# first time a test needs one; each test then reads its run's output.
set ::LC [file join $root tests cases layout]
source [file join $root tools lay netlist.tcl]

# ---- batch of layout runs -------------------------------------------------
set ::layjobs {}   ;# tag -> {test cell args}
set ::layout_res {} ;# tag -> {rc output}
proc layjob {test tag cell args} { dict set ::layjobs $tag [list $test $cell $args] }
proc layout_cmd {cell args} {
    set extra {}
    if {![file exists [file join $::root cells $cell $cell.tcl]]} {
        set extra [list -gen [file join $::LC $cell.tcl] -spice [file join $::LC $cell.spice]]
    }
    list tclsh [file join $::root tools layout.tcl] $cell {*}$extra {*}$args
}
proc layout_batch {} {
    if {[info exists ::layout_ran]} return
    set ::layout_ran 1
    set flt [expr {[info exists ::filter] ? $::filter : "*"}]
    set queue {}
    dict for {tag j} $::layjobs {
        lassign $j test cell args
        if {[string match $flt $test]} { lappend queue $tag }
    }
    # the longest runs first: the top and the pump (~60-100 s of one core
    # each), then the small cells (~10-15 s) and the demo cell (1-9 s)
    set queue [lsort -command {apply {{a b} {
        set w {opcrab 3 cp 2}
        set ca [lindex [dict get $::layjobs $a] 1]; set cb [lindex [dict get $::layjobs $b] 1]
        expr {([dict exists $w $cb] ? [dict get $w $cb] : 0) - ([dict exists $w $ca] ? [dict get $w $ca] : 0)}
    }}} $queue]
    set n 2
    catch { set n [exec nproc] }
    if {[info exists ::env(LAYOUT_JOBS)]} { set n $::env(LAYOUT_JOBS) }
    set n [expr {max(1, min($n, 8))}]
    # its own item in the cost table (tools/run_tests.tcl cost_item)
    cost_item "layout batch" [list layout_run_queue $queue $n]
}
proc layout_run_queue {queue n} {
    set ::lay_running 0
    while {[llength $queue] || $::lay_running} {
        while {[llength $queue] && $::lay_running < $n} {
            set tag [lindex $queue 0]; set queue [lrange $queue 1 end]
            lassign [dict get $::layjobs $tag] test cell args
            set ch [open |[concat [layout_cmd $cell {*}$args] [list 2>@1]] r]
            fconfigure $ch -blocking 0
            set ::lay_buf($ch) ""
            fileevent $ch readable [list layout_collect $ch $tag]
            incr ::lay_running
        }
        vwait ::lay_running
    }
    return ok
}
proc layout_collect {ch tag} {
    append ::lay_buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    dict set ::layout_res $tag [list $rc $::lay_buf($ch)]
    unset ::lay_buf($ch)
    incr ::lay_running -1
}
proc layout_get {tag} {
    layout_batch
    if {![dict exists $::layout_res $tag]} {
        # not in the batch (test selected by another name): run it now
        lassign [dict get $::layjobs $tag] test cell args
        dict set ::layout_res $tag [run {*}[layout_cmd $cell {*}$args]]
    }
    lassign [dict get $::layout_res $tag] rc out
    append ::log "\$ layout run $tag\n$out\n(rc $rc)\n"
    return [list $rc $out]
}
proc result_of {out key} {
    if {[regexp "\n  $key +(\\S+)" $out -> v]} { return $v }
    return ""
}
# a clean run: every check passes
proc layout_pass {tag} {
    lassign [layout_get $tag] rc out
    if {$rc} { error "layout flow $tag failed:\n[string range $out end-3000 end]" }
    foreach {k v} {drc_magic 0 drc_klayout 0 lvs_match 1 lvs_property_errors 0 fingers_ok 1 rings_ok 1 pex_pins_ok 1} {
        set got [result_of $out $k]
        assert {$got ne "" && $got == $v} "$tag: $k is '$got', must be $v"
    }
    return $out
}
# a planted fault: the flow must fail, and the named result must show it
proc layout_fault {tag key bad} {
    lassign [layout_get $tag] rc out
    if {!$rc} { error "fault $tag: flow passed but must fail\n[string range $out end-2000 end]" }
    set got [result_of $out $key]
    if {![string is double -strict $got] || !([expr "$got $bad"])} {
        error "fault $tag: $key must be $bad, got '$got'\n[string range $out end-2000 end]"
    }
    return $out
}

# ---- the flow itself, on a small test cell (tests/cases/layout/lt_demo) ----
layjob layout_demo_clean lt_demo lt_demo
layjob layout_demo_fault_open_bias lt_demo+open lt_demo -fault open:bias -steps gen,lvs
layjob layout_demo_fault_short lt_demo+short lt_demo -fault short:bias,out -steps gen,lvs
layjob layout_demo_fault_spacing lt_demo+spacing lt_demo -fault spacing -steps gen,drc,klayout
layjob layout_demo_fault_ring_removed lt_demo+ring_removed lt_demo -fault ring_removed -steps gen,rings
layjob layout_demo_fault_ring_gap lt_demo+ring_gap lt_demo -fault ring_gap -steps gen,rings
layjob layout_demo_fault_missize lt_demo+missize lt_demo -fault missize:xmo -steps gen,lvs
test layout_demo_clean {
    set out [layout_pass lt_demo]
    assert {[result_of $out pex_res] > 0} "PEX must carry resistors"
}
test layout_demo_fault_open_bias   { layout_fault lt_demo+open lvs_match {== 0} }
test layout_demo_fault_short       { layout_fault lt_demo+short lvs_match {== 0} }
test layout_demo_fault_spacing {
    set out [layout_fault lt_demo+spacing drc_magic {> 0}]
    assert {[result_of $out drc_klayout] > 0} "KLayout must see the spacing cut too"
}
test layout_demo_fault_ring_removed { layout_fault lt_demo+ring_removed rings_ok {== 0} }
test layout_demo_fault_ring_gap     { layout_fault lt_demo+ring_gap rings_ok {== 0} }
test layout_demo_fault_missize      { layout_fault lt_demo+missize lvs_property_errors {== 1} }

# ---- the project's cells: every cell with a generator ----
foreach c {shoji pfd bias cp opcrab} {
    if {![file exists [file join $root cells $c $c.tcl]]} continue
    layjob layout_${c}_clean $c $c
    test layout_${c}_clean [list layout_pass $c]
}

# ---- the whole block: area, PEX, planted faults on the real layout ----
if {[file exists [file join $root cells opcrab opcrab.tcl]]} {
    # Fault targets from the schematics (they change): a bias strap = a net
    # between the bias and pump instances; the two gate nets of the pump's UP
    # steering pair (the PMOS pair on pu: driver outputs in cp_logic to the
    # switches, the longest nets of the timing path; the chain outputs now
    # end at the drivers beside the chains, on tracks too short for the
    # planted met4 bridge); the pump's output device (drives cpout; else its
    # widest).
    set top [nl::read [file join $root cells opcrab opcrab.spice]]
    set inst {}
    foreach e [dict get $top opcrab elems] { dict lappend inst [dict get $e model] {*}[dict get $e nodes] }
    proc ::shared {a b} { set o {}; foreach n $a { if {$n in $b && $n ni {vdd vss} && $n ni $o} { lappend o $n } }; return $o }
    set ::strap_top [lindex [shared [dict get $inst bias] [dict get $inst cp]] 0]
    set ::short_top {}
    set ::cpout_dev ""; set wmax 0
    foreach d [nl::flatten [nl::read [file join $root cells cp cp.spice]] cp] {
        if {[string match *pfet* [dict get $d model]] && [dict get $d s] eq "pu"} { lappend ::short_top xcp_[dict get $d g] }
        if {[dict get $d d] eq "cpout" && [string match *pfet* [dict get $d model]] && ![string match xcp_* $::cpout_dev]} { set ::cpout_dev xcp_[dict get $d name] }
        set tw [expr {[dict get $d w]*[dict get $d m]}]
        if {$::cpout_dev eq "" || (![string match xcp_* $::cpout_dev] && $tw > $wmax)} { set wmax $tw; set ::cpout_dev [dict get $d name] }
    }
    if {![string match xcp_* $::cpout_dev]} { set ::cpout_dev xcp_$::cpout_dev }
    set ::short_top [lrange [lsort -unique $::short_top] 0 1]
    layjob layout_opcrab_fault_bias_strap opcrab+open opcrab -fault open:$::strap_top -steps gen,lvs
    layjob layout_opcrab_fault_short opcrab+short opcrab -fault short:[join $::short_top ,] -steps gen,lvs
    layjob layout_opcrab_fault_spacing opcrab+spacing opcrab -fault spacing -steps gen,drc,klayout
    layjob layout_opcrab_fault_ring_removed opcrab+ring opcrab -fault ring_removed -steps gen,rings
    layjob layout_opcrab_fault_missize opcrab+missize opcrab -fault missize:$::cpout_dev -steps gen,lvs
    test layout_opcrab_area {
        layout_pass opcrab
        spec_pass area
    }
    test layout_opcrab_pex_op {
        # the top PEX netlist simulates with the kit's combined lib: op
        layout_pass opcrab
        set wd [file join $::root build tests opcrab_pex_op]
        file mkdir $wd
        file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $wd .spiceinit]
        set f [open [file join $wd .spiceinit] a]; puts $f "set num_threads=1"; close $f
        set f [open [file join $wd deck.spice] w]
        puts $f "* op of the opcrab PEX netlist\n.lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
        puts $f ".include [file join $::root build layout opcrab opcrab_pex.spice]"
        puts $f "vdd vdd 0 1.2\nvref ref 0 0\nvdiv div 0 0\nvo cpout 0 0.6\nx1 vdd 0 ref div cpout bias opcrab"
        puts $f ".control\nop\nlet iq = -i(vdd)*1e6\necho \"RES iq_uA \$&iq\"\n.endc\n.end"
        close $f
        set out [must sh -c "cd '$wd' && ngspice -b deck.spice 2>&1"]
        assert {[regexp {RES iq_uA (\S+)} $out -> iq]} "no op result"
        assert {$iq > 20 && $iq < 2000} "supply current $iq uA out of range"
    }
    test layout_opcrab_timing_labels {
        # the top's timing nets keep their names through LVS extraction and
        # PEX, so block_skew probes the same nodes in both views
        layout_pass opcrab
        foreach f {opcrab_lvs.spice opcrab_pex.spice} {
            set h [open [file join $::root build layout opcrab $f]]; set t [read $h]; close $h
            foreach n {up_p dn_p up upb dn dnb} {
                assert {[regexp "\[ \t\]$n\[ \t\n\]" $t]} "$f has no node named $n"
            }
        }
    }
    test layout_opcrab_fault_bias_strap { layout_fault opcrab+open lvs_match {== 0} }
    test layout_opcrab_fault_short      { layout_fault opcrab+short lvs_match {== 0} }
    test layout_opcrab_fault_spacing {
        set out [layout_fault opcrab+spacing drc_magic {> 0}]
        assert {[result_of $out drc_klayout] > 0} "KLayout must see the spacing cut too"
    }
    test layout_opcrab_fault_ring_removed { layout_fault opcrab+ring rings_ok {== 0} }
    test layout_opcrab_fault_missize      { layout_fault opcrab+missize lvs_property_errors {== 1} }
}

# ---- post-layout figures of the pump, and its bias strap opened ----
# The bench runner reads build/layout/cp/cp_pex.spice under its own root, so
# the faulty PEX is simulated in a scratch root (copied tools, linked cells
# and benches) under build/.
if {[file exists [file join $root cells cp cp.tcl]]} {
    # the pump's first bias input (a port the bias instance drives in the
    # top), else its first port that is no supply, logic input or output
    set cpports [dict get [nl::read [file join $root cells cp cp.spice]] cp ports]
    set ::strap_cp ""
    catch {
        set top [nl::read [file join $root cells opcrab opcrab.spice]]
        set inst {}; foreach e [dict get $top opcrab elems] { dict set inst [dict get $e model] [dict get $e nodes] }
        foreach n [dict get $inst cp] p $cpports { if {$::strap_cp eq "" && $n in [dict get $inst bias] && $n ni {vdd vss}} { set ::strap_cp $p } }
    }
    if {$::strap_cp eq ""} { foreach p $cpports { if {$::strap_cp eq "" && $p ni {vdd vss up upb dn dnb cpout}} { set ::strap_cp $p } } }
    layjob layout_cp_fault_bias_strap cp+open cp -fault open:$::strap_cp -steps gen,lvs,pex
    simjob layout_cp_pex_spec -cost 60 cp_mismatch ext -view pex
    test layout_cp_pex_spec {
        layout_pass cp
        # tt and both extremes; the post-layout table (tests/70) reads these
        sim layout_cp_pex_spec
        spec_pass {mism_tt icp_tt} -view pex
    }
    test layout_cp_fault_bias_strap {
        set out [layout_fault cp+open lvs_match {== 0}]
        set px [file join $::root build layout cp+open_$::strap_cp cp_pex.spice]
        assert {[file exists $px]} "no PEX of the faulty layout"
        set R [file join $::root build faultroot]
        file delete -force $R
        file mkdir [file join $R tools] [file join $R build layout cp]
        foreach f [glob [file join $::root tools *.tcl]] { file copy $f [file join $R tools] }
        foreach d {bench cells spec models} { if {[file exists [file join $::root $d]]} { file link -symbolic [file join $R $d] [file join $::root $d] } }
        file copy $px [file join $R build layout cp cp_pex.spice]
        must tclsh [file join $R tools run_bench.tcl] cp_mismatch typ -view pex
        spec_fail {mism_tt icp_tt} -view pex -results [file join $R build results]
    }
}

# ---- finger folding (no layout run): every folded finger lies on the 5 nm
# grid and within lay::wfold, and the summed W stays within 0.1 % of the
# schematic's (netgen compares W at 1 %), for the schematics' own devices
# and for awkward widths (305 = 26 x 11.73: not divisible on the grid)
source [file join $root tools lay config.tcl]
test layout_fold_grid {
    set ws {305 220 40 25 24 23.92 60 12.001 15 11.96 100.005 0.42}
    foreach c {cp bias pfd shoji} {
        set f [file join $::root cells $c $c.spice]
        if {![file exists $f]} continue
        foreach d [nl::flatten [nl::read $f] $c] { if {[dict get $d type] eq "fet"} { lappend ws [expr {[dict get $d w]/double([dict get $d nf])}] } }
    }
    foreach w [lsort -real -unique $ws] {
        lassign [nl::units [dict create type fet w $w nf 1 m 1] $lay::wfold] k fw
        set q [expr {$fw*200.0}]
        assert {abs($q-round($q)) < 1e-6} "W=$w: finger width $fw off the 5 nm grid"
        assert {$fw <= $lay::wfold + 1e-9 || $k == 1} "W=$w: finger width $fw above $lay::wfold"
        assert {abs($k*$fw - $w) <= 0.001*$w + 0.0025} "W=$w: $k x $fw = [expr {$k*$fw}]"
    }
}
