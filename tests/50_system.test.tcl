# System-level: closed-loop lock with the Verilog-A model (fast) and the
# transistor-level block.  The transistor-level lock (~7 min of one core) is
# the longest deck of the simulation batch (tools/run_tests.tcl simjob): it
# starts first and counts as one deck of the pool.
simjob lock_va_locks -cost 30 lock_va typ
simjob lock_transistor_level -cost 400 lock typ
test lock_va_locks {
    sim lock_va_locks
    set f [open [file join $::root build results lock_va tt_1v2_27.res]]; set d [read $f]; close $f
    assert {[dict get $d tlock_us] > 0 && [dict get $d tlock_us] < 95} "model must lock inside the run: $d"
    assert {abs([dict get $d ferr_end_Hz]) < 20e3} $d
}
test lock_transistor_level {
    # whole opcrab block at transistor level (tt), ~7 min of one core: the
    # first deck of the simulation batch
    sim lock_transistor_level
    set f [open [file join $::root build results lock tt_1v2_27.res]]; set d [read $f]; close $f
    puts -nonewline "(lock [format %.1f [dict get $d tlock_us]] us, paper 150 us; static phase [dict get $d static_phase_ps] ps; spur [format %.1f [dict get $d spur_dBc]] dBc) "
    assert {[dict get $d tlock_us] > 0 && [dict get $d tlock_us] < 95} "block must lock inside the run: $d"
    assert {abs([dict get $d ferr_end_Hz]) < 20e3} $d
}
