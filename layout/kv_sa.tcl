# kv_sa - sense amplifier layout: preamplifier, StrongARM, SR latch, DOUT driver (Magic, IHP SG13G2)
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc kv_sa.tcl
#   writes kv_sa.gds in the current folder

# ---- drawing helpers (microns) ----
proc rect {layer x1 y1 x2 y2} {
    box values [expr min($x1,$x2)]um [expr min($y1,$y2)]um [expr max($x1,$x2)]um [expr max($y1,$y2)]um
    paint $layer
}
# a label of a placed device or cell (its point, or its rectangle's centre), in this cell's coordinates
proc pin {inst name} {
    box values -1000um -1000um -1000um -1000um
    findlabel $inst/$name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000} {error "no label $inst/$name"}
    if {$x2 - $x1 < 0.01} {return [list $x1 $y1]}
    return [list [expr ($x1+$x2)/2.0] [expr ($y1+$y2)/2.0]]
}
proc place {inst dev x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$dev $inst {*}$args
    return [instance list abutment $inst]
}
# diffusion k (dk: even ones drains, odd ones sources) or gate k (gk) of a
# generated device, from its first drain's and first gate's labels and the
# finger pitch (the generator names them D S G for one finger, else D0 S1
# and G0, or G when the gates are joined)
proc at {inst what} {
    set par [cellname list property [instance list celldef $inst] parameters]
    if {[dict get $par nf] == 1} {
        set d0 [pin $inst D]; set s1 [pin $inst S]; set g0 [pin $inst G]
    } else {
        set d0 [pin $inst D0]; set s1 [pin $inst S1]
        set g0 [pin $inst [expr {[dict get $par conn_gates] ? "G" : "G0"}]]
    }
    set p [expr [lindex $s1 0] - [lindex $d0 0]]
    set k [string range $what 1 end]
    if {[string index $what 0] == "d"} {
        return [list [expr [lindex $d0 0] + $k*$p] [lindex $d0 1]]
    }
    return [list [expr [lindex $d0 0] + ($k+0.5)*$p] [lindex $g0 1]]
}
# via stack centred on x y from metal lo to metal hi: metals first, then cuts
proc vias {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set h 0.15
        if {$m != $lo && $m != $hi} {set h 0.2}
        rect m$m [expr $x-$h] [expr $y-$h] [expr $x+$h] [expr $y+$h]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.1]
    }
}
proc portlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# rows of generated devices, each in its own guard ring, gates facing one
# channel and drains the other; Metal2 stubs end on Metal3 tracks in the
# channels, Metal4 verticals join a net's tracks
# a terminal's Metal2 stub to the track of net at height y (Metal3)
# (via 1: the terminal has Metal1 only, and gets its Via1 there; a number
# other than 1 or 2: its Via1 that far above or below, on a Metal1 strip)
proc stub {net inst what y {via 2}} {
    if {[regexp {^[dg][0-9]+$} $what]} {
        lassign [at $inst $what] x y0
    } else {
        lassign [pin $inst $what] x y0
    }
    if {$via != 1 && $via != 2} {
        rect m1 [expr $x-0.13] $y0 [expr $x+0.13] [expr $y0+$via]
        set y0 [expr $y0+$via]
        set via 1
    }
    if {$via == 1} {
        rect m1 [expr $x-0.13] [expr $y0-0.15] [expr $x+0.13] [expr $y0+0.15]
        rect m2 [expr $x-0.13] [expr $y0-0.15] [expr $x+0.13] [expr $y0+0.15]
        rect via1 [expr $x-0.1] [expr $y0-0.1] [expr $x+0.1] [expr $y0+0.1]
    }
    rect m2 [expr $x-0.1] $y0 [expr $x+0.1] $y
    vias $x $y 2 3
    lappend ::track($net,$y) $x
    return $x
}
# a Metal4 vertical at x joining the tracks of net at the heights ys
proc jump {net x args} {
    rect m4 [expr $x-0.15] [expr min([join $args ,])] [expr $x+0.15] [expr max([join $args ,])]
    foreach y $args {
        vias $x $y 3 4
        lappend ::track($net,$y) $x
    }
}
# Metal1 from a diffusion's stripe to height y (a ring side or a gate bar)
proc strap {inst what y} {
    lassign [at $inst $what] x y0
    rect m1 [expr $x-0.13] $y0 [expr $x+0.13] $y
}
# Metal1 from diffusion dk's stripe across to gate gk's pad (a diode)
proc joint {inst dk gk} {
    lassign [at $inst $dk] xd yd
    lassign [at $inst $gk] xg yg
    rect m1 $xd [expr $yg+($yg>$yd ? 0.08 : -0.08)] $xg $yd
}
# the Metal3 tracks, each from its first to its last stub or join; two nets
# may share a height only where their spans do not meet
proc tracks {} {
    foreach key [lsort [array names ::track]] {
        lassign [split $key ,] net y
        set x1 [expr min([join $::track($key) ,])-0.15]
        set x2 [expr max([join $::track($key) ,])+0.15]
        foreach {n a b} [lindex [array get ::span $y] 1] {
            if {$x1 < $b + 0.3 && $x2 > $a - 0.3} {error "tracks $n and $net meet at y = $y"}
        }
        lappend ::span($y) $net $x1 $x2
        rect m3 $x1 [expr $y-0.15] $x2 [expr $y+0.15]
    }
}

random seed 1
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname rename (UNNAMED) kv_sa
load kv_sa

# ---- channel tracks (Metal3 heights), 0.8 um apart; the preamplifier's
# nets (left) and the latch's (right) share heights where their spans part ----
# below the NMOS rows: the preamplifier's gates, the loads' and the clamp's
# gates (local), the latch's drains
set yIB -1.0;    set yOPl -1.0;  set yPA -1.0
set ySAIN -1.8;  set yTL -1.8
set ySAREF -2.6; set yONl -2.6;  set yPB -2.6
set yXA -3.4
set yXB -4.2
# above the NMOS rows: the preamplifier's drains, the latch's gates; ON and
# OP (1.6 um apart) lower, over the short loads, clamp and latch pair
set yON 3.9
set yOP 5.5
set yD1 5.9;   set ySAENg 5.9
set yTAIL 7.5; set yXBg 7.5
set yD2 9.1;   set yXAg 9.1
# the SR latch and the driver, over their cells
set yQ 4.3
set yQB 5.1
set yDOUT 5.9
# below the PMOS rows: their drains
set yD1u 9.9;   set yXAu 9.9
set yONu 10.7;  set yPAu 10.7
set yD2u 11.5;  set yXBu 11.5
set yOPu 12.3;  set yPBu 12.3
set yP 13.2
# above the lv PMOS row: its gates
set yXBt 16.3
set ySAENt 17.1
set yXAt 17.9
set gap 0.6

# ==== preamplifier (VDDH, hv devices) ====
# NMOS row, gates down: bias mirror (Mb diode | Mt Mt), bleeds, input pair
# (common centroid A B B A: A = M1 on SAIN, B = M2 on SAREF), diode loads
# (each gate joined to its drain), cross-coupled loads
set ng {guard 1 topc 0 set_y_to_guard 0.5}
set x 0
lassign [place xbias sg13_hv_nmos $x 0 w 2 l 2 nf 3 {*}$ng conn_gates 1 viasrc 0 viadrn -60] - - x
lassign [place xbl sg13_hv_nmos [expr $x+$gap] 0 w 0.5 l 2 nf 2 {*}$ng conn_gates 1 viasrc 0 viagate 0] - - x
lassign [place xin sg13_hv_nmos [expr $x+$gap] 0 w 4 l 0.5 nf 4 {*}$ng conn_gates 0] - - x
lassign [place xmd sg13_hv_nmos [expr $x+$gap] 0 w 1 l 0.5 nf 2 {*}$ng conn_gates 0 viasrc 0] - - x
lassign [place xmx sg13_hv_nmos [expr $x+$gap] 0 w 0.75 l 0.5 nf 2 {*}$ng conn_gates 0 viasrc 0] - - xhv
foreach {i s} {xbias d1 xbias d3 xbl d1 xmd d1 xmx d1} {
    strap $i $s [lindex [instance list abutment $i] 3]
}
strap xbias d0 [lindex [at xbias g0] 1]
joint xmd d0 g0
joint xmd d2 g1
stub IB xbias g0 $yIB
stub IB xbl g0 $yIB 1
foreach {g net y} [list g0 SAIN $ySAIN g3 SAIN $ySAIN g1 SAREF $ySAREF g2 SAREF $ySAREF] {
    stub $net xin $g $y
}
# the cross-coupled loads' gates to the diode loads' gates, just below them
stub OP xmd g1 $yOPl
stub ON xmd g0 $yONl
stub OP xmx g0 $yOPl
stub ON xmx g1 $yONl
stub TAIL xbias d2 $yTAIL
stub D1 xbl d0 $yD1
stub D2 xbl d2 $yD2
foreach {d net y} [list d0 D1 $yD1 d1 TAIL $yTAIL d2 D2 $yD2 d3 TAIL $yTAIL d4 D1 $yD1] {
    stub $net xin $d $y
}
foreach i {xmd xmx} {
    stub ON $i d0 $yON
    stub OP $i d2 $yOP
}

# PMOS row over the pair and the loads, gates up: P1 | P3 P3 (gates D1)
# and P4 P4 | P2 (gates D2)
set pg {guard 1 botc 0 set_y_to_guard 0.5 conn_gates 1}
set x [expr [lindex [instance list abutment xin] 2] - 2.0]
lassign [place xpa sg13_hv_pmos $x $yP w 1 l 0.5 nf 3 {*}$pg viasrc 0 viadrn +60] - - x
lassign [place xpb sg13_hv_pmos [expr $x+$gap] $yP w 1 l 0.5 nf 3 {*}$pg viadrn 0 viasrc +60]
foreach {i s} {xpa d1 xpa d3 xpb d0 xpb d2} {strap $i $s $yP}
strap xpa d0 [lindex [at xpa g0] 1]
strap xpb d3 [lindex [at xpb g0] 1]
set x1 [stub D1 xpa d0 $yD1u]
set x2 [stub ON xpa d2 $yONu]
set x3 [stub OP xpb d1 $yOPu]
set x4 [stub D2 xpb d3 $yD2u]
# Metal4: the PMOS drains' tracks down to the NMOS drains' tracks
jump D1 [expr $x1-0.6] $yD1 $yD1u
jump ON [expr $x2+0.6] $yON $yONu
jump OP [expr $x3-0.6] $yOP $yOPu
jump D2 [expr $x4+0.6] $yD2 $yD2u

# ==== StrongARM latch, clamp, SR latch and driver (VDDL, lv devices) ====
# NMOS row: the output clamp (two lv diodes, each gate joined to its drain)
# with its gates down beside the loads' gates; the rest with gates up, next
# to the preamplifier's outputs: input pair (common centroid A B B A: A = N1
# on OP, B = N2 on ON; separate diffusions, as shared ones put its pads
# 0.08 um apart), tail N0, N3, N4. The clamp's pads sit 0.04 um further from
# its gates than the generator's rule, which leaves 0.177 um of Metal1
# across the corner at w = 0.3 um.
set nu {guard 1 botc 0 set_y_to_guard 0.5}
set x [expr $xhv + 1.5]
set xlv $x
lassign [place xcl sg13_lv_nmos $x 0 w 0.3 l 0.5 nf 2 {*}$ng conn_gates 0 gate_to_polycont 0.26 \
    viasrc 0] - - x
lassign [place xn12 sg13_lv_nmos [expr $x+$gap] 0 w 0.5 l 0.13 nf 4 {*}$nu conn_gates 0 doverlap 0 \
    viadrn 0 viasrc 0] - - x
lassign [place xn0 sg13_lv_nmos [expr $x+$gap] 0 w 2 l 0.13 nf 1 {*}$nu viasrc 0] - - x
lassign [place xn3 sg13_lv_nmos [expr $x+$gap] 0 w 1 l 0.13 nf 1 {*}$nu] - - x
lassign [place xn4 sg13_lv_nmos [expr $x+$gap] 0 w 1 l 0.13 nf 1 {*}$nu] - - xn
strap xn0 d1 0
# the clamp's small diffusions: Metal1 (and d0's unused Metal2) up to the
# minimum area
foreach d {d0 d1 d2} {
    lassign [at xcl $d] x y
    rect m1 [expr $x-0.15] [expr $y-0.1] [expr $x+0.15] [expr $y+0.25]
}
lassign [at xcl d0] x y
rect m2 [expr $x-0.1] [expr $y-0.1] [expr $x+0.1] [expr $y+0.65]
joint xcl d0 g0
joint xcl d1 g1
stub OP xcl g0 $yOPl
stub ON xcl g1 $yONl
stub OP xcl d2 $yOP
# the pair's gates: G1 G2 (ON) joined in Metal2 just above them, G0 G3 (OP)
# in Metal3 above that, each then one stub up (OP's in Metal4), so that ON
# and OP do not run side by side
lassign [pin xn12 G1] x1 yg
lassign [pin xn12 G2] x2
set xm [expr ($x1+$x2)/2]
foreach g {G1 G2} {
    lassign [pin xn12 $g] x
    rect m2 [expr $x-0.1] $yg [expr $x+0.1] [expr $yg+0.9]
}
rect m2 [expr $x1-0.1] [expr $yg+0.7] [expr $x2+0.1] [expr $yg+0.9]
rect m2 [expr $xm-0.1] [expr $yg+0.7] [expr $xm+0.1] $yON
vias $xm $yON 2 3
lappend track(ON,$yON) $xm
stub OP xn12 G0 [expr $yg+1.7]
stub OP xn12 G3 [expr $yg+1.7]
jump OP [expr $xm+0.5] [expr $yg+1.7] $yOP
stub SAEN xn0 g0 $ySAENg
stub XB xn3 g0 $yXBg
stub XA xn4 g0 $yXAg
foreach {d net y} [list D0 PA $yPA S0 TL $yTL S1 TL $yTL D1 PB $yPB \
                        D2 PB $yPB S2 TL $yTL S3 TL $yTL D3 PA $yPA] {
    stub $net xn12 $d $y -0.45
}
stub TL xn0 d0 $yTL
stub XA xn3 d0 $yXA
stub PA xn3 d1 $yPA
stub XB xn4 d0 $yXB
stub PB xn4 d1 $yPB

# PMOS row over the latch's NMOS, gates up: P9 P10 (reset, SAEN), P5 P6
# (cross-coupled; separate diffusions, as for the pair), P7 P8 (reset, SAEN)
set lp {guard 1 botc 0 set_y_to_guard 0.5 viasrc 0 viadrn 0 gate_to_polycont 0.26}
set x [lindex [instance list abutment xn12] 0]
lassign [place xp910 sg13_lv_pmos $x $yP w 0.5 l 0.13 nf 2 {*}$lp conn_gates 1] xp1 - x
lassign [place xp56 sg13_lv_pmos [expr $x+$gap] $yP w 1 l 0.13 nf 2 {*}$lp conn_gates 0 doverlap 0] - - x
lassign [place xp78 sg13_lv_pmos [expr $x+$gap] $yP w 0.5 l 0.13 nf 2 {*}$lp conn_gates 1] - - xp2 yp2
rect nwell [expr $xp1-0.5] [expr $yP-0.5] [expr $xp2+0.5] [expr $yp2+0.5]
foreach {i s} {xp56 S0 xp56 S1} {
    lassign [pin $i $s] x y
    rect m1 [expr $x-0.13] $yP [expr $x+0.13] $y
}
foreach i {xp78 xp910} {strap $i d1 $yP}
stub XB xp56 G0 $yXBt
stub XA xp56 G1 $yXAt
stub SAEN xp78 g0 $ySAENt
stub SAEN xp910 g0 $ySAENt
stub XA xp56 D0 $yXAu -0.5
stub XB xp56 D1 $yXBu -0.5
foreach {i a b} {xp78 XA XB xp910 PA PB} {
    stub $a $i d0 [set ::y${a}u] -0.45
    stub $b $i d2 [set ::y${b}u] -0.45
}

# SR latch (two NAND2) and DOUT driver (buf_4): the kit's cells, VSS rail on
# the NMOS rings' line
set x [expr $xn + 1.0]
foreach {i c} {xs1 sg13g2_nand2_1 xs2 sg13g2_nand2_1 xdrv sg13g2_buf_4} {
    box values ${x}um 0 ${x}um 0
    getcell $c child 0 0 parent ${x}um 0
    identify $i
    set x [lindex [instance list abutment $i] 2]
}
set xc $x
stub XA xs1 A $yXA 1
stub QB xs1 B $yQB 1
stub Q xs1 Y $yQ 1
stub XB xs2 A $yXB 1
stub Q xs2 B $yQ 1
stub QB xs2 Y $yQB 1
stub Q xdrv A $yQ 1
stub DOUT xdrv X $yDOUT 1

# Metal4 joins in the latch: each net's tracks below, between and above the rows
set x [lindex [pin xn3 S] 0]
jump XA [expr $x+0.45] $yXA $yXAg $yXAu $yXAt
set x [lindex [pin xn4 S] 0]
jump XB [expr $x+0.45] $yXB $yXBg $yXBu $yXBt
set x [lindex [pin xn0 S] 0]
jump SAEN [expr $x+0.45] $ySAENg $ySAENt
set x [lindex [pin xn12 D0] 0]
jump PA [expr $x-0.5] $yPA $yPAu
set x [lindex [pin xn12 D3] 0]
jump PB [expr $x+0.5] $yPB $yPBu

# ==== supplies and ports ====
# VSS: every NMOS ring's bottom and the cells' rail on one Metal1 line
rect m1 0 -0.08 $xc 0.08
# VDDH: the hv PMOS rings' bottoms; VDDL: the lv PMOS rings' bottoms, down
# to the cells' rail beside them
rect m1 [lindex [instance list abutment xpa] 0] [expr $yP-0.08] [lindex [instance list abutment xpb] 2] [expr $yP+0.08]
rect m1 $xp1 [expr $yP-0.08] [expr $xc+0.6] [expr $yP+0.08]
rect m1 $xc 3.56 [expr $xc+0.6] $yP
set x [lindex [instance list abutment xpa] 0]
portlabel VDDH m1 $x [expr $yP-0.08] [expr $x+0.5] [expr $yP+0.08]
portlabel VDDL m1 $xc 3.56 [expr $xc+0.6] 4.0
portlabel VSS m1 0 -0.08 0.5 0.08
foreach {net y} [list IB $yIB SAIN $ySAIN SAREF $ySAREF] {
    set x [expr min([join $track($net,$y) ,])]
    lappend track($net,$y) [expr $x-0.5]
    portlabel $net m3 [expr $x-0.65] [expr $y-0.15] [expr $x-0.35] [expr $y+0.15]
}
set x [expr max([join $track(SAEN,$ySAENt) ,])]
lappend track(SAEN,$ySAENt) [expr $x+0.5]
portlabel SAEN m3 [expr $x+0.35] [expr $ySAENt-0.15] [expr $x+0.65] [expr $ySAENt+0.15]
lappend track(DOUT,$yDOUT) [expr $xc+0.5]
portlabel DOUT m3 [expr $xc+0.35] [expr $yDOUT-0.15] [expr $xc+0.65] [expr $yDOUT+0.15]
tracks

box values 0 0 0 0
select top cell
gds write kv_sa.gds
quit -noprompt
