# Bias network (issue 4): supply rejection, start-up, line steps, MC, faults.
# Results go to build/results_bias/ so they never mix with other runs.
proc bias_res {{sub ""}} { file join $::root build results_bias {*}$sub }
proc bias_read {bench corner} {
    set f [open [file join [bias_res] $bench $corner.res]]; set d [read $f]; close $f
    return $d
}
proc bias_files {bench} { lsort [glob -directory [file join [bias_res] $bench] *.res] }
set ::bias_outs {iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn}
set ::bias_nom  {iqp_up 40 iqp_dn 40 ism_up 5 ism_dn 5 isrc_up 5 isrc_dn 5}

test bias_supply_short {
    # short set plus tt at both temperature extremes (spread report only)
    bench bias_supply short tt_1v2_m40 tt_1v2_125 -out [bias_res]
    spec_pass {bias_supply} -results [bias_res]
    set r [bias_read bias_supply tt_1v2_27]
    foreach o $::bias_outs {
        set v [dict get $r ${o}_uA]; set n [dict get $::bias_nom $o]
        assert {abs($v - $n) / $n < 0.10} "$o = $v uA at tt, nominal $n"
    }
    assert {[dict get $r iq_ref_uA] < 30} "reference Iq [dict get $r iq_ref_uA] uA"
    set tr [dict get $r trim_ratio]
    assert {$tr > 1.7 && $tr < 2.2} "5 uA into pin bias must about double the outputs: $tr"
    puts ""
    foreach f [bias_files bias_supply] {
        set r [bias_read bias_supply [file rootname [file tail $f]]]
        puts [format "      %-12s iqp_up %5.1f iqp_dn %5.1f ism %4.2f/%4.2f isrc %4.2f/%4.2f uA  dev %4.2f %%  Iq_ref %4.1f uA" \
            [file rootname [file tail $f]] [dict get $r iqp_up_uA] [dict get $r iqp_dn_uA] \
            [dict get $r ism_up_uA] [dict get $r ism_dn_uA] [dict get $r isrc_up_uA] [dict get $r isrc_dn_uA] \
            [dict get $r dev_pct] [dict get $r iq_ref_uA]]
    }
}
test bias_supply_mc {
    # 8 fixed seeds (tt_mm, about 5 s each); spread of each output reported
    bench bias_supply mc8 -out [bias_res mc]
    set files [glob -directory [file join [bias_res mc] bias_supply] mc*.res]
    assert {[llength $files] == 8} "expected 8 MC results"
    puts ""
    foreach o $::bias_outs {
        set xs {}
        foreach f $files {
            set fh [open $f]; set r [read $fh]; close $fh
            lappend xs [dict get $r ${o}_uA]
            assert {[dict get $r dev_pct] < 5} "[file tail $f] dev_pct [dict get $r dev_pct]"
        }
        set m [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set s 0; foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
        set s [expr {sqrt($s / ([llength $xs]-1))}]
        puts [format "      MC %-8s mean %6.2f uA  sigma %5.2f %%  (8 samples)" $o $m [expr {100*$s/$m}]]
    }
}
test bias_startup_short {
    bench bias_startup short -out [bias_res]
    spec_pass {bias_start} -results [bias_res]
    puts ""
    foreach f [bias_files bias_startup] {
        set c [file rootname [file tail $f]]
        set r [bias_read bias_startup $c]
        assert {[dict get $r start_ok] == 1} "$c did not start"
        puts [format "      %-12s tstart %5.2f us" $c [dict get $r tstart_us]]
    }
}
test bias_linestep {
    bench bias_linestep tt_1v2_27 ss_1v1_125 ff_1v3_m40 -out [bias_res]
    puts ""
    foreach c {tt_1v2_27 ss_1v1_125 ff_1v3_m40} {
        set r [bias_read bias_linestep $c]
        assert {[dict get $r ls_ts_us] < 10} "$c settles in [dict get $r ls_ts_us] us"
        puts [format "      %-12s peak %5.2f %%  settle %5.2f us" $c [dict get $r ls_pk_pct] [dict get $r ls_ts_us]]
    }
}
# planted faults: copy a fault run to a tree under the plain bench name
proc bias_fault_tree {bench fault} {
    set dst [bias_res fault_$fault]
    file delete -force $dst; file mkdir $dst
    file copy [file join [bias_res fault] $bench+$fault] [file join $dst $bench]
    return $dst
}
test bias_fault_nostart {
    bench bias_startup tt_1v2_27 -fault bias_nostart -out [bias_res fault]
    set d [bias_fault_tree bias_startup bias_nostart]
    spec_fail {bias_start} -results $d
    set f [open [file join $d bias_startup tt_1v2_27.res]]; set r [read $f]; close $f
    assert {[dict get $r start_ok] == 0} "start-up removed but start_ok [dict get $r start_ok]"
}
test bias_fault_nocasc {
    bench bias_supply tt_1v2_27 -fault bias_nocasc -out [bias_res fault]
    spec_fail {bias_supply} -results [bias_fault_tree bias_supply bias_nocasc]
}
