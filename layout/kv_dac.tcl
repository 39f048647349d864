# kv_dac layout: common-centroid unit array and steering switches (Magic, IHP SG13G2)

source [file join [file dirname [info script]] draw.tcl]

random seed 1
cellname rename (UNNAMED) kv_dac

# unit array: 10 rows x 6 columns of 0.5/16 hv NMOS units, common centroid
# groups: 4 3 2 1 0 = the binary groups (16 8 4 2 1 units), h = HALF, d = the
# 8-unit diode on IB, a b = the verify margin's groups (10 units each); each
# row is point-symmetric to its mirror row about the centre, the 1-unit groups
# 0 and h sit on one mirror pair in the centre rows
# The margin holds the two centre columns alone, which keeps its lines short and
# clear of the trim groups' lines, because in a read they load SAIN and SAREF.
set plan {
    {4 3 a b d 4}
    {d 4 b a 4 3}
    {4 3 a b d 4}
    {4 2 b a 2 d}
    {3 0 a b 1 4}
    {4 1 b a h 3}
    {d 2 a b 2 4}
    {4 d b a 3 4}
    {3 4 a b 4 d}
    {4 d b a 3 4}
}
# net of each group's drains
array set net {4 N4 3 N3 2 N2 1 N1 0 N0 h NH a MARGIN_A b MARGIN_B d IB}
# a row: dummy | 6 units | dummy, separate diffusions; one ring of dummy rows and
# columns round the 60 units; rows 1.6 um apart
set rp 1.6
set ncol [llength [lindex $plan 0]]
set nf [expr $ncol + 2]
set nrow [expr [llength $plan] + 2]
for {set j 0} {$j < $nrow} {incr j} {
    set vd [expr {$j == 0 || $j == $nrow-1 ? 0 : 100}]
    place xr$j sg13_hv_nmos 0 [expr $j*$rp] w 0.5 l 16 nf $nf doverlap 0 guard 0 \
        conn_gates 0 topc 0 botc 1 viasrc 0 viadrn $vd viagate 0
}
lassign [instance list abutment xr0] ax1 ay1 ax2 ay2
# in a row (from its origin): diffusion contacts at y 0.62, gate pads at y 0.15;
# finger k: drain on the left for even k, on the right for odd k
set dy 0.62
set gy 0.15
proc dx {k} {return [lindex [pin xr0 D$k] 0]}
proc sx {k} {return [lindex [pin xr0 S$k] 0]}
proc gx {k} {return [lindex [pin xr0 G$k] 0]}
set gh 7.98    ;# half the length of a gate pad's Metal1

# substrate ring round the array (VSS)
set rx1 -1.2
set rx2 [expr $ax2+1.2]
set ry1 -0.9
set ry2 [expr ($nrow-1)*$rp + $ay2 + 0.9]
box values ${rx1}um ${ry1}um ${rx2}um ${ry2}um
sg13g2::hvsubconn_guard_draw

# VSS: source pairs bridged, Metal2 lines down to the ring
set pairs {}
set vx {}
for {set k 0} {$k <= $ncol} {incr k 2} {
    lappend pairs $k
    lappend vx [expr ([sx $k] + [sx [expr $k+1]])/2.0]
}
for {set j 0} {$j < $nrow} {incr j} {
    set y [expr $j*$rp]
    foreach k $pairs x $vx {
        rect m1 [expr [sx $k]-0.15] [expr $y+$dy-0.18] [expr [sx [expr $k+1]]+0.15] [expr $y+$dy+0.18]
        vias $x [expr $y+$dy] 1 2
    }
    # end dummies: gate to the outer drain, outer drain to the ring
    foreach k [list 0 [expr $nf-1]] side {-1 1} edge [list $rx1 $rx2] {
        set xd [dx $k]
        rect m1 [expr $xd-0.15] [expr $y+$gy-0.08] [expr [gx $k]-$side*$gh] [expr $y+$gy+0.08]
        rect m1 [expr $xd-0.15] [expr $y+$gy-0.08] [expr $xd+0.15] [expr $y+$dy+0.18]
        rect m1 $edge [expr $y+$dy-0.18] $xd [expr $y+$dy+0.18]
        if {$j > 0 && $j < $nrow-1} {
            rect m2 [expr $xd-0.15] [expr $y+$dy-0.3] [expr $xd+0.15] [expr $y+$dy+0.3]
        }
    }
}
foreach x $vx {
    rect m2 [expr $x-0.15] [expr $ry1-0.08] [expr $x+0.15] [expr ($nrow-1)*$rp+$dy+0.2]
    vias $x $ry1 1 2
}
# dummy rows: every gate and diffusion on VSS
foreach j [list 0 [expr $nrow-1]] {
    set y [expr $j*$rp]
    rect m1 [expr [dx 0]-0.15] [expr $y+$gy-0.08] [expr [dx [expr $nf-1]]+0.15] [expr $y+$gy+0.08]
    for {set k 0} {$k < $nf} {incr k} {
        foreach x [list [dx $k] [sx $k]] {
            rect m1 [expr $x-0.15] [expr $y+$gy-0.08] [expr $x+0.15] [expr $y+$dy+0.18]
        }
    }
}

# unit drains: Metal2 stub over the gate to a Metal3 line of the group
# the lines of column c run over its gate, from the drain side: its groups in
# order of first use, IB last
for {set c 0} {$c < $ncol} {incr c} {
    set k [expr $c+1]
    set dir [expr {$k % 2 ? -1 : 1}]
    set gs {}
    foreach row $plan {
        set n $net([lindex $row $c])
        if {$n ne "IB" && [lsearch $gs $n] < 0} {lappend gs $n}
    }
    lappend gs IB
    set i 0
    foreach n $gs {
        set sxp($c,$n) [expr [dx $k] + $dir*(0.9 + 0.8*$i)]
        set ylo($c,$n) 1e9
        incr i
    }
}
for {set r 0} {$r < [llength $plan]} {incr r} {
    set j [expr $r+1]
    set y [expr $j*$rp]
    # unit gates: one bar, stepped down to IB through each column's IB line
    rect m1 [expr [gx 1]-$gh] [expr $y+$gy-0.08] [expr [gx $ncol]+$gh] [expr $y+$gy+0.08]
    for {set c 0} {$c < $ncol} {incr c} {
        set k [expr $c+1]
        set n $net([lindex $plan $r $c])
        set x $sxp($c,$n)
        rect m2 [dx $k] [expr $y+$dy-0.15] $x [expr $y+$dy+0.15]
        vias $x [expr $y+$dy] 2 3
        if {$ylo($c,$n) > $y+$dy} {set ylo($c,$n) [expr $y+$dy]}
        set xi $sxp($c,IB)
        vias $xi [expr $y] 1 3
        if {$ylo($c,IB) > $y} {set ylo($c,IB) $y}
    }
}

# channel above the array: one Metal2 track a net
# Metal3 lines come up from the array, Metal1 drops come down from the switches
set ty0 [expr $ry2 + 1.1]
set tracks {IB NH N0 N1 N2 N3 N4 MARGIN_A MARGIN_B SAREF VDDH SAIN}
set i 0
foreach n $tracks {set ty($n) [expr $ty0 + 0.8*$i]; set tx1($n) 1e9; set tx2($n) -1e9; incr i}
proc reach {n x} {
    if {$x < $::tx1($n)} {set ::tx1($n) $x}
    if {$x > $::tx2($n)} {set ::tx2($n) $x}
}
foreach key [array names sxp] {
    lassign [split $key ,] c n
    set x $sxp($key)
    rect m3 [expr $x-0.15] [expr $ylo($key)-0.2] [expr $x+0.15] $ty($n)
    vias $x $ty($n) 2 3
    reach $n $x
}

# steering switches: one row of 16 hv NMOS 0.5/0.45 fingers
# diffusions alternate sense node / group drain; each gate its own code or mode line
set sdiff {SAIN MARGIN_A SAREF MARGIN_B SAIN N0 SAREF N1 SAIN N2 SAREF N3 SAIN N4 SAREF NH VDDH}
set sgate {MA MAB MBB MB T0 T0B T1B T1 T2 T2B T3B T3 T4 T4B HF HFB}
set swx [expr $ax2/2.0 - 7.0]
set swy [expr $ty(SAIN) + 1.0]
place xs sg13_hv_nmos $swx $swy w 0.5 l 0.45 nf 16 guard 0 conn_gates 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 100
lassign [instance list abutment xs] sx1 sy1 sx2 sy2
set x0 [lindex [pin xs D0] 0]
set y0 [lindex [pin xs D0] 1]
set pp [expr [lindex [pin xs S1] 0] - $x0]   ;# finger pitch
set k 0
foreach n $sdiff {
    set x [expr $x0 + $pp*$k]
    rect m1 [expr $x-0.13] $ty($n) [expr $x+0.13] $y0
    vias $x $ty($n) 1 2
    reach $n $x
    incr k
}
# substrate tie over the switches, joined to the ring on its left
set ry3 [expr $sy2 + 0.7]
set tx [expr $swx - 1.5]
rect hvpsd $tx [expr $ry3-0.18] [expr $sx2+0.5] [expr $ry3+0.18]
rect hvpsc [expr $tx+0.1] [expr $ry3-0.08] [expr $sx2+0.4] [expr $ry3+0.08]
rect m1 $tx [expr $ry3-0.13] [expr $sx2+0.5] [expr $ry3+0.13]
rect m1 $tx $ry2 [expr $tx+0.3] $ry3

# the tracks; IB runs to the block's left edge, the sense nodes and VDDH
# (apart, with VDDH between them) up past the switches in Metal3
reach IB [expr $rx1-1.0]
set k 0
foreach n {SAREF VDDH SAIN} {
    set x [expr $sx2 + 1.0 + 0.8*$k]
    reach $n $x
    vias $x $ty($n) 2 3
    rect m3 [expr $x-0.15] $ty($n) [expr $x+0.15] [expr $ry3+1.0]
    portlabel $n m3 [expr $x-0.15] [expr $ry3+0.6] [expr $x+0.15] [expr $ry3+1.0]
    incr k
}
foreach n $tracks {
    rect m2 [expr $tx1($n)-0.2] [expr $ty($n)-0.15] [expr $tx2($n)+0.2] [expr $ty($n)+0.15]
}

# ports
set gx0 [lindex [pin xs G0] 0]
set gy0 [lindex [pin xs G0] 1]
set k 0
foreach n $sgate {
    set x [expr $gx0 + $pp*$k]
    rect m2 [expr $x-0.13] $gy0 [expr $x+0.13] [expr $ry3+1.0]
    portlabel $n m2 [expr $x-0.13] [expr $ry3+0.6] [expr $x+0.13] [expr $ry3+1.0]
    incr k
}
portlabel IB m2 [expr $rx1-1.2] [expr $ty(IB)-0.15] [expr $rx1-0.8] [expr $ty(IB)+0.15]
portlabel VSS m1 [expr $rx1-0.08] 2.0 [expr $rx1+0.08] 3.0

box values 0 0 0 0
select top cell
writeall force
gds write kv_dac.gds
quit -noprompt
