# kv_clamp layout: followers, sinks, replica leg, OTA and MIM (Magic, IHP SG13G2)
# rows from the bottom: sink array, NMOS row, PMOS row; Metal3 channels C0 (under the sinks),
# C1 and C2 (under and over the NMOS row); the MIM over the sinks

source [file join [file dirname [info script]] draw.tcl]

# guard ring on the box's centre line: diffusion 0.34 um wide for TGO.f, n-well 0.80 um out for NW.e1
proc ring {kind dtype x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::$kind
    foreach s {-1 1} {
        foreach a [list $x1 $x2] {
            rect $dtype [expr $a+$s*0.09] [expr $y1-0.17] [expr $a+$s*0.17] [expr $y2+0.17]
        }
        foreach a [list $y1 $y2] {
            rect $dtype [expr $x1-0.17] [expr $a+$s*0.09] [expr $x2+0.17] [expr $a+$s*0.17]
        }
    }
    if {$dtype eq "hvnsd"} {rect nwell [expr $x1-0.8] [expr $y1-0.8] [expr $x2+0.8] [expr $y2+0.8]}
}
# x of diffusion k of a placed device (0 = its left end), and its centre y
proc cx {inst k} {
    set x0 [lindex [pin $inst D0] 0]
    if {[catch {set x1 [lindex [pin $inst S1] 0]}]} {set x1 [lindex [pin $inst S0] 0]}
    return [expr $x0 + $k*($x1-$x0)]
}
proc cy {inst} {return [lindex [pin $inst D0] 1]}
proc gy {inst} {return [lindex [pin $inst G] 1]}

# channels: one Metal3 track a net, 0.8 um apart
proc channel {ch y0 nets} {
    set i 0
    foreach n $nets {
        set ::ty($ch,$n) [expr $y0 + 0.8*$i]
        set ::tx1($ch,$n) 1e9
        set ::tx2($ch,$n) -1e9
        incr i
    }
}
proc reach {ch n x} {
    if {$x < $::tx1($ch,$n)} {set ::tx1($ch,$n) $x}
    if {$x > $::tx2($ch,$n)} {set ::tx2($ch,$n) $x}
}
# Metal2 from x y down (or up) to a track of C0, C1 or C2
proc m2to {ch n x y} {
    rect m2 [expr $x-0.13] $y [expr $x+0.13] $::ty($ch,$n)
    vias $x $::ty($ch,$n) 2 3
    reach $ch $n $x
}
# from the NMOS row up to a C2 track: Metal2 to the ring, Metal4 above it
proc up {n x y} {
    rect m2 [expr $x-0.13] $y [expr $x+0.13] $::ysw
    vias $x $::ysw 2 4
    rect m4 [expr $x-0.13] $::ysw [expr $x+0.13] $::ty(C2,$n)
    vias $x $::ty(C2,$n) 3 4
    reach C2 $n $x
}
# from the NMOS row up to the substrate ring (VSS)
proc upvss {x y} {
    rect m2 [expr $x-0.13] $y [expr $x+0.13] $::ysw
    vias $x $::ysw 1 2
}
# gate contact to Metal2: the pad grows away from the diffusion (dir 1 up, -1 down)
proc gvia {x y dir} {
    set yc [expr $y + $dir*0.12]
    vias $x $yc 1 2
    return $yc
}

random seed 1
cellname rename (UNNAMED) kv_clamp

set x0 5.5      ;# left end of the device rows; the side lines run left of it
proc top {inst} {return [lindex [instance list abutment $inst] 3]}
proc right {inst} {return [lindex [instance list abutment $inst] 2]}

# placement, from the bottom
set yN1 -1.0                    ;# substrate ring, bottom
channel C0 0.0 {IB TD DLH DLREF DL RBL}

# sink array: 4 rows x 8 hv NMOS 2/4 units, end dummies; point-symmetric, so the bleeds share the diode's centroid
# R RBL (10), L DL bleed (6), F DLREF bleed (6), H DLH bleed (7), T tail bias (1), B diode on IB (2), x dummy
set plan {
    {R L F H T F L R}
    {R F R B H R L H}
    {H L R H B R F R}
    {R L F H H F L R}
}
array set net {R RBL L DL F DLREF H DLH T TD B IB x VSS}
set nf [expr [llength [lindex $plan 0]] + 2]
set nrow [llength $plan]
set ys0 [expr $ty(C0,RBL) + 1.0]
set sp 3.1                      ;# row pitch
for {set j 0} {$j < $nrow} {incr j} {
    place xs$j sg13_hv_nmos $x0 [expr $ys0 + $j*$sp] w 2 l 4 nf $nf doverlap 0 guard 0 \
        conn_gates 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
}
channel C1 [expr [top xs[expr $nrow-1]] + 0.95] {RDL RBL DLH DLREF DL}

# NMOS row: the followers in 3-finger units, mirrored pairs about Mch in the middle:
# a Mcc, b Mcr, c Mrep (two units each), h Mch, d dummy; then the read-switch copy
# and the OTA's NMOS loads
set yn [expr $ty(C1,DL) + 0.8]
set urow {d a b c h c b a d}
array set usrc {a DL b DLREF c RDL h DLH}
array set udrn {a SAIN b SAREF c RD h HD}
set fu {w 4 l 0.8 nf 3 guard 0 conn_gates 1 topc 1 botc 0 viagate 0}
set up 4.64     ;# unit pitch: 3.84 um and a 0.8 um gap
set nu [llength $urow]
set mid [expr $nu/2]
for {set i 0} {$i < $nu} {incr i} {
    place xu$i sg13_hv_nmos [expr $x0 + $i*$up] $yn {*}$fu
}
place xsw sg13_hv_nmos [expr [right xu[expr $nu-1]] + 1.0] $yn w 2.5 l 0.45 nf 1 guard 0 topc 1 botc 0 \
    viagate 0 viadrn +50 viasrc +50
place xna sg13_hv_nmos [expr [right xsw] + 1.0] $yn w 2 l 8 nf 2 guard 0 conn_gates 1 topc 1 \
    botc 0 viagate 0
place xnb sg13_hv_nmos [expr [right xna] + 1.0] $yn w 2 l 8 nf 2 guard 0 conn_gates 1 topc 1 \
    botc 0 viagate 0
set nrowtop 0
foreach inst [list xu0 xsw xna] {set nrowtop [expr max($nrowtop, [top $inst])]}
set yN2 [expr $nrowtop + 0.9]   ;# substrate ring, top
set ysw $yN2                    ;# Metal2 to Metal4 over the ring
set xN1 -1.2
set xN2 [expr max([right xnb], [right xs0]) + 1.2]

# PMOS row: Mpd's copy on RD, Mch's load on HD, the tail, the input pair, the output mirror
channel C2 [expr $yN2 + 1.0] {VCLAMP SAIN SAREF RD HD VCLO NA NB NC TD RBL VREF06 TAIL VDDH}
set yP1 [expr $ty(C2,VDDH) + 1.0]   ;# n-well ring, bottom
set yp [expr $yP1 + 0.7]
set fp {guard 0 conn_gates 1 topc 1 botc 0 viagate 0}
set xp $x0
foreach {inst size} {
    xrd  {w 4 l 3 nf 2}
    xhd  {w 2.8 l 3 nf 2}
    xtd  {w 2 l 4 nf 2}
    xpp  {w 4 l 2 nf 6 conn_gates 0}
    xp34 {w 4 l 8 nf 2}
} {
    place $inst sg13_hv_pmos $xp $yp {*}$fp {*}$size
    set xp [expr [right $inst] + 1.0]
}
set prowtop 0
foreach inst {xrd xhd xtd xpp xp34} {set prowtop [expr max($prowtop, [top $inst])]}
set yP2 [expr $prowtop + 1.6]       ;# n-well ring, top
set xP1 [expr $x0 - 1.2]
set xP2 [expr $xp + 0.2]

# rings: substrate (VSS) round the sinks, C0, C1 and the NMOS row; n-well (VDDH) round the PMOS row
ring hvsubconn_guard_draw hvpsd $xN1 $yN1 $xN2 $yN2
ring hvnwell_draw hvnsd $xP1 $yP1 $xP2 $yP2

# sink array wiring
# in a row (from its origin): contacts at y 1.37, gate pads at y 0.15;
# finger k: drain on the left for even k, on the right for odd k
set sdy 1.37
set sgy 0.15
set sgh 1.98    ;# half the length of a gate pad's Metal1
proc sdx {k} {return [lindex [pin xs0 D$k] 0]}
proc ssx {k} {return [lindex [pin xs0 S$k] 0]}
proc sgx {k} {return [lindex [pin xs0 G$k] 0]}
proc lcx {k} {return [expr min([sdx $k],[ssx $k])]}
proc rcx {k} {return [expr max([sdx $k],[ssx $k])]}
# a dummy finger: drain, gate and source joined, all on VSS
proc sdummy {y k} {
    rect m1 [expr [lcx $k]-0.15] [expr $y+$::sdy-0.15] [expr [rcx $k]+0.15] [expr $y+$::sdy+0.15]
    rect m1 [expr [lcx $k]-0.15] [expr $y+$::sgy-0.08] [expr [sgx $k]] [expr $y+$::sgy+0.08]
    rect m1 [expr [lcx $k]-0.15] [expr $y+$::sgy-0.08] [expr [lcx $k]+0.15] [expr $y+$::sdy]
}
# VSS: source pairs bridged, Metal2 lines down to the ring
set vx {}
for {set k 0} {$k < $nf-1} {incr k 2} {lappend vx [list $k [expr ([ssx $k] + [ssx [expr $k+1]])/2.0]]}
set ytop [expr $ys0 + ($nrow-1)*$sp + $sdy]
for {set j 0} {$j < $nrow} {incr j} {
    set y [expr $ys0 + $j*$sp]
    foreach kv $vx {
        lassign $kv k x
        rect m1 [expr [ssx $k]-0.15] [expr $y+$sdy-0.3] [expr [ssx [expr $k+1]]+0.15] [expr $y+$sdy+0.3]
        vias $x [expr $y+$sdy] 1 2
    }
    sdummy $y 0
    sdummy $y [expr $nf-1]
    rect m1 $xN1 [expr $y+$sdy-0.15] [lcx 0] [expr $y+$sdy+0.15]
    rect m1 [rcx [expr $nf-1]] [expr $y+$sdy-0.15] $xN2 [expr $y+$sdy+0.15]
}
foreach kv $vx {
    set x [lindex $kv 1]
    rect m2 [expr $x-0.13] $yN1 [expr $x+0.13] $ytop
    vias $x $yN1 1 2
}
# drains: Metal1 stub over the gate to a Metal2 line of the net, down to C0;
# the lines of a column run over its gate from the drain side, IB last
for {set c 0} {$c < $nf-2} {incr c} {
    set k [expr $c+1]
    set dir [expr {$k % 2 ? -1 : 1}]
    set ns {}
    foreach row $plan {
        set n $net([lindex $row $c])
        if {$n ne "IB" && $n ne "VSS" && [lsearch $ns $n] < 0} {lappend ns $n}
    }
    foreach row $plan {if {[lindex $row $c] eq "B"} {lappend ns IB; break}}
    set i 0
    foreach n $ns {
        set lx($c,$n) [expr [sdx $k] + $dir*(0.7 + 0.8*$i)]
        set lyt($c,$n) -1e9
        incr i
    }
}
for {set j 0} {$j < $nrow} {incr j} {
    set y [expr $ys0 + $j*$sp]
    set row [lindex $plan $j]
    set act {}
    for {set c 0} {$c < $nf-2} {incr c} {
        set k [expr $c+1]
        set n $net([lindex $row $c])
        if {$n eq "VSS"} {sdummy $y $k; continue}
        lappend act $k
        set x $lx($c,$n)
        rect m1 [sdx $k] [expr $y+$sdy-0.15] $x [expr $y+$sdy+0.15]
        vias $x [expr $y+$sdy] 1 2
        if {$lyt($c,$n) < $y+$sdy} {set lyt($c,$n) [expr $y+$sdy]}
    }
    # unit gates: one bar, down to IB through the diode column's IB line
    rect m1 [expr [sgx [lindex $act 0]]-$sgh] [expr $y+$sgy-0.08] [expr [sgx [lindex $act end]]+$sgh] [expr $y+$sgy+0.08]
    foreach key [array names lx *,IB] {
        vias $lx($key) $y 1 2
        if {$lyt($key) < $y} {set lyt($key) $y}
    }
}
foreach key [array names lx] {
    lassign [split $key ,] c n
    m2to C0 $n $lx($key) $lyt($key)
}

# NMOS row wiring: sources down to C1, drains up to C2
set ucy [cy xu0]
set ugy [gy xu0]
# a dummy unit: its diffusions and its gate joined (VSS)
proc udummy {inst} {
    set xl [cx $inst 0]
    set xr [cx $inst 3]
    rect m1 [expr $xl-0.13] [expr $::ucy-0.15] [expr $xr+0.13] [expr $::ucy+0.15]
    rect m1 [expr $xl-0.13] [expr $::ucy+1.8] [expr $xl+0.13] [expr $::ugy+0.08]
    rect m1 [expr $xl-0.13] [expr $::ugy-0.08] [expr $xl+0.6] [expr $::ugy+0.08]
}
# left of the middle the drains are the even diffusions, from the middle on
# the odd ones, so each pair is mirrored and both sides of the gap left of
# Mch are sources, where VCLAMP rises
for {set i 0} {$i < $nu} {incr i} {
    set u [lindex $urow $i]
    if {$u eq "d"} {
        udummy xu$i
        continue
    }
    set drain [expr {$i < $mid ? 0 : 1}]
    for {set k 0} {$k < 4} {incr k} {
        if {$k % 2 == $drain} {
            up $udrn($u) [cx xu$i $k] [expr $ucy+1.0]
        } else {
            m2to C1 $usrc($u) [cx xu$i $k] [expr $ucy-1.0]
        }
    }
}
rect m1 $xN1 [expr $ucy-0.15] [cx xu0 0] [expr $ucy+0.15]
upvss [cx xu[expr $nu-1] 1] [expr $ucy+1.0]
# the gate bar over the units, to VCLAMP from the gap left of Mch
set gx1 [expr [cx xu1 0]-0.13]
set gx2 [expr [cx xu[expr $nu-2] 3]+0.13]
rect m1 $gx1 [expr $ugy-0.08] $gx2 [expr $ugy+0.2]
set xg [expr ([cx xu[expr $mid-1] 3] + [cx xu$mid 0]) / 2.0]
set yg [gvia $xg $ugy 1]
up VCLAMP $xg $yg

# read-switch copy: RDL -> RBL, gate on VDDH
lassign [pin xsw D] x y
m2to C1 RDL $x [expr $y-0.5]
lassign [pin xsw S] x y
m2to C1 RBL $x [expr $y-0.5]
lassign [pin xsw G] x y
up VDDH $x [gvia $x $y 1]

# OTA loads: NA diode with its copy into VCLO; NB diode with its copy into NC
foreach inst {xna xnb} nets {{NA VCLO} {NB NC}} {
    lassign $nets g d
    set y [cy $inst]
    up $g [cx $inst 0] $y
    upvss [cx $inst 1] $y
    up $d [cx $inst 2] $y
    set xg [expr ([cx $inst 0] + [cx $inst 1])/2.0]
    up $g $xg [gvia $xg [gy $inst] 1]
}

# PMOS row wiring: drains and gates down to C2, sources up to the n-well ring
# a PMOS gate, from its pad down to a C2 track
proc pgate {n x y} {
    set yc [gvia $x $y 1]
    m2to C2 $n $x $yc
}
proc vdd {x y} {
    rect m2 [expr $x-0.13] $y [expr $x+0.13] $::yP2
    vias $x $::yP2 1 2
}
# diodes, 2 fingers with the drains out: Mpd's copy on RD, Mch's load on HD
set y [cy xrd]
foreach k {0 2} {m2to C2 RD [cx xrd $k] $y}
vdd [cx xrd 1] $y
pgate RD [expr ([cx xrd 0] + [cx xrd 1])/2.0] [gy xrd]
set y [cy xhd]
foreach k {0 2} {m2to C2 HD [cx xhd $k] $y}
vdd [cx xhd 1] $y
pgate HD [expr ([cx xhd 0] + [cx xhd 1])/2.0] [gy xhd]
# tail: TD diode and its copy into TAIL
set y [cy xtd]
m2to C2 TD [cx xtd 0] $y
vdd [cx xtd 1] $y
m2to C2 TAIL [cx xtd 2] $y
pgate TD [expr ([cx xtd 0] + [cx xtd 1])/2.0] [gy xtd]
# input pair, interdigitated: dummy | A B B A | dummy, A = XMP1 (drain NA),
# B = XMP2 (drain NB), sources on TAIL; the dummies sit on NA, gate included
set inp {VREF06 RBL}    ;# the gates of A and B
set y [cy xpp]
set pgy [lindex [pin xpp G0] 1]
proc ppg {f} {return [lindex [pin xpp G$f] 0]}
foreach k {1 5} {m2to C2 NA [cx xpp $k] $y}
foreach k {2 4} {m2to C2 TAIL [cx xpp $k] $y}
m2to C2 NB [cx xpp 3] $y
foreach {f k0 k1} {0 0 1 5 6 5} {
    set xa [cx xpp $k0]
    rect m1 [expr min($xa,[cx xpp $k1])-0.13] [expr $y-0.15] [expr max($xa,[cx xpp $k1])+0.13] [expr $y+0.15]
    rect m1 [expr $xa-0.13] [expr $y+1.5] [expr $xa+0.13] [expr $pgy+0.08]
    rect m1 [expr $xa-0.13] [expr $pgy-0.08] [ppg $f] [expr $pgy+0.08]
}
# A: Metal2 bar over the pads of fingers 1 and 4; B: Metal1 bar over 2 and 3
set ya [expr $pgy + 0.9]
foreach f {1 4} {
    set yc [gvia [ppg $f] $pgy 1]
    rect m2 [expr [ppg $f]-0.13] $yc [expr [ppg $f]+0.13] $ya
}
rect m2 [expr [ppg 1]-0.13] [expr $ya-0.13] [expr [ppg 4]+0.13] [expr $ya+0.13]
m2to C2 [lindex $inp 0] [ppg 1] [expr $pgy+0.12]
rect m1 [ppg 2] [expr $pgy-0.08] [ppg 3] [expr $pgy+0.08]
pgate [lindex $inp 1] [ppg 2] $pgy
# output mirror: NC diode and its copy into VCLO
set y [cy xp34]
m2to C2 NC [cx xp34 0] $y
vdd [cx xp34 1] $y
m2to C2 VCLO [cx xp34 2] $y
pgate NC [expr ([cx xp34 0] + [cx xp34 1])/2.0] [gy xp34]

# lines on the left: sink nets up to C1 and C2, VDDH down from the n-well ring
set xl 0.3
foreach {n chs} {DL {C0 C1} DLREF {C0 C1} DLH {C0 C1} RBL {C0 C1 C2} TD {C0 C2}} {
    set y1 $ty([lindex $chs 0],$n)
    set y2 $ty([lindex $chs end],$n)
    rect m2 [expr $xl-0.13] $y1 [expr $xl+0.13] $y2
    foreach ch $chs {vias $xl $ty($ch,$n) 2 3; reach $ch $n $xl}
    set xl [expr $xl + 0.8]
}
rect m2 [expr $xP1-0.13] $ty(C2,VDDH) [expr $xP1+0.13] $yP1
vias $xP1 $ty(C2,VDDH) 2 3
vias $xP1 $yP1 1 2
reach C2 VDDH $xP1

# MIM 1 pF (26 x 26 um) over the sinks: top plate VCLO, bottom plate (Metal5) VSS
set xc 14.0
place xcc cap_cmim $xc [expr $yN1 + 0.4] w 26 l 26
lassign [pin xcc C1] x y
reach C2 VCLO $x
rect m6 [expr $x-0.82] $y [expr $x+0.82] $ty(C2,VCLO)
vias $x $ty(C2,VCLO) 3 6
rect m5 [expr $xc+0.7] [expr $yN1-0.2] [expr $xc+1.3] [expr $yN1+1.0]
vias [expr $xc+1.0] $yN1 1 5

# tracks, and the ports on the left edge
set xe [expr $xN1 - 0.8]
foreach {ch n} {C0 IB C1 DL C1 DLREF C1 DLH C2 VCLAMP C2 SAIN C2 SAREF C2 VCLO C2 VREF06} {
    reach $ch $n $xe
}
foreach key [array names ty] {
    if {$tx1($key) > $tx2($key)} continue
    rect m3 [expr $tx1($key)-0.2] [expr $ty($key)-0.15] [expr $tx2($key)+0.2] [expr $ty($key)+0.15]
}
foreach {ch n} {C0 IB C1 DL C1 DLREF C1 DLH C2 VCLAMP C2 SAIN C2 SAREF C2 VCLO C2 VREF06} {
    portlabel $n m3 [expr $xe-0.2] [expr $ty($ch,$n)-0.15] [expr $xe+0.2] [expr $ty($ch,$n)+0.15]
}
portlabel VSS m1 [expr $xN1-0.08] 8.0 [expr $xN1+0.08] 9.0
portlabel VDDH m1 20.0 [expr $yP2-0.08] 21.0 [expr $yP2+0.08]

box values 0 0 0 0
select top cell
writeall force
gds write kv_clamp.gds
quit -noprompt
