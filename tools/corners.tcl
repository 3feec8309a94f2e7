# Corner definitions for OPCRAB.  A corner name is <proc>_<vdd>_<temp>,
# e.g. tt_1v2_27, ss_1v1_125, ff_1v3_m40.  Monte Carlo corners are
# mc<seed> (tt_mm library, process typical, mismatch drawn with .option seed).
#
# Library section names, measured (lvt W/L=1/0.35, Vgs=Vds=0.9 V, tt 27 C):
#   tt N 43.9 uA P 26.4 uA | sf N 54.4 P 16.2 | fs N 34.3 P 36.9
# so in the combined sky130.lib.spice "sf" is FAST-N / SLOW-P and "fs" is
# SLOW-N / FAST-P.  Corner names here use the library section name; the
# datasheet labels them by measured behaviour (see corners::label).
namespace eval corners {
    variable procs {tt ss ff sf fs}
    variable vdds  {1.1 1.2 1.3}
    variable temps {-40 27 125}
    variable mc_samples 30
}

proc corners::name {p v t} {
    set vs [string map {. v} $v]
    set ts [expr {$t < 0 ? "m[expr {-$t}]" : $t}]
    return ${p}_${vs}_${ts}
}

# parse a corner name -> dict lib vdd temp seed
proc corners::parse {c} {
    if {[regexp {^mc(\d+)$} $c -> s]} {
        return [dict create lib tt_mm vdd 1.2 temp 27 seed $s proc tt]
    }
    if {![regexp {^(tt|ss|ff|sf|fs)_(\d)v(\d+)_(m?)(\d+)$} $c -> p a b m t]} {
        error "unknown corner '$c' (expected e.g. tt_1v2_27, ss_1v1_125, ff_1v3_m40, mc7)"
    }
    set v "$a.$b"
    if {$v ni $corners::vdds} { error "unknown corner '$c': supply $v not in {$corners::vdds}" }
    set t [expr {$m eq "m" ? -$t : $t}]
    if {$t ni $corners::temps} { error "unknown corner '$c': temperature $t not in {$corners::temps}" }
    return [dict create lib $p vdd $v temp $t seed 1 proc $p]
}

proc corners::label {c} {
    set d [corners::parse $c]
    set l [dict get {tt typical ss slow-N/slow-P ff fast-N/fast-P sf fast-N/slow-P fs slow-N/fast-P tt_mm "typical+mismatch"} [dict get $d lib]]
    return "$l, [dict get $d vdd] V, [dict get $d temp] C"
}

# Named corner sets.
#   typ   : tt 1.2 V 27 C
#   short : typ, the two extremes, both cross corners (CI)
#   full  : 5 x 3 x 3 grid (make signoff)
#   mc    : mc_samples fixed seeds
proc corners::set_of {s} {
    variable procs; variable vdds; variable temps; variable mc_samples
    switch -- $s {
        typ   { return {tt_1v2_27} }
        short { return {tt_1v2_27 ss_1v1_125 ff_1v3_m40 sf_1v2_27 fs_1v2_27} }
        ext   { return {tt_1v2_27 ss_1v1_125 ff_1v3_m40} }
        full  {
            set l {}
            foreach p $procs { foreach v $vdds { foreach t $temps { lappend l [corners::name $p $v $t] } } }
            return $l
        }
        mc {
            set l {}
            for {set i 1} {$i <= $mc_samples} {incr i} { lappend l mc$i }
            return $l
        }
        default {
            if {[regexp {^mc(\d+)$} $s -> n]} {
                set l {}; for {set i 1} {$i <= $n} {incr i} { lappend l mc$i }; return $l
            }
            error "unknown corner set '$s' (typ short ext full mc mcN)"
        }
    }
}

# expand a list of names, each a set name or a corner name
proc corners::expand {args} {
    set out {}
    foreach a $args {
        if {[catch {corners::set_of $a} l]} { corners::parse $a; set l [list $a] }
        foreach c $l { if {$c ni $out} { lappend out $c } }
    }
    return $out
}
