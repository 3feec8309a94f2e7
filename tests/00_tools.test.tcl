# Unit tests of the tools: checker, corners, runner, faults.
set C [file join $root tests cases]
test tools_envcheck { must tclsh [file join $::root tools envcheck.tcl] }
test checker_good_passes {
    set out [spec_pass {mism_tt mism_corners span_lo span_hi icp_tt loop_pm loop_bw} -results [file join $::C res_good] -unmet none]
    assert {[regexp {mism_corners .* 4\.1 +mc3 } $out]} "worst case must be mc3: $out"
}
test checker_worst_sample_fails {
    set out [spec_fail {mism_corners} -results [file join $::C res_fail]]
    assert {[regexp {5\.6 +mc7 .*FAIL} $out]} $out
}
test checker_missing_is_fail {
    # tt row has no tt file at all; span_lo key absent: both must fail
    spec_fail {mism_tt} -results [file join $::C res_missing]
    spec_fail {span_lo} -results [file join $::C res_missing]
}
test checker_missing_corner_is_fail {
    # a corner the bench was asked to run (its `corners` manifest) that left
    # no key, or no file at all, fails the row, naming the corner
    set o [spec_fail {deadzone} -results [file join $::C res_missing_key]]
    assert {[regexp {deadzone .* 3\.1 +tt_1v2_27 .*FAIL +\(no dz_dev_pct at ss_1v1_125\)} $o]} $o
    set o [spec_fail {deadzone} -results [file join $::C res_missing_file]]
    assert {[regexp {deadzone .* 3\.1 +tt_1v2_27 .*FAIL +\(no result at ff_1v3_m40\)} $o]} $o
}
# the list of unmet figures (spec/unmet.tcl) held against results: each case
# in tests/cases/unmet/ says what it plants
proc unmet_case {case res} {
    tcl tools/check_spec.tcl -rows mism_corners -results [file join $::C $res] -unmet [file join $::C unmet $case.tcl]
}
test checker_unmet_list {
    foreach {case res rc pat} {
        listed          res_fail 0 {5\.6 +mc7 .* UNMET}
        listed_edge     res_fail 0 {5\.6 +mc7 .* UNMET}
        worse           res_fail 1 {WORSE +\(5\.6 against 5\.34 listed\)}
        unlisted_corner res_fail 1 {FAIL +\(fails at unlisted mc7\)}
        stale           res_fail 1 {STALE +\(now passes at mc3}
        now_passes      res_good 1 {LISTED-PASS +\(meets its limit}
        pex_view        res_fail 1 {5\.6 +mc7 .* FAIL$}
        unknown_row     res_fail 2 {entry 'nosuchrow sch': unknown row}
        unknown_view    res_fail 2 {entry 'mism_corners lay': unknown view}
        unknown_corner  res_fail 2 {unknown corner or set 'xx_1v2_27'}
    } {
        lassign [unmet_case $case $res] got out
        assert {$got == $rc && [regexp -line $pat $out]} "case $case: rc $got (want $rc), /$pat/:\n$out"
    }
    # the project's own list reads cleanly
    lassign [tcl tools/check_spec.tcl -listreport 1 -results [file join $::C res_good]] got out
    assert {$got == 0 && [regexp {^Unmet figures} $out]} $out
}
test checker_nan_is_error {
    lassign [tcl tools/check_spec.tcl -results [file join $::C res_nan]] rc out
    assert {$rc == 2 && [regexp {tt_1v2_27.res:2: .*not a finite number} $out]} $out
}
test checker_malformed_is_error {
    lassign [tcl tools/check_spec.tcl -results [file join $::C res_malformed]] rc out
    assert {$rc == 2 && [regexp {tt_1v2_27.res:2: malformed} $out]} $out
}
test checker_unknown_row_is_error {
    lassign [tcl tools/check_spec.tcl -rows nosuchrow] rc out
    assert {$rc == 2 && [regexp {unknown row 'nosuchrow'} $out]} $out
}
test spec_table_complete {
    # every row of the brief's table is present, each with the brief figure
    source [file join $::root spec spec.tcl]
    foreach r {mism_tt mism_corners deadzone transfer qlock skew bias_supply iq area} {
        assert {[dict exists $spec $r]} "brief row $r missing"
    }
    dict for {r s} $spec {
        foreach f {what brief limit unit scope bench key} { assert {[dict exists $s $f]} "$r lacks $f" }
    }
}
test corners_sets {
    source [file join $::root tools corners.tcl]
    assert {[llength [corners::set_of full]] == 45}
    assert {[corners::set_of short] eq {tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27}}
    assert {[llength [corners::set_of mc]] >= 30}
    assert {[dict get [corners::parse ff_1v3_m40] temp] == -40}
    assert {[dict get [corners::parse mc12] seed] == 12}
    assert {[catch {corners::parse xx_1v2_27}]} "unknown corner must error"
    assert {[catch {corners::parse tt_1v5_27}]} "unknown supply must error"
}
test runner_bad_input {
    lassign [tcl tools/run_bench.tcl nosuchbench tt_1v2_27] rc out
    assert {$rc == 2 && [regexp {no bench 'nosuchbench'} $out]} $out
    lassign [tcl tools/run_bench.tcl selftest zz_1v2_27] rc out
    assert {$rc == 2 && [regexp {unknown corner} $out]} $out
}
test runner_selftest_corners {
    # a trivial deck proves tokens, corners and result collection end to end
    bench selftest tt_1v2_27 sf_1v2_27 fs_1v2_27 -out [file join $::root build selftest]
    set d [file join $::root build selftest selftest]
    foreach c {tt_1v2_27 sf_1v2_27 fs_1v2_27} {
        set f [open $d/$c.res]; set r [read $f]; close $f
        set id($c) [dict get $r idn_uA]
    }
    # measured: combined lib 'sf' is fast-N, 'fs' slow-N (see tools/corners.tcl)
    assert {$id(sf_1v2_27) > $id(tt_1v2_27) && $id(fs_1v2_27) < $id(tt_1v2_27)} "[array get id]"
}
test hand_analysis {
    set out [must tclsh [file join $::root analysis loop.tcl]]
    assert {[regexp {phase margin} $out]}
    spec_pass {loop_pm loop_bw}
}
test pex_merge_keeps_area {
    # tools/lay/pexmerge.tcl: parallel fingers (also swapped) become one
    # device with M and every node keeps its total junction area; Magic's
    # `merge conservative` (first finger's values times M) must be caught
    source [file join $::root tools lay pexmerge.tcl]
    set f [open [file join $::C pex fingers.spice]]; set t [read $f]; close $f
    set m [pexmerge $t]
    assert {[regexp -all -line {^X} $m] == 3} "3 devices expected:\n$m"
    assert {[regexp -line {^X0 t a y vss sky130_fd_pr__nfet_01v8 .* M=3$} $m]} $m
    assert {[regexp -line {^X4 t vss vss sky130_fd_pr__res_high_po_0p35 l=2$} $m]} $m
    # the flow's own check (tools/layout.tcl: pex_area_ok)
    assert {![llength [pexarea_diff $t $m]]} "areas changed: [pexarea_diff $t $m]"
    set a1 [pexarea $m]
    foreach {n want} {y 3.19 t 1200.29 vdd 1.74} {
        assert {abs([dict get $a1 $n] - $want) < 1e-3} "$n area [dict get $a1 $n], want $want"
    }
    # the old merge: X0's values with M=3 -> t counted 3 x 1200
    regsub -line {^X0 (.*) w=3 l=0.15$} $t {X0 \1 w=3 l=0.15 M=3} bad
    regsub -all -line {^X[12] .*$} $bad "" bad
    assert {[lsearch -exact [pexarea_diff $t $bad] t] >= 0} "area check cannot see the old merge"
    assert {[catch {spnum 1.2x}]} "bad number must be an error"
}
test runner_views_and_requests {
    # one pool: a bench in two views, and "+"-separated requests
    set o [file join $::root build selftest_views]
    file delete -force $o
    set out [bench selftest tt_1v2_27 -view sch,wire -out $o]
    assert {[regexp {selftest,selftest\+wire: 2 corner\(s\) in 2 deck\(s\)} $out]} $out
    foreach r {selftest selftest+wire} { assert {[file exists [file join $o $r tt_1v2_27.res]]} "no $r result" }
    # a run asked again adds corners; the same corner twice, or another
    # result directory for the same run, is an error
    # each corner's lines carry its own request's label
    set out [bench selftest tt_1v2_27 -out $o -label one + selftest ff_1v3_m40 -out $o -label two]
    assert {[regexp {selftest: 2 corner\(s\) in 2 deck\(s\)} $out]} $out
    assert {[regexp -line {selftest +tt_1v2_27 +\d+ figures <one>$} $out] && [regexp -line {selftest +ff_1v3_m40 +\d+ figures <two>$} $out]} $out
    lassign [tcl tools/run_bench.tcl selftest tt_1v2_27 -out $o + selftest tt_1v2_27 ff_1v3_m40 -out $o] rc out
    assert {$rc == 2 && [regexp {bench selftest asked twice at tt_1v2_27 as run selftest} $out]} $out
    lassign [tcl tools/run_bench.tcl selftest tt_1v2_27 -out $o + selftest ff_1v3_m40 -out $o/x] rc out
    assert {$rc == 2 && [regexp {run selftest asked with two result directories} $out]} $out
    lassign [tcl tools/run_bench.tcl selftest tt_1v2_27 -view sch,lay -out $o] rc out
    assert {$rc == 2 && [regexp {unknown view 'lay'} $out]} $out
    lassign [tcl tools/run_bench.tcl selftest tt_1v2_27 + selftest -out $o] rc out
    assert {$rc == 2 && [regexp {^usage} $out]} $out
}
test runner_sim_batch_checks {
    # tools/run_tests.tcl sim on made-up batch outputs (nothing is simulated):
    # a finished batch with the test's results passes (another test's failed
    # corner is not its failure); a corner without results, a batch cut off
    # before its last line, a test without a request or without a line each
    # fail
    set saved [list $::simjobs [info exists ::sim_ran] $::sim_out $::sim_rc $::log]
    set ::simjobs [list [list faketest {selftest tt_1v2_27 ff_1v3_m40 -view sch,wire} 1]]
    set ::sim_ran 1; set ::sim_rc 0
    set head "run_bench: selftest,selftest+wire: 4 corner(s) in 4 deck(s), 2 at a time\n"
    set ok "  \[1/4   5.0s\] selftest    tt_1v2_27    2 figures <faketest>\n  \[2/4   6.0s\] selftest+wire    ff_1v3_m40    2 figures <faketest>\n  \[3/4   6.0s\] selftest    ff_1v3_m40    NO RESULTS (log y) <othertest>\n"
    set done "run_bench: done, 4 corner(s), 0 without results\n"
    set r [catch {
        set ::sim_out $head$ok$done
        assert {[catch {sim faketest} e] == 0} $e
        set ::sim_out "$head$ok  \[4/4   7.0s\] selftest+wire    tt_1v2_27    NO RESULTS (log x) <faketest>\n      boom\nrun_bench: done, 4 corner(s), 2 without results\n"
        assert {[catch {sim faketest} e] == 1 && [string match "no results from selftest+wire tt_1v2_27*" $e]} $e
        set ::sim_out $head$ok
        assert {[catch {sim faketest} e] == 1 && [string match "simulation batch did not finish*" $e]} $e
        set ::sim_out "run_bench: no bench 'x'\n"; set ::sim_rc 1
        assert {[catch {sim faketest} e] == 1 && [string match "simulation batch did not finish*" $e]} $e
        # another test's missing corner is not this test's failure
        set ::sim_out $head$ok$done
        assert {[catch {sim faketest} e] == 0} $e
        assert {[catch {sim nosuchtest} e] == 1 && [string match "*registered no simulation*" $e]} $e
        # a test whose requests left no line at all
        lappend ::simjobs [list quiettest {selftest typ} 1]
        assert {[catch {sim quiettest} e] == 1 && [string match "*ran nothing for quiettest*" $e]} $e
    } err]
    lassign $saved ::simjobs ran ::sim_out ::sim_rc ::log
    if {!$ran} { unset ::sim_ran }
    if {$r} { error $err }
}
