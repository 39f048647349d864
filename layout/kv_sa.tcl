# kv_sa layout: preamplifier, StrongARM, SR latch and DOUT driver (Magic, IHP SG13G2)

source [file join [file dirname [info script]] draw.tcl]

# diffusion k (dk; even ones drains) or gate k (gk) of a generated device, from its
# first labels and the finger pitch (one finger: D S G; more: D0 S1 and G0, or G if joined)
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
# wiring: Metal3 tracks between and below the rows, reached by Metal2 stubs, via stacks and Metal4
# the via stacks end in 0.3 um pads: 0.4 um ones come within 0.21 um of the next track (M2.b, M3.b)
# a terminal's Metal2 stub to the track of net at height y; via 1: the terminal has Metal1
# only and gets its Via1 there; another number: the Via1 that far off, on a Metal1 strip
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
    vias $x $y 2 3 0.15
    lappend ::track($net,$y) $x
    return $x
}
# a Metal4 vertical at x joining the tracks of net at the heights ys
proc jump {net x args} {
    rect m4 [expr $x-0.15] [expr min([join $args ,])] [expr $x+0.15] [expr max([join $args ,])]
    foreach y $args {
        vias $x $y 3 4 0.15
        lappend ::track($net,$y) $x
    }
}
# a via stack on a diffusion (from metal lo) to the track of net at height y
proc tap {net inst what y {lo 1}} {
    lassign [at $inst $what] x
    vias $x $y $lo 3 0.15
    lappend ::track($net,$y) $x
}
# a via stack on a gate pad (from metal lo), with Metal2 up to the minimum
# area, and Metal3 across to the track of net at height y
proc pad {net inst what y {lo 2}} {
    if {[regexp {^[dg][0-9]+$} $what]} {
        lassign [at $inst $what] x y0
    } else {
        lassign [pin $inst $what] x y0
    }
    vias $x $y0 $lo 3 0.15
    rect m2 [expr $x-0.2] [expr $y0-0.2] [expr $x+0.2] [expr $y0+0.2]
    rect m3 [expr $x-0.15] [expr min($y0,$y)-0.15] [expr $x+0.15] [expr max($y0,$y)+0.15]
    lappend ::track($net,$y) $x
}
# a via stack from a pad's or a diffusion's Metal2 to Metal4, and Metal4
# to the track of net at height y (patch: Metal2 up to the minimum area)
proc rise {net inst what y {patch 1}} {
    lassign [at $inst $what] x y0
    vias $x $y0 2 4 0.15
    if {$patch} {rect m2 [expr $x-0.2] [expr $y0-0.2] [expr $x+0.2] [expr $y0+0.2]}
    jump $net $x $y0 $y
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

# track heights (Metal3), 0.8 um apart; preamplifier (left) and latch (right) share where they part
# below the NMOS row: the preamplifier's gates, the latch's drains, the SR latch and driver
set yIB -1.0;    set yPA -1.0;  set yQ -1.0
set ySAIN -1.8;  set yTL -1.8;  set yQB -1.8
set ySAREF -2.6; set yPB -2.6;  set yDOUT -2.6
# across the NMOS row: OP along the loads, clamp and latch pair; D1, TAIL, D1 and D2 over the
# input pair; above the loads ON, 1.8 um over OP, then D1 and D2 up to the hv PMOS
set yOP 1.3
set yD1b 1.4
set yTAIL 2.3
set yON 3.1
set yD1 3.9
set yD2 4.7
set yPh 7.1
# the latch, between its rows: the NMOS gates and the PMOS drains
set ySAENg 3.1
set yXBm 3.9;  set yPAu 3.9
set yPBu 4.7
set yXAm 5.5
set yP 6.3
# above the lv PMOS row: the reset switches' gates
set ySAENt 9.4
set gap 0.6

# preamplifier (VDDH, hv devices)
# NMOS row, gates down: bias mirror (Mb | Mt Mt), bleeds, input pair A B B A (A = M1 on SAIN),
# diode loads, cross-coupled loads (MX2 first), each under its PMOS's drain
# PMOS row, gates up: P1 P3 P3 (gates D1) and P2 P4 P4 (gates D2), P1 over the pair's last drain
# no Metal2 on the diffusions but where a stub leaves
set ng {guard 1 topc 0 set_y_to_guard 0.5}
set pg {guard 1 botc 0 set_y_to_guard 0.5 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set x 0
lassign [place xbias sg13_hv_nmos $x 0 w 2 l 2 nf 3 {*}$ng conn_gates 1 viasrc 0 viadrn -60] - - x
lassign [place xbl sg13_hv_nmos [expr $x+$gap] 0 w 0.5 l 2 nf 2 {*}$ng conn_gates 1 viasrc 0 viagate 0] - - x
lassign [place xin sg13_hv_nmos [expr $x+$gap] 0 w 4 l 0.5 nf 4 {*}$ng conn_gates 0 viasrc 0 viadrn 0] - - x
# a device of l = 0.5 um placed at x - d0x has its first diffusion at x
set d0x [expr [lindex [at xin d0] 0] - [lindex [instance list abutment xin] 0]]
lassign [place xpa sg13_hv_pmos [expr [lindex [at xin d4] 0] - $d0x] $yPh w 1 l 0.5 nf 3 {*}$pg] - - x
lassign [place xpb sg13_hv_pmos [expr $x+$gap] $yPh w 1 l 0.5 nf 3 {*}$pg]
place xmd sg13_hv_nmos [expr [lindex [at xpa d2] 0] - $d0x] 0 w 1 l 0.5 nf 2 {*}$ng \
    conn_gates 0 viasrc 0 viadrn 0 viagate 0
lassign [place xmx sg13_hv_nmos [expr [lindex [at xpb d2] 0] - $d0x] 0 w 0.75 l 0.5 nf 2 {*}$ng \
    conn_gates 0 viasrc 0 viadrn 0] - - xhv
foreach {i s} {xbias d1 xbias d3 xbl d1 xmd d1 xmx d1} {
    strap $i $s [lindex [instance list abutment $i] 3]
}
strap xbias d0 [lindex [at xbias g0] 1]
foreach {i s} {xpa d1 xpa d3 xpb d1 xpb d3} {strap $i $s $yPh}
foreach i {xpa xpb} {strap $i d0 [expr [lindex [at $i g0] 1]+0.1]}
joint xmd d0 g0
joint xmd d2 g1
stub IB xbias g0 $yIB
stub IB xbl g0 $yIB 1
foreach {g net y} [list g0 SAIN $ySAIN g3 SAIN $ySAIN g1 SAREF $ySAREF g2 SAREF $ySAREF] {
    stub $net xin $g $y
}
# via stacks on the pair's diffusions, the tail's and a bleed's drain
foreach {d net y} [list d0 D1 $yD1b d0 D1 $yD1 d1 TAIL $yTAIL d2 D2 $yD2 d3 TAIL $yTAIL d4 D1 $yD1] {
    tap $net xin $d $y
}
tap TAIL xbias d2 $yTAIL 2
tap D1 xbl d2 $yD1b 2
stub D2 xbl d0 $yD2
# P1 and P2 down to D1 and D2; P3 and P4 straight down to the loads' drains
stub D1 xpa d0 $yD1 1
stub D2 xpb d0 $yD2 1
stub ON xpa d2 $yON 1
stub ON xmd d0 $yON 1
stub OP xpb d2 $yOP 1
tap OP xmx d0 $yOP
tap OP xmd d2 $yOP
stub ON xmx d2 $yON 1

# StrongARM latch, clamp, SR latch and driver (VDDL, lv devices)
# NMOS row: the output clamp, gates down; gates up: input pair A B B A (A = N1 on OP), tail N0, N3, N4
# the pair on separate diffusions: shared ones put its gate pads 0.08 um apart (M1.b)
# the clamp's pads 0.26 um from its gates: the generator's 0.22 um leaves 0.177 um of Metal1 (M1.b)
set nu {guard 1 botc 0 set_y_to_guard 0.5}
set x [expr $xhv + 1.5]
lassign [place xcl sg13_lv_nmos $x 0 w 0.3 l 0.5 nf 2 {*}$ng conn_gates 0 gate_to_polycont 0.26 \
    viasrc 0 viadrn 0 viagate 0] - - x
lassign [place xn12 sg13_lv_nmos [expr $x+$gap] 0 w 0.5 l 0.13 nf 4 {*}$nu conn_gates 0 doverlap 0 \
    viadrn 0 viasrc 0] - - x
lassign [place xn0 sg13_lv_nmos [expr $x+$gap] 0 w 2 l 0.13 nf 1 {*}$nu viasrc 0 viadrn 0] - - x
lassign [place xn3 sg13_lv_nmos [expr $x+$gap] 0 w 1 l 0.13 nf 1 {*}$nu] - - x
lassign [place xn4 sg13_lv_nmos [expr $x+$gap] 0 w 1 l 0.13 nf 1 {*}$nu] - - xn
strap xn0 d1 0
# the clamp's small diffusions: Metal1 up to the minimum area
foreach d {d0 d1 d2} {
    lassign [at xcl $d] x y
    rect m1 [expr $x-0.15] [expr $y-0.1] [expr $x+0.15] [expr $y+0.25]
}
joint xcl d0 g0
joint xcl d1 g1
# the cross-coupled loads' gates (MX2's on ON in Metal4 over OP), the clamp's diodes
rise ON xmx g0 $yON
pad OP xmx g1 $yOP
pad OP xcl g0 $yOP 1
stub ON xcl d1 $yON 0.3
tap OP xcl d2 $yOP
# the pair's gates: G1 G2 (ON) joined in Metal2 just above them and one
# stub up to ON, G0 G3 (OP) on OP, which passes over them
lassign [pin xn12 G1] x1 yg
lassign [pin xn12 G2] x2
set xm [expr ($x1+$x2)/2]
foreach g {G1 G2} {
    lassign [pin xn12 $g] x
    rect m2 [expr $x-0.1] $yg [expr $x+0.1] [expr $yg+0.9]
}
rect m2 [expr $x1-0.1] [expr $yg+0.7] [expr $x2+0.1] [expr $yg+0.9]
rect m2 [expr $xm-0.1] [expr $yg+0.7] [expr $xm+0.1] $yON
vias $xm $yON 2 3 0.15
lappend track(ON,$yON) $xm
pad OP xn12 G0 $yOP
pad OP xn12 G3 $yOP
pad SAEN xn0 g0 $ySAENg
stub XB xn3 g0 $yXBm
stub XA xn4 g0 $yXAm
foreach {d net y} [list D0 PA $yPA S0 TL $yTL S1 TL $yTL D1 PB $yPB \
                        D2 PB $yPB S2 TL $yTL S3 TL $yTL D3 PA $yPA] {
    stub $net xn12 $d $y -0.45
}
stub TL xn0 d0 $yTL -0.45
stub PA xn3 d1 $yPA
stub PB xn4 d1 $yPB
# N3's and N4's drains straight up to XA and XB in Metal4
rise XA xn3 d0 $yXAm 0
rise XB xn4 d0 $yXBm 0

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
# P5's and P6's gates down over the row to XA and XB in Metal4
rise XB xp56 G0 $yXBm
rise XA xp56 G1 $yXAm
stub SAEN xp78 g0 $ySAENt
stub SAEN xp910 g0 $ySAENt
stub XA xp56 D0 $yXAm -0.5
stub XB xp56 D1 $yXBm -0.5
stub XA xp78 d0 $yXAm -0.45
stub XB xp78 d2 $yXBm -0.45
stub PA xp910 d0 $yPAu -0.45
stub PB xp910 d2 $yPBu -0.45

# SR latch (two NAND2) and DOUT driver (buf_4): the kit's cells, VSS rail on
# the NMOS rings' line; XA and XB between the rows, their own nets below
set x [expr $xn + 1.0]
foreach {i c} {xs1 sg13g2_nand2_1 xs2 sg13g2_nand2_1 xdrv sg13g2_buf_4} {
    box values ${x}um 0 ${x}um 0
    getcell $c child 0 0 parent ${x}um 0
    identify $i
    set x [lindex [instance list abutment $i] 2]
}
set xc $x
stub XA xs1 A $yXAm 1
stub QB xs1 B $yQB 1
stub Q xs1 Y $yQ 1
stub XB xs2 A $yXBm 1
stub Q xs2 B $yQ 1
stub QB xs2 Y $yQB 1
stub Q xdrv A $yQ 1
stub DOUT xdrv X $yDOUT 1

# Metal4 joins in the latch: SAEN between and above the rows, PA and PB
# below and between them
set x [lindex [pin xn0 S] 0]
jump SAEN [expr $x+0.45] $ySAENg $ySAENt
set x [lindex [pin xn12 D0] 0]
jump PA [expr $x-0.5] $yPA $yPAu
set x [lindex [pin xn12 D3] 0]
jump PB [expr $x+0.5] $yPB $yPBu

# supplies and ports
# VSS: every NMOS ring's bottom and the cells' rail on one Metal1 line
rect m1 0 -0.08 $xc 0.08
# VDDH: the hv PMOS rings' bottoms; VDDL: the lv PMOS rings' bottoms, down
# to the cells' rail beside them
rect m1 [lindex [instance list abutment xpa] 0] [expr $yPh-0.08] [lindex [instance list abutment xpb] 2] [expr $yPh+0.08]
rect m1 $xp1 [expr $yP-0.08] [expr $xc+0.6] [expr $yP+0.08]
rect m1 $xc 3.56 [expr $xc+0.6] $yP
set x [lindex [instance list abutment xpa] 0]
portlabel VDDH m1 $x [expr $yPh-0.08] [expr $x+0.5] [expr $yPh+0.08]
portlabel VDDL m1 $xc 3.56 [expr $xc+0.6] 4.0
portlabel VSS m1 0 -0.08 0.5 0.08
# the signal ports at the tracks' ends, which reach out 0.5 um for them
set ends {}
foreach {net y} [list IB $yIB SAIN $ySAIN SAREF $ySAREF] {
    set x [expr min([join $track($net,$y) ,]) - 0.5]
    lappend track($net,$y) $x
    lappend ends $net $x $y
}
set x [expr max([join $track(SAEN,$ySAENt) ,]) + 0.5]
lappend track(SAEN,$ySAENt) $x
lappend ends SAEN $x $ySAENt
lappend track(DOUT,$yDOUT) [expr $xc+0.5]
lappend ends DOUT [expr $xc+0.5] $yDOUT
tracks
foreach {net x y} $ends {
    portlabel $net m3 [expr $x-0.15] [expr $y-0.15] [expr $x+0.15] [expr $y+0.15]
}

box values 0 0 0 0
select top cell
gds write kv_sa.gds
quit -noprompt
