# Bias network (issue 4): supply rejection, temperature, start-up, line steps,
# Monte Carlo, planted faults.
# plain benches go to the default tree (the whole-table check reads it);
# Monte Carlo and fault runs to build/results_bias/ so they never mix
proc bias_res {{sub ""}} {
    if {$sub eq ""} { return [file join $::root build results] }
    file join $::root build results_bias {*}$sub
}
proc bias_read {bench corner {dir ""}} { resdict $bench $corner [expr {$dir eq "" ? [bias_res] : $dir}] }
proc bias_files {bench} { lsort [glob -directory [file join [bias_res] $bench] *.res] }
set ::bias_outs {iqp_up iqp_dn ism_up isrc_up}
set ::bias_nom  {iqp_up 10 iqp_dn 10 ism_up 5 isrc_up 5}
# temperature keys of bias_temp (12 points -40..125 C)
set ::bias_temps {m40 m25 m10 5 20 35 50 65 80 95 110 125}

simjob bias_supply_short -cost 10 bias_supply short -out [bias_res]
simjob bias_temp_short -cost 9 bias_temp short -out [bias_res]
simjob bias_mc30 -cost 35 bias_mc mc1 -out [bias_res mc]
simjob bias_startup_short -cost 9 bias_startup short -out [bias_res]
simjob bias_linestep -cost 7 bias_linestep tt_1v2_27 ss_1v1_125 ff_1v3_m40 -out [bias_res]
simjob bias_fault_nostart -cost 9 bias_startup tt_1v2_27 -fault bias_nostart -out [bias_res fault]
simjob bias_fault_nocasc -cost 8 bias_supply tt_1v2_27 -fault bias_nocasc -out [bias_res fault]
simjob bias_fault_noctat -cost 9 bias_temp tt_1v2_27 -fault bias_noctat -out [bias_res fault]
test bias_supply_short {
    sim bias_supply_short
    spec_pass {bias_supply} -results [bias_res]
    set r [bias_read bias_supply tt_1v2_27]
    foreach o $::bias_outs {
        set v [dict get $r ${o}_uA]; set n [dict get $::bias_nom $o]
        assert {abs($v - $n) / $n < 0.05} "$o = $v uA at tt, nominal $n"
    }
    assert {[dict get $r iq_ref_uA] < 45} "reference Iq [dict get $r iq_ref_uA] uA"
    set tr [dict get $r trim_ratio]
    assert {$tr > 1.7 && $tr < 2.2} "5 uA into pin bias must about double the outputs: $tr"
    puts ""
    foreach f [bias_files bias_supply] {
        set r [bias_read bias_supply [file rootname [file tail $f]]]
        puts [format "      %-12s iqp_up %5.2f iqp_dn %5.2f ism_up %4.2f isrc_up %4.2f uA  dev %4.2f %%  Iq_ref %4.1f uA" \
            [file rootname [file tail $f]] [dict get $r iqp_up_uA] [dict get $r iqp_dn_uA] \
            [dict get $r ism_up_uA] [dict get $r isrc_up_uA] \
            [dict get $r dev_pct] [dict get $r iq_ref_uA]]
    }
}
test bias_temp_short {
    # -40..125 C at each short corner's process and supply.  Limits (cell
    # targets, not spec rows): pump references within +-3 % of their mean over
    # temperature at tt (tc_pct < 6), every value within +-10 % of nominal (10 uA) at
    # every corner (process spread; the bias pin trims).
    sim bias_temp_short
    puts ""
    foreach f [bias_files bias_temp] {
        set c [file rootname [file tail $f]]
        set r [bias_read bias_temp $c]
        set tc [dict get $r tc_pct]
        if {[string match tt_* $c]} { assert {$tc < 6} "$c: tc_pct $tc (limit 6, i.e. +-3 %)" }
        set lo 1e9; set hi 0
        foreach o {iqp_up iqp_dn} {
            foreach t $::bias_temps {
                set v [dict get $r ${o}_uA_$t]
                if {$v < $lo} { set lo $v }; if {$v > $hi} { set hi $v }
                assert {abs($v - 10) / 10 < 0.10} "$c $o at $t C: $v uA (10 uA +-10 %)"
            }
        }
        puts [format "      %-12s tc %4.2f %%  iqp_up -40/27/125 C %6.3f %6.3f %6.3f  range %6.3f..%6.3f uA" $c $tc \
            [dict get $r iqp_up_uA_m40] [dict get $r iqp_up_uA_20] [dict get $r iqp_up_uA_125] $lo $hi]
    }
}
test bias_mc30 {
    # 30 mismatch samples (tt_mm, seed 1) in one deck
    sim bias_mc30
    set r [bias_read bias_mc mc1 [bias_res mc]]
    assert {[dict get $r n_samples] == 30} "expected 30 MC samples"
    assert {[dict get $r dev_pct_max] < 5} "MC supply deviation [dict get $r dev_pct_max] %"
    assert {[dict get $r tc_pct_max] < 8} "MC temperature spread [dict get $r tc_pct_max] %"
    puts ""
    foreach o $::bias_outs {
        set n [dict get $::bias_nom $o]
        set s [dict get $r ${o}_sigma_pct]
        assert {$s < 5} "$o MC sigma $s %"
        foreach k {min max} {
            set v [dict get $r ${o}_${k}_uA]
            assert {abs($v - $n) / $n < 0.15} "$o MC $k $v uA"
        }
        puts [format "      MC %-8s mean %6.2f uA  sigma %4.2f %%  min %6.2f max %6.2f  (30 samples)" $o \
            [dict get $r ${o}_mean_uA] $s [dict get $r ${o}_min_uA] [dict get $r ${o}_max_uA]]
    }
    puts [format "      MC worst supply dev %4.2f %%, worst tc (iqp, -40/27/125 C) %4.2f %%" \
        [dict get $r dev_pct_max] [dict get $r tc_pct_max]]
}
test bias_startup_short {
    sim bias_startup_short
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
    sim bias_linestep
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
    sim bias_fault_nostart
    set d [bias_fault_tree bias_startup bias_nostart]
    spec_fail {bias_start} -results $d
    set f [open [file join $d bias_startup tt_1v2_27.res]]; set r [read $f]; close $f
    assert {[dict get $r start_ok] == 0} "start-up removed but start_ok [dict get $r start_ok]"
}
test bias_fault_nocasc {
    sim bias_fault_nocasc
    spec_fail {bias_supply} -results [bias_fault_tree bias_supply bias_nocasc]
}
test bias_fault_noctat {
    # the CTAT half removed: the temperature check above must catch it
    sim bias_fault_noctat
    set r [bias_read bias_temp tt_1v2_27 [bias_fault_tree bias_temp bias_noctat]]
    assert {[dict get $r tc_pct] >= 6} "CTAT removed but tc_pct [dict get $r tc_pct] < 6"
    puts [format "\n      noctat: tc %4.1f %%, iqp_up at 27 C %5.2f uA" [dict get $r tc_pct] [dict get $r iqp_up_uA_20]]
}
