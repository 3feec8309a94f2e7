# Charge pump through the whole block, dynamic benches (issue 5): dead zone,
# locked charge and quiescent current (corners and Monte Carlo), pump noise
# for the hand analysis, and the planted faults that must break them.
# Results go to the default tree (build/results/<bench>/), which the
# whole-table check and the hand analysis read.

proc cpdyn_res {bench corner} { resdict $bench $corner }
proc cpdyn_corners {bench} {
    lmap fn [lsort [glob -nocomplain -directory [file join $::root build results $bench] *.res]] {
        file rootname [file tail $fn]
    }
}

simjob cp_deadzone_short -cost 110 cp_deadzone short
simjob cp_fault_pfd_nodelay_deadzone -cost 110 cp_deadzone tt_1v2_27 -fault pfd_nodelay
simjob cp_locked_short -cost 70 cp_locked short
simjob cp_locked_mc -cost 38 cp_locked mc
simjob cp_noise_short -cost 13 cp_noise short
simjob cp_fault_bleed_shrunk -cost 100 cp_transfer tt_1v2_27 -fault cp_bleed_shrunk
simjob cp_timing_short_wire -cost 110 cp_deadzone,cp_transfer,cp_locked short -view wire
set ::cp_switch_corners {tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27 ss_1v1_m40 ff_1v3_125}
simjob cp_switch_drive -cost 20 cp_switch {*}$::cp_switch_corners -view sch,wire
test cp_deadzone_short {
    # ~80-100 core-s per corner (tight tolerances: the 2 ps points are 0.15 fC)
    sim cp_deadzone_short
    spec_pass {deadzone}
    foreach c {tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27} {
        set d [cpdyn_res cp_deadzone $c]
        # the measurement is only meaningful if the locked charge has settled
        # (the bench: |Q5-Q4| < 0.05 fC, a sixth of the +-2 ps signal, and
        # |Q14-Q5| < 0.1 fC)
        assert {[dict get $d dz_settled] == 1} "$c not settled: $d"
        # the 1 ns reference gain is the pump current (within 15 %)
        assert {[dict get $d g1n_uA] > 60 && [dict get $d g1n_uA] < 95} "$c: $d"
    }
}
test cp_fault_pfd_nodelay_deadzone {
    # reset delay removed: the UP/DN pulses at small phase error are runts and
    # the small-error gain departs from the 1 ns gain (measured: about 2x)
    sim cp_fault_pfd_nodelay_deadzone
    spec_fail {deadzone} -fault pfd_nodelay
    # ... and it fails on the measured gain, not merely on a missing figure:
    # settled, the deviation is over 10 %; if the lock is not settled (with
    # runt pulses it can wander more than the bench's 0.05 fC), the 5 and 10 ps
    # gains must miss by more than 10 % plus what the unsettled charge could
    # explain (2 q0_settle against the +-5 ps pair's 2 I 5 ps)
    set d [cpdyn_res cp_deadzone+pfd_nodelay tt_1v2_27]
    if {[dict get $d dz_settled] == 1} {
        assert {[dict get $d dz_dev_pct] > 10} $d
    } else {
        set unc [expr {100.0 * 2 * [dict get $d q0_settle_fC] / (2 * [dict get $d g1n_uA] * 5e-3)}]
        foreach k {dz_g5_pct dz_g10_pct} {
            assert {abs([dict get $d $k]) > 10 + $unc} "$k vs 10 % + $unc %: $d"
        }
    }
}
test cp_locked_short {
    sim cp_locked_short
    spec_pass {qlock iq}
    foreach c {tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27} {
        set d [cpdyn_res cp_locked $c]
        # settled (last 3 cycles against the 3 before: under 5 % of the limit)
        assert {[dict get $d q_settle_fC] < 1.0} "$c not settled: $d"
        # the Monte Carlo window (edges 8..10) is within 1 fC of the 2 us one (16 edges)
        assert {[dict get $d qshort_err_fC] < 1.0} "$c: short window off: $d"
    }
}
test cp_locked_mc {
    # 30 Monte Carlo samples (tt_mm, fixed seeds), 1.25 us per voltage
    sim cp_locked_mc
    spec_pass {qlock}
    set stats {}
    foreach k {q06_fC q025_fC q095_fC} {
        set v {}
        foreach c [cpdyn_corners cp_locked] {
            if {![string match mc* $c]} continue
            set d [cpdyn_res cp_locked $c]
            assert {[dict get $d q_settle_fC] < 1.0} "$c not settled: $d"
            lappend v [dict get $d $k]
        }
        assert {[llength $v] >= 30} "only [llength $v] MC samples"
        set m [expr {[tcl::mathop::+ {*}$v]/double([llength $v])}]
        set s 0.0; foreach x $v { set s [expr {$s + ($x-$m)**2}] }
        set s [expr {sqrt($s/([llength $v]-1))}]
        append stats [format "%s mean %.2f sd %.2f; " $k $m $s]
    }
    puts -nonewline "($stats) "
}
test cp_noise_short {
    sim cp_noise_short
    foreach c {tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27} {
        set d [cpdyn_res cp_noise $c]
        foreach k {in2_600k_A2Hz in2_3M_A2Hz} {
            # sanity bounds (measured ~1.2-1.9e-21): above 2e-23 (below the
            # thermal noise of a single 75 uA output device), below 3e-19
            assert {[dict get $d $k] > 2e-23 && [dict get $d $k] < 3e-19} "$c $k: $d"
        }
        # both sources on, the net DC current into cpout is the residual
        # mismatch (under 5 % of 75 uA)
        assert {abs([dict get $d inet_on_uA]) < 3.75} "$c: $d"
    }
    # the hand analysis must now use the measured noise
    set out [must tclsh [file join $::root analysis loop.tcl]]
    assert {[string match "*source: measured*" $out]} "loop.tcl did not use cp_noise"
}
test cp_fault_bleed_shrunk {
    # dump-holder sinks (the bleeds) 4x too narrow: the transfer row must fail
    # (the holder only engages beyond ~2.5 ns single-sided, so at lock -- the
    # qlock row -- it is never enabled; see cells/cp/faults.tcl)
    sim cp_fault_bleed_shrunk
    spec_fail {transfer} -fault cp_bleed_shrunk
}
test cp_timing_short_wire {
    # the timing rows of the pump through the whole block in the sch+wire view
    # (wiring budget, cells/*/wires.spice), short corners
    sim cp_timing_short_wire
    spec_pass {deadzone transfer qlock iq} -view wire
}
test cp_switch_drive {
    # issue 11: each steering pair must switch fully inside the minimum reset
    # pulse (zero phase error) at every short corner and at the two extremes
    # of the drive, schematic and sch+wire: at some instant of the pulse the
    # cpout-side switch carries >= 90 % of its pair's current (the first
    # drive reached 26 % on the DN pair at ss_1v1_m40), and each pulse
    # delivers at least half of I x (pulse width at up_p).  Plots:
    # tools/plots.tcl, cells/cp/README.md.
    set cs $::cp_switch_corners
    sim cp_switch_drive
    foreach sfx {"" +wire} {
        foreach c $cs {
            set d [cpdyn_res cp_switch$sfx $c]
            foreach s {up dn} {
                assert {[dict get $d sw_${s}_pct] >= 90} "$c$sfx: $s pair peaks at [dict get $d sw_${s}_pct] %: $d"
                set qmin [expr {0.5 * [dict get $d i${s}_uA] * [dict get $d tw_ns]}]
                assert {[dict get $d q_${s}_fC] >= $qmin} "$c$sfx: $s pulse [dict get $d q_${s}_fC] fC < $qmin: $d"
            }
        }
    }
}
