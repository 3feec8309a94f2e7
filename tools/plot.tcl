#!/usr/bin/env tclsh
# Minimal line plotter: whitespace-column data -> SVG (and PNG if ImageMagick
# is present).  Tcl only, so the datasheet's plots need no Python.
#   tclsh tools/plot.tcl -o OUT.svg -title T -x XLABEL -y YLABEL
#        ?-xs XSCALE? ?-ys YSCALE? ?-hline "Y label"? ...
#        -s FILE XCOL YCOL LABEL ?-s ...?      (columns count from 0)
set o ""; set title ""; set xl ""; set yl ""; set xs 1.0; set ys 1.0
set series {}; set hlines {}; set logy 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -o { set o [lindex $argv [incr i]] }
        -title { set title [lindex $argv [incr i]] }
        -x { set xl [lindex $argv [incr i]] }
        -y { set yl [lindex $argv [incr i]] }
        -xs { set xs [lindex $argv [incr i]] }
        -ys { set ys [lindex $argv [incr i]] }
        -hline { lappend hlines [lindex $argv [incr i]] }
        -s { lappend series [lrange $argv [expr {$i+1}] [expr {$i+4}]]; incr i 4 }
        default { puts stderr "plot: unknown option $a"; exit 2 }
    }
}
if {$o eq "" || ![llength $series]} { puts stderr "plot: need -o and at least one -s"; exit 2 }
set data {}
set xmin Inf; set xmax -Inf; set ymin Inf; set ymax -Inf
foreach s $series {
    lassign $s fn xc yc lab
    if {![file exists $fn]} { puts stderr "plot: no data file $fn"; exit 2 }
    set f [open $fn]; set pts {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set x [lindex $line $xc]; set y [lindex $line $yc]
        if {![string is double -strict $x] || ![string is double -strict $y]} { puts stderr "plot: $fn:$n: not numeric"; exit 2 }
        set x [expr {$x*$xs}]; set y [expr {$y*$ys}]
        lappend pts $x $y
        if {$x < $xmin} { set xmin $x }; if {$x > $xmax} { set xmax $x }
        if {$y < $ymin} { set ymin $y }; if {$y > $ymax} { set ymax $y }
    }
    close $f
    lappend data [list $lab $pts]
}
foreach h $hlines { set y [lindex $h 0]; if {$y < $ymin} { set ymin $y }; if {$y > $ymax} { set ymax $y } }
if {$ymax == $ymin} { set ymax [expr {$ymin+1}] }
if {$xmax == $xmin} { set xmax [expr {$xmin+1}] }
set pad [expr {0.05*($ymax-$ymin)}]; set ymin [expr {$ymin-$pad}]; set ymax [expr {$ymax+$pad}]
set W 720; set H 420; set L 80; set R 170; set T 40; set B 60
set pw [expr {$W-$L-$R}]; set ph [expr {$H-$T-$B}]
proc X {x} { global L pw xmin xmax; format %.2f [expr {$L + ($x-$xmin)/($xmax-$xmin)*$pw}] }
proc Y {y} { global T ph ymin ymax; format %.2f [expr {$T + ($ymax-$y)/($ymax-$ymin)*$ph}] }
proc nice {lo hi} {
    set r [expr {($hi-$lo)/5.0}]; set e [expr {pow(10,floor(log10($r)))}]
    foreach m {1 2 5 10} { if {$m*$e >= $r} { return [expr {$m*$e}] } }
}
# primitives: {line x1 y1 x2 y2 color width dash} {text x y anchor size color str}
#             {poly color points}
set prims {}
proc ln {x1 y1 x2 y2 {c black} {w 1} {dash 0}} { lappend ::prims [list line $x1 $y1 $x2 $y2 $c $w $dash] }
proc tx {x y s {anchor start} {size 12} {c black}} { lappend ::prims [list text $x $y $anchor $size $c $s] }
tx [expr {$W/2}] 22 $title middle 15
foreach {lo hi axis} [list $xmin $xmax x $ymin $ymax y] {
    set st [nice $lo $hi]
    for {set v [expr {ceil($lo/$st)*$st}]} {$v <= $hi} {set v [expr {$v+$st}]} {
        set lab [format %g [expr {abs($v) < 1e-9*$st ? 0 : $v}]]
        if {$axis eq "x"} {
            ln [X $v] $T [X $v] [expr {$T+$ph}] #dddddd
            tx [X $v] [expr {$T+$ph+16}] $lab middle
        } else {
            ln $L [Y $v] [expr {$L+$pw}] [Y $v] #dddddd
            tx [expr {$L-6}] [expr {[Y $v]+4}] $lab end
        }
    }
}
foreach {a b c d} [list $L $T [expr {$L+$pw}] $T  $L [expr {$T+$ph}] [expr {$L+$pw}] [expr {$T+$ph}] \
                        $L $T $L [expr {$T+$ph}]  [expr {$L+$pw}] $T [expr {$L+$pw}] [expr {$T+$ph}]] { ln $a $b $c $d }
tx [expr {$L+$pw/2}] [expr {$H-18}] $xl middle
tx 8 [expr {$T-6}] $yl start
foreach h $hlines {
    set y [lindex $h 0]; set lab [lrange $h 1 end]
    ln $L [Y $y] [expr {$L+$pw}] [Y $y] #d62728 1 1
    tx [expr {$L+$pw-4}] [expr {[Y $y]-4}] $lab end 11 #d62728
}
set colors {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
set k 0
foreach d $data {
    lassign $d lab pts
    set c [lindex $colors [expr {$k % 10}]]
    set n [expr {[llength $pts]/2}]; set step [expr {max(1, $n/1500)}]
    set p {}
    for {set i 0} {$i < $n} {incr i $step} { lappend p [X [lindex $pts [expr {2*$i}]]] [Y [lindex $pts [expr {2*$i+1}]]] }
    lappend prims [list poly $c $p]
    set ly [expr {$T+12+16*$k}]
    ln [expr {$L+$pw+10}] $ly [expr {$L+$pw+30}] $ly $c 2
    tx [expr {$L+$pw+34}] [expr {$ly+4}] $lab
    incr k
}
# y label written vertically is hard in MVG; it goes at the top-left instead
set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"DejaVu Sans\" font-size=\"12\">\n<rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n"
set mvg "viewbox 0 0 $W $H\nfill white\nrectangle 0,0 $W,$H\nfont DejaVu-Sans\n"
proc esc {s} { string map {& &amp; < &lt; > &gt;} $s }
foreach p $prims {
    switch -- [lindex $p 0] {
        line {
            lassign $p - x1 y1 x2 y2 c w dash
            set da [expr {$dash ? " stroke-dasharray=\"6,4\"" : ""}]
            append svg "<line x1=\"$x1\" y1=\"$y1\" x2=\"$x2\" y2=\"$y2\" stroke=\"$c\" stroke-width=\"$w\"$da/>\n"
            append mvg "push graphic-context\nstroke \"$c\"\nstroke-width $w\n[expr {$dash ? "stroke-dasharray 6 4\n" : ""}]fill none\nline $x1,$y1 $x2,$y2\npop graphic-context\n"
        }
        text {
            lassign $p - x y anchor size c s
            append svg "<text x=\"$x\" y=\"$y\" text-anchor=\"$anchor\" font-size=\"$size\" fill=\"$c\">[esc $s]</text>\n"
            set g [dict get {start west middle center end east} $anchor]
            # MVG has no anchor: shift by an estimated width
            set wd [expr {0.6*$size*[string length $s]}]
            set x0 [expr {$anchor eq "start" ? $x : ($anchor eq "middle" ? $x-$wd/2 : $x-$wd)}]
            append mvg "push graphic-context\nstroke none\nfill \"$c\"\nfont-size $size\ntext $x0,$y \"[string map {\" '} $s]\"\npop graphic-context\n"
        }
        poly {
            lassign $p - c pts
            set sp {}; foreach {x y} $pts { lappend sp "$x,$y" }
            append svg "<polyline fill=\"none\" stroke=\"$c\" stroke-width=\"1.5\" points=\"[join $sp { }]\"/>\n"
            append mvg "push graphic-context\nstroke \"$c\"\nstroke-width 1.5\nfill none\npolyline [join $sp { }]\npop graphic-context\n"
        }
    }
}
append svg "</svg>\n"
file mkdir [file dirname $o]
set f [open $o w]; puts -nonewline $f $svg; close $f
set png [file rootname $o].png
set mf [file rootname $o].mvg
set f [open $mf w]; puts -nonewline $f $mvg; close $f
file delete -force $png
if {[auto_execok magick] ne ""} { catch {exec magick mvg:$mf $png} } elseif {[auto_execok convert] ne ""} { catch {exec convert mvg:$mf $png} }
puts "plot: wrote $o[expr {[file exists $png] ? " and $png" : " (no PNG: ImageMagick missing)"}]"
