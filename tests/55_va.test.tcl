# Verilog-A model against the transistor-level block (tt): the model is
# fitted (icp, mismatch polynomial, reset width) and must then reproduce the
# transistor transfer linearity and locked charge within stated errors:
#   mismatch-fit residual < 0.5 %-points over 0.25-0.95 V (>= 10 points)
#   transfer error difference < 0.5 % FS, locked charge difference < 5 fC
proc resval {bench key {c tt_1v2_27}} { dict get [resdict $bench $c] $key }
test va_model_vs_transistor {
    must tclsh [file join $::root tools fit_va.tcl] tt_1v2_27
    assert {[resval va_fit fit_points] >= 10} "need the per-voltage mismatch data (cp_mismatch mism.txt)"
    assert {[resval va_fit fit_resid_pct] < 0.5} "mismatch fit residual [resval va_fit fit_resid_pct] %"
    bench va_transfer typ
    # like with like: va_transfer holds cpout at 0.6 V, so the transistor's
    # 0.6 V figure (lin06_pct), not its worst over 0.25/0.6/0.95 V
    set dl [expr {abs([resval va_transfer lin_err_pct] - [resval cp_transfer lin06_pct])}]
    set dq [expr {abs([resval va_transfer qnet_fC] - [resval cp_locked qnet_fC])}]
    puts -nonewline "(dlin [format %.3f $dl] %FS, dq [format %.2f $dq] fC) "
    assert {$dl < 0.5} "transfer error at 0.6 V: model [resval va_transfer lin_err_pct] vs transistor [resval cp_transfer lin06_pct] %FS"
    assert {$dq < 5} "locked charge: model [resval va_transfer qnet_fC] vs transistor [resval cp_locked qnet_fC] fC"
}
