# A result file (build/results/<bench>/<corner>.res): "key value" per line,
# blank lines and # comments allowed.  Strict: a malformed line or a value
# that is not a finite number is an error naming the file and line.
proc readres {fn} {
    set f [open $fn]; set n 0; set d {}
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len] || $len != 2} { close $f; error "$fn:$n: malformed line '$line' (want 'key value')" }
        lassign $line k v
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            close $f; error "$fn:$n: value of '$k' is not a finite number: '$v'"
        }
        dict set d $k $v
    }
    close $f
    return $d
}
