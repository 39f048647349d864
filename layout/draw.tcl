# drawing procs shared by the leaf scripts (Magic, microns)

proc rect {layer x1 y1 x2 y2} {
    box values [expr min($x1,$x2)]um [expr min($y1,$y2)]um [expr max($x1,$x2)]um [expr max($y1,$y2)]um
    paint $layer
}

# a label of a placed device or cell: its point, or its rectangle's centre
proc pin {inst name} {
    box values -1000um -1000um -1000um -1000um
    findlabel $inst/$name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000} {error "no label $inst/$name"}
    if {$x2 - $x1 < 0.01} {return [list $x1 $y1]}
    return [list [expr ($x1+$x2)/2.0] [expr ($y1+$y2)/2.0]]
}

# a kit device, its lower-left corner at x y; returns its box
proc place {inst dev x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$dev $inst {*}$args
    return [instance list abutment $inst]
}

# via stack from metal lo to metal hi (1-6), metals first, then cuts; end is
# the half width of the first and last metal. TopMetal1 and the Metal5 under
# a TopVia1 are larger.
proc vias {x y lo hi {end 0.2}} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set h 0.2
        if {$m == $lo || $m == $hi} {set h $end}
        if {$m == 5 && $hi == 6} {set h 0.31}
        if {$m == 6} {set h 0.82}
        rect m$m [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set h 0.1
        if {$m == 5} {set h 0.31}
        rect via$m [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h]
    }
}

# the types that carry each metal, for the label check
array set carriers {
    m1 m1,via1,pc,ndc,pdc,hvndc,hvpdc,psc,nsc,hvpsc,hvnsc,ptapc,ntapc,hvptapc,hvntapc
    m2 m2,via1,via2  m3 m3,via2,via3  m4 m4,via3,via4  m5 m5,via4,via5  m6 m6,via5
}

# a port label on the rectangle, which must already be painted on its layer
# in this cell: the script stops where a label would land on nothing
proc portlabel {name layer x1 y1 x2 y2} {
    set xc [expr ($x1+$x2)/2.0]
    set yc [expr ($y1+$y2)/2.0]
    box values [expr $xc-0.005]um [expr $yc-0.005]um [expr $xc+0.005]um [expr $yc+0.005]um
    unexpand
    select clear
    select area $::carriers($layer)
    set paint [lindex [what -list] 0]
    select clear
    if {$paint eq ""} {error "port $name: no $layer in this cell at $xc $yc"}
    box values [expr min($x1,$x2)]um [expr min($y1,$y2)]um [expr max($x1,$x2)]um [expr max($y1,$y2)]um
    label $name c $layer
    port make
}
