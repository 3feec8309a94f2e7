# Charge pump (issue 5).  Benches write to the default results tree
# (build/results/<bench>/, faults to <bench>+<fault>/), which the whole-table
# check and the model fit read.
simjob cp_mismatch_short -cost 28 cp_mismatch short
simjob cp_mismatch_mc -cost 17 cp_mismatch mc
simjob cp_fault_mirror_20pct -cost 25 cp_mismatch tt_1v2_27 ss_1v1_125 -fault cp_mirror_20pct
test cp_mismatch_short {
    sim cp_mismatch_short
    spec_pass {mism_tt mism_corners span_lo span_hi icp_tt icp_corners}
}
test cp_mismatch_mc {
    # 30 Monte Carlo samples (tt_mm, fixed seeds)
    sim cp_mismatch_mc
    spec_pass {mism_corners span_lo span_hi}
}
test cp_fault_mirror_20pct {
    sim cp_fault_mirror_20pct
    spec_fail {mism_tt} -fault cp_mirror_20pct
    spec_fail {mism_corners} -fault cp_mirror_20pct
}
