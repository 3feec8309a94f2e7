# Corner groups: several corners of one bench in one ngspice deck (issue 23).
#
# Loading the kit's combined model library costs ~6 s of one core per deck,
# about as much as a short transient (a pfd_pulse or block_skew deck is
# 15-18 s in all).  Corners that share a library section and a seed differ
# only in supply and temperature, so a bench whose template starts with the
# line
#     *@group
# runs them in one deck: the netlist is read once, with every @VDD@ of the
# netlist part replaced by the parameter {opcrab_vdd}, and the .control body
# is repeated once per corner after
#     echo "CORNER <name>"      (run_bench files what follows under <name>)
#     alterparam opcrab_vdd = <V>
#     reset                     (the pristine circuit again: every earlier
#                                alter undone, .ic and .param re-read)
#     option temp = <T>
#     setplot new               (the body's vectors live in plots that
#                                `destroy all` removes before the next corner)
# Same figures as one deck per corner (tests/03_group: every key equal).
# A group template must keep its state in vectors: its body may not use
# setplot, const or `set` (other than `set noaskquit`), which would carry a
# value from one corner into the next; it has one .control block, and @VDD@
# in its netlist only as a whole value; @TEMP@ only on the .temp line;
# @CORNER@ and @BUILD@ only in the body; no vector made before the body's
# first analysis (with `setplot new` it would not be seen after it).
namespace eval group {}

proc group::enabled {tmpl} { regexp {^\*@group[ \t]*(\n|$)} $tmpl }

# a group template's problems, as one-line messages ({} if none)
proc group::lint {tmpl} {
    set errs {}
    set n [regexp -all -line {^\.control\s*$} $tmpl]
    if {$n != 1 || ![regexp -line {^\.endc\s*$} $tmpl]} { return [list "a *@group bench needs exactly one .control ... .endc block (found $n)"] }
    lassign [group::split_template $tmpl] net body
    set ln 0; set analysed 0
    foreach l [split $body \n] {
        incr ln
        if {[regexp {^\s*\*} $l]} continue
        if {[regexp {^\s*(tran|op|ac|dc|noise|pz|tf|sens)\M} $l]} { set analysed 1 }
        if {!$analysed && [regexp {^\s*(let|compose)\s} $l]} {
            lappend errs "control line $ln '[string trim $l]': a *@group body makes its vectors after its first analysis (before it they land in a plot the analysis leaves)"
        }
        if {[regexp {\msetplot\M|\mconst\.} $l] || ([regexp {^\s*set\s} $l] && ![regexp {^\s*set\s+noaskquit\s*$} $l])} {
            lappend errs "control line $ln '[string trim $l]': a *@group body keeps its state in vectors (no setplot, const or set)"
        }
    }
    foreach l [split $net \n] {
        if {[regexp {^\s*\*} $l]} continue
        if {[string match *@TEMP@* $l] && ![regexp {^\.temp\s+@TEMP@\s*$} $l]} {
            lappend errs "netlist line '[string trim $l]': @TEMP@ only on the .temp line in a *@group bench"
        }
        if {[regexp {@CORNER@|@BUILD@} $l]} {
            lappend errs "netlist line '[string trim $l]': @CORNER@ and @BUILD@ only in the .control body of a *@group bench"
        }
        if {[regexp {[^\s(=]@VDD@|@VDD@[^\s)]} $l]} {
            lappend errs "netlist line '[string trim $l]': @VDD@ only as a whole value in a *@group bench"
        }
    }
    return $errs
}

# {netlist-part control-body tail}: the text before `.control`, between it
# and `.endc`, and after `.endc`
proc group::split_template {tmpl} {
    regexp -indices -line {^\.control\s*$} $tmpl c
    regexp -indices -line {^\.endc\s*$} $tmpl e
    list [string range $tmpl 0 [expr {[lindex $c 0] - 1}]] \
        [string range $tmpl [expr {[lindex $c 1] + 2}] [expr {[lindex $e 0] - 1}]] \
        [string range $tmpl [lindex $e 0] end]
}

# the deck for corners {name vdd temp build} ...; subst is a proc name that
# replaces the remaining tokens (@LIB@ @SEED@ @NET:..@ @ROOT@) in a text
proc group::deck {tmpl corners subst} {
    lassign [group::split_template $tmpl] net body tail
    lassign [lindex $corners 0] - v0 t0 b0
    set net [string map [list @VDD@ "{opcrab_vdd}" @TEMP@ $t0 @BUILD@ $b0 @CORNER@ [lindex $corners 0 0]] $net]
    # after the title line (the first line of a deck is its title)
    set i [string first \n $net]
    set net "[string range $net 0 $i].param opcrab_vdd=$v0\n[string range $net [expr {$i+1}] end]"
    set out "[$subst $net].control\n"
    foreach c $corners {
        lassign $c name v t b
        append out "echo \"CORNER $name\"\nalterparam opcrab_vdd = $v\nreset\noption temp = $t\nsetplot new\n"
        append out [$subst [string map [list @VDD@ $v @TEMP@ $t @BUILD@ $b @CORNER@ $name] $body]]
        append out "destroy all\n"
    }
    append out [$subst $tail]
    return $out
}

# a group deck's output, split at its CORNER lines: dict corner -> text
# (what came before the first marker goes to every corner: load messages)
proc group::split_log {log} {
    set d [dict create]; set head ""; set cur ""
    foreach l [split [string trimright $log \n] \n] {
        if {[regexp {^CORNER (\S+)$} $l -> c]} { set cur $c; dict set d $c $head; continue }
        if {$cur eq ""} { append head $l \n } else { dict append d $cur $l \n }
    }
    return $d
}

# corners -> groups: corners with the same library section and seed go
# together, in the order given
proc group::plan {corners keyproc} {
    set g [dict create]
    foreach c $corners { dict lappend g [$keyproc $c] $c }
    dict values $g
}

# a queue of {bench corners} decks: while it has fewer decks than jobs, the
# deck with the most corners is halved in place (a few more library loads
# buy cores that would idle); the order is kept (the caller's: longest first)
proc group::balance {queue jobs} {
    while {[llength $queue] < $jobs} {
        set i -1; set n 1
        for {set k 0} {$k < [llength $queue]} {incr k} {
            set m [llength [lindex $queue $k 1]]
            if {$m > $n} { set n $m; set i $k }
        }
        if {$i < 0} break
        lassign [lindex $queue $i] b cs
        set h [expr {($n + 1) / 2}]
        set queue [lreplace $queue $i $i [list $b [lrange $cs 0 [expr {$h-1}]]] [list $b [lrange $cs $h end]]]
    }
    return $queue
}
