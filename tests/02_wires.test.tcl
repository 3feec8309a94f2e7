# The sch+wire view: tools/wires.tcl (the overlay cells/<cell>/wires.spice),
# run_bench.tcl -view wire and the checker's wire view.  Inputs in
# tests/cases/wires/ (net.spice: subckts inv, top, res; good.spice; one
# bad_*.spice per mistake; res/ a wire-view result set; root/ a scratch
# repository with a one-capacitor cell and its overlay).
set ::W [file join $root tests cases wires]
# test bodies run at global level beside the runner's own variables: each
# is a proc

test wires_overlay_lands { wires_overlay_lands }
proc wires_overlay_lands {} {
    source [file join $::root tools wires.tcl]
    set f [open [file join $::W net.spice]]; set t [read $f]; close $f
    set l [split [wires::apply $t [file join $::W good.spice] net.spice good.spice] \n]
    # every overlay line once, inside its own subckt, just before its .ends
    foreach {el sub} {cw_y inv cw_mid top cw_out top cw_in top} {
        set i [lsearch -regexp $l "^$el "]
        assert {$i >= 0 && [llength [lsearch -all -regexp $l "^$el "]] == 1} "$el: once"
        set s [lindex [lsearch -all -regexp [lrange $l 0 $i] {^\.subckt }] end]
        set e [expr {$i + [lsearch -regexp [lrange $l $i end] {^\.ends}]}]
        assert {[lindex [lindex $l $s] 1] eq $sub} "$el in [lindex $l $s], want $sub"
        assert {![llength [lsearch -all -regexp [lrange $l $i+1 $e-1] {^[^c*]}]]} "$el not just before .ends"
    }
    # the netlist itself untouched: only the overlay and its comment added
    set orig [split $t \n]
    set kept [lsearch -all -inline -not -regexp $l {^(cw_|\* wiring budget)}]
    assert {$kept eq $orig} "netlist changed beyond the overlay"
    assert {[llength $l] == [llength $orig] + 4 + 2} "want 4 lines and 2 comments added"
}

test wires_bad_overlays { wires_bad_overlays }
proc wires_bad_overlays {} {
    foreach {case line pat} {
        subckt  2 {subckt 'nosuch' is not in}
        net     3 {net 'mid' does not occur in subckt inv}
        node2   3 {second node 'vdd' must be vss}
        vssport 3 {vss is not a port of subckt res}
        value   3 {malformed value '2.0ff'}
        farad   3 {value '2' is 2.*F}
        before  2 {capacitor line before any}
        dup     5 {duplicate element 'cw_mid' in subckt top}
        line    3 {not a wiring capacitor line}
        group   2 {want '\*@wires SUBCKT'}
    } {
        set fn [file join $::W bad_$case.spice]
        lassign [tcl tools/wires.tcl [file join $::W net.spice] $fn] rc out
        set out [string trim [regsub {\n?child process exited abnormally$} $out ""]]
        assert {$rc == 2 && [llength [split $out \n]] == 1} "$case: want exit 2 and one line, got rc $rc:\n$out"
        assert {[regexp "^wires: [string map {. \\.} $fn]:$line: $pat" $out]} "$case: want line $line /$pat/, got: $out"
    }
}

test wires_checker_view { wires_checker_view }
proc wires_checker_view {} {
    set R [file join $::W res]
    # the wire view reads cp_mismatch+wire: icp_tt fails there, mism_tt passes
    lassign [tcl tools/check_spec.tcl -rows mism_tt,icp_tt -view wire -results $R -unmet none] rc out
    assert {$rc == 1 && [regexp -line {^mism_tt .* PASS$} $out] && [regexp -line {^icp_tt .* 79\.5 +tt_1v2_27 .* FAIL$} $out]} $out
    assert {[regexp {\(schematic\+wiring\)} $out]} "summary must name the view: $out"
    spec_pass {mism_tt} -view wire -results $R -unmet none
    # an entry for the wire view covers it, and only it
    set U [file join $::W unmet_wire.tcl]
    set out [spec_pass {mism_tt icp_tt} -view wire -results $R -unmet $U]
    assert {[regexp -line {^icp_tt .* UNMET$} $out]} $out
    lassign [tcl tools/check_spec.tcl -rows icp_tt -view sch -results $R -unmet $U] rc out
    assert {$rc == 1 && [regexp -line {^icp_tt .* FAIL +\(not measured} $out]} $out
    lassign [tcl tools/check_spec.tcl -listreport 1 -results $R -unmet $U] rc out
    assert {$rc == 0 && [regexp -line {^  icp_tt +wire .*now 79\.5 at tt_1v2_27.* UNMET$} $out]} $out
    # no such view, on the command line or in the list: bad input
    lassign [tcl tools/check_spec.tcl -view nokitview -results $R -unmet none] rc out
    assert {$rc == 2 && [regexp {unknown view 'nokitview' \(sch, wire or pex\)} $out]} $out
    lassign [tcl tools/check_spec.tcl -rows icp_tt -view wire -results $R -unmet [file join $::W unmet_nokit.tcl]] rc out
    assert {$rc == 2 && [regexp {entry 'icp_tt nokitview': unknown view} $out]} $out
}

test wires_runner_selftest { wires_runner_selftest }
proc wires_runner_selftest {} {
    lassign [tcl tools/run_bench.tcl selftest typ -view nokitview] rc out
    assert {$rc == 2 && [regexp {unknown view 'nokitview' \(sch, wire or pex\)} $out]} $out
    set o [file join $::root build tests wires_selftest]
    file delete -force $o
    bench selftest typ -view wire -out $o -j 1
    set d [resdict selftest+wire tt_1v2_27 $o]
    assert {[dict exists $d idn_uA]} "no figure in $o/selftest+wire"
    assert {![file exists [file join $o selftest]]} "the wire view wrote the schematic's results"
}

# run_bench in a scratch root (tools copied, tests/cases/wires/root's bench
# and cell): the view adds the overlay's 2 pF, also on a fault's patched copy
test wires_runner_adds_capacitance { wires_runner_adds_capacitance }
proc wires_runner_adds_capacitance {} {
    set R [file join $::root build tests wires_root]
    file delete -force $R
    file mkdir [file join $R tools]
    foreach f [glob [file join $::root tools *.tcl]] { file copy $f [file join $R tools] }
    foreach d {bench cells} { file copy [file join $::W root $d] [file join $R $d] }
    set rb [file join $R tools run_bench.tcl]
    set res [file join $R build results]
    foreach {run opts want} {wcap {} 1000 wcap+wire {-view wire} 3000 wcap+wcap_half+wire {-view wire -fault wcap_half} 2500} {
        must tclsh $rb wcap tt_1v2_27 -j 1 {*}$opts
        set c [dict get [resdict $run tt_1v2_27 $res] c_fF]
        assert {abs($c - $want) < 1} "$run: $c fF, want $want"
    }
    set f [open [file join $R build wire wcap+wcap_half+wire wcap.spice]]; set t [read $f]; close $f
    assert {[regexp {c0 n vss 0\.5p\n\* wiring budget \(build/faults/wcap_half/cells/wcap/wires\.spice\)\ncw_n n vss 2p\n\.ends wcap} $t]} $t
    # a bad overlay stops the run before any deck, naming file and line
    set f [open [file join $R cells wcap wires.spice] a]; puts $f "cw_x nosuchnet vss 1f"; close $f
    lassign [run tclsh $rb wcap tt_1v2_27 -view wire -j 1] rc out
    assert {$rc == 2 && [regexp {run_bench: cells/wcap/wires\.spice:4: net 'nosuchnet' does not occur in subckt wcap} $out]} $out
}
