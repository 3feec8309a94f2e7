# tools/datasheet.tcl on a small result set written for it
# (tests/cases/datasheet/, see its README): no simulation.
set ::DS [file join $root tests cases datasheet]
# a copy of the fixture under build/tests/datasheet/NAME; the results older
# than run.info, as a finished run leaves them (checkout order sets no
# mtimes we could rely on); info 0 drops run.info
proc ds_case {name {info 1}} {
    set d [file join $::root build tests datasheet $name]
    file delete -force $d; file mkdir $d
    file copy [file join $::DS run] [file join $d results]
    set old [expr {[clock seconds] - 120}]
    foreach f [ds_files [file join $d results]] { file mtime $f $old }
    set ri [file join $d results run.info]
    if {$info} { file mtime $ri [clock seconds] } else { file delete $ri }
    return $d
}
proc ds_files {dir} {
    set l {}
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $p]} { lappend l {*}[ds_files $p] } else { lappend l $p }
    }
    return $l
}
# the datasheet on case d -> {rc output}; output without exec's trailer
proc ds_run {d args} {
    lassign [tcl tools/datasheet.tcl -results [file join $d results] -unmet [file join $::DS unmet.tcl] \
        -o [file join $d out datasheet.md] {*}$args] rc out
    list $rc [string trim [regsub {\n?child process exited abnormally$} $out ""]]
}
proc ds_text {d} { set f [open [file join $d out datasheet.md]]; set t [read $f]; close $f; return $t }
# cells of a row of the specification table
proc ds_cells {t row} {
    if {![regexp -line "^\\| $row \\|.*\\|\$" $t l]} { error "no table row $row" }
    lmap c [lrange [split [string map {\\| ¦} $l] |] 1 end-1] { string trim $c }
}
# a refusal or tool failure: exit 2, one line, nothing written
proc ds_refused {d pat args} {
    lassign [ds_run $d {*}$args] rc out
    assert {$rc == 2 && [llength [split $out \n]] == 1 && [regexp $pat $out]} "want exit 2 and one line /$pat/, got rc $rc:\n$out"
    assert {![file exists [file join $d out]]} "a refused datasheet wrote [file join $d out]"
}
# test bodies run at global level beside the runner's own variables: each
# is a proc.  Columns: row what brief limit unit min typ max mc sch pexworst pex wire bench
test datasheet_partial { ds_partial }
proc ds_partial {} {
    set d [ds_case partial 0]
    lassign [ds_run $d] rc out
    assert {$rc == 0} $out
    set t [ds_text $d]
    assert {[regexp {\*\*Source: a partial run\*\* \(no run.info} $t]} "first lines must say partial"
    source [file join $::root spec spec.tcl]
    dict for {r s} $spec { ds_cells $t $r }
    # mism_tt: scope tt, so ss's 0.6 and the MC samples are not in it
    lassign [lrange [ds_cells $t mism_tt] 5 9] mn typ mx mc sch
    assert {$mn eq "0.17" && $typ eq "0.17" && $mx eq "0.4" && $mc eq "–" && $sch eq "PASS"} "mism_tt: $mn $typ $mx $mc $sch"
    # mism_corners: corners 0.17..0.6, MC on its own; the unlisted mc2 fails
    lassign [lrange [ds_cells $t mism_corners] 5 11] mn typ mx mc sch pw pex
    assert {$mx eq "0.6" && [string match "3.225 ± *(n 2)" $mc] && $sch eq "**FAIL** at mc2" && $pex eq "PASS"} "mism_corners: $mx $mc $sch $pex"
    # post-layout worst in the limit's direction: min limit -> lowest, listed
    lassign [lrange [ds_cells $t span_hi] 10 11] pw pex
    assert {$pw eq "0.93 (ss_1v1_125)" && [string match "UNMET (listed)*" $pex]} "span_hi: $pw $pex"
    # range: least margin (52.0 at ss, not 97.8 at ff), failing at both
    lassign [lrange [ds_cells $t icp_corners] 10 11] pw pex
    assert {$pw eq "52 (ss_1v1_125)" && $pex eq "**FAIL** at ff_1v3_m40, ss_1v1_125"} "icp_corners: $pw $pex"
    lassign [lrange [ds_cells $t deadzone] 9 11] sch pw pex
    assert {$sch eq "not run" && $pw eq "–" && $pex eq "not run"} "deadzone: $sch $pw $pex"
    # sch+wire: no +wire results here, so "not run"; the hand rows read the
    # same figures in every view
    lassign [lrange [ds_cells $t mism_tt] 12 13] wst b
    assert {$wst eq "not run" && $b eq "cp_mismatch"} "mism_tt: $wst $b"
    set c [ds_cells $t loop_pm]
    assert {[lindex $c 12] eq [lindex $c 9] && [lindex $c 12] ne "not run"} "loop_pm: $c"
    assert {[regexp {## Unmet figures.*span_hi +pex .*UNMET} $t]} "no unmet section"
    foreach bad {"child process" "exited abnormally" "while executing" "invoked from"} {
        assert {[string first $bad $t] < 0} "tool error text in the datasheet: $bad"
    }
}
test datasheet_release { ds_release }
proc ds_release {} {
    set d [ds_case release]
    lassign [ds_run $d -release 1] rc out
    assert {$rc == 0} $out
    set t [ds_text $d]
    set head [join [lrange [split $t \n] 0 3] \n]
    assert {[regexp {complete `make check` run\*\* of commit abc1234, started 2026-12-16T20:00Z: 65 passed / 0 failed, 1189 s on 6 cores} $head]} $head
}
test datasheet_release_refuses { ds_release_refuses }
proc ds_release_refuses {} {
    # no run.info: not a make check run
    ds_refused [ds_case norun 0] {^datasheet: refused: no run.info} -release 1
    # a subset run
    set d [ds_case subset]
    set ri [file join $d results run.info]
    set f [open $ri]; set i [read $f]; close $f
    set f [open $ri w]; puts -nonewline $f [string map {"filter *" "filter checker*"} $i]; close $f
    ds_refused $d {^datasheet: refused: .*partial run \(filter 'checker\*'\)} -release 1
    # a result written after the run
    set d [ds_case later]
    file mtime [file join $d results cp_mismatch tt_1v2_27.res] [expr {[clock seconds] + 5}]
    ds_refused $d {^datasheet: refused: .*tt_1v2_27.res is newer than} -release 1
}
test datasheet_bad_input { ds_bad_input }
proc ds_bad_input {} {
    # a NaN figure: the checker's bad input stops the datasheet in one line
    set d [ds_case nan]
    set f [open [file join $d results cp_mismatch+pex ss_1v1_125.res] a]; puts $f "skew_ps nan"; close $f
    ds_refused $d {^datasheet: tools/check_spec.tcl .*failed \(exit 2\): check_spec: .*not a finite number}
    ds_refused [ds_case opt] {^datasheet: -release takes 0 or 1} -release yes
}
