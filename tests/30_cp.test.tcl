# Charge pump (issue 5).  Benches run into their own result trees so stale
# files of another run never mix in.
proc cp_res {tag} { file join $::root build results_cp $tag }
# copy a fault run (<bench>+F) to a private tree under the plain bench name,
# so the checker (which reads <bench>/) sees only the faulted figures
proc cp_fault_tree {bench fault} {
    set src [file join $::root build results_cp fault $bench+$fault]
    set dst [file join $::root build results_cp fault_$fault]
    file delete -force $dst; file mkdir $dst
    file copy $src [file join $dst $bench]
    return $dst
}
test cp_mismatch_short {
    bench cp_mismatch short -out [cp_res short]
    spec_pass {mism_tt mism_corners span_lo span_hi icp_tt icp_corners} -results [cp_res short]
}
test cp_mismatch_mc {
    # 30 Monte Carlo samples (tt_mm, fixed seeds)
    bench cp_mismatch mc -out [cp_res mc]
    spec_pass {mism_corners span_lo span_hi} -results [cp_res mc]
}
test cp_fault_mirror_20pct {
    bench cp_mismatch tt_1v2_27 ss_1v1_125 -fault cp_mirror_20pct -out [cp_res fault]
    spec_fail {mism_tt} -results [cp_fault_tree cp_mismatch cp_mirror_20pct]
    spec_fail {mism_corners} -results [cp_fault_tree cp_mismatch cp_mirror_20pct]
}
