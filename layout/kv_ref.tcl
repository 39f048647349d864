# kv_ref layout: PMOS mirror load and equaliser (Magic, IHP SG13G2)

source [file join [file dirname [info script]] draw.tcl]

random seed 1
cellname rename (UNNAMED) kv_ref

# mirror row: dummy | AA BB BB AA | dummy, hv PMOS 2u/3u fingers
# A = Mpd (diode, drain SAREF), B = Mpm (drain SAIN), gates all SAREF;
# even diffusions are drains, odd ones sources (VDDH); own n-well ring
place xm sg13_hv_pmos 0 0 w 2 l 3 nf 10 guard 1 conn_gates 0 botc 0 viasrc 0 viagate 0 \
    set_y_to_guard 0.5
lassign [instance list abutment xm] rx1 ry1 rx2 ry2
set p [expr [lindex [pin xm S1] 0] - [lindex [pin xm D0] 0]]
set dy [lindex [pin xm D0] 1]
set gy [lindex [pin xm G0] 1]
proc dx {k} {return [expr [lindex [pin xm D0] 0] + $k*$::p]}
proc gx {k} {return [expr [lindex [pin xm G0] 0] + $k*$::p]}
# sources down to the ring
foreach k {1 3 5 7 9} {rect m1 [expr [dx $k]-0.13] $ry1 [expr [dx $k]+0.13] [expr $dy-0.8]}
# dummy fingers: end diffusions to the ring's sides, gates to its top
rect m1 $rx1 [expr $dy-0.8] [dx 0] [expr $dy+0.8]
rect m1 [dx 10] [expr $dy-0.8] $rx2 [expr $dy+0.8]
foreach k {0 9} {rect m1 [expr [gx $k]-0.3] $gy [expr [gx $k]+0.3] $ry2}
# gate bar over fingers 1-8, joined to the A drains (diode)
rect m1 [expr [gx 1]-1.4] [expr $gy-0.08] [expr [gx 8]+1.4] [expr $gy+0.08]
foreach k {2 8} {rect m1 [expr [dx $k]-0.15] [expr $dy+0.8] [expr [dx $k]+0.15] $gy}
# B drains joined in Metal2
rect m2 [expr [dx 4]-0.1] [expr $dy-0.2] [expr [dx 6]+0.1] [expr $dy+0.2]

# equaliser: hv PMOS SAIN-SAREF under the B drains, in the mirror's n-well extended down to it
set ty -3.4
place xep sg13_hv_pmos 11.9 [expr $ty-4.24] w 3 l 0.45 guard 0 topc 0
lassign [instance list abutment xep] x1 y1 x2 y2
rect nwell $x1 $y2 $x2 [expr $ry1-0.77]

# sense-node MIM capacitors under A (SAREF) and B (SAIN) drains
set cy [expr $ty-3.2]
place xcr cap_cmim [expr [dx 2]-3.2] [expr $cy-3.2] w 5.2 l 5.2
place xci cap_cmim [expr [dx 6]-3.2] [expr $cy-3.2] w 5.2 l 5.2

# SAIN and SAREF: short Metal3 runs between the mirror, the gate and the caps
set yi -1.6
set yr -2.6
# SAREF: A drain 2 down to its cap, across to the gate's sources
rect m2 [expr [dx 2]-0.1] $yr [expr [dx 2]+0.1] [expr $dy-0.8]
vias [dx 2] $yr 2 6
lassign [pin xcr C1] x y
rect m6 [expr $x-0.82] $y [expr $x+0.82] $yr
set xs [lindex [pin xep S] 0]
rect m3 [expr min([dx 2],$xs)] [expr $yr-0.2] [expr max([dx 2],$xs)] [expr $yr+0.2]
# SAIN: B drain 6 down to its cap, B drain 4 down to the gate's drains
rect m2 [expr [dx 6]-0.1] $yi [expr [dx 6]+0.1] [expr $dy-0.8]
vias [dx 6] $yi 2 6
lassign [pin xci C1] x y
rect m6 [expr $x-0.82] $y [expr $x+0.82] $yi
rect m2 [expr [dx 4]-0.1] $yi [expr [dx 4]+0.1] [expr $dy-0.8]
vias [dx 4] $yi 2 3
set xd [lindex [pin xep D] 0]
rect m3 [expr min([dx 4],$xd)] [expr $yi-0.2] [expr max([dx 4],$xd)] [expr $yi+0.2]
lassign [pin xep D] x y
rect m2 [expr $x-0.1] $y [expr $x+0.1] $yi
vias $x $yi 2 3
lassign [pin xep S] x y
rect m2 [expr $x-0.1] $y [expr $x+0.1] $yr
vias $x $yr 2 3

# VSS rail: substrate tie along the bottom, caps' bottom plates down to it
set vy [expr $cy-4.2]
set vx2 [expr [dx 6]+3.2]
rect hvpsd 0 [expr $vy-0.22] $vx2 [expr $vy+0.22]
rect hvpsc 0.3 [expr $vy-0.08] [expr $vx2-0.3] [expr $vy+0.08]
rect m1 0 [expr $vy-0.2] $vx2 [expr $vy+0.2]
foreach c {xcr xci} {
    lassign [pin $c C1] x y
    rect m5 [expr $x-0.5] [expr $cy-3.2] [expr $x+0.5] $vy
    vias $x $vy 1 5
}

# ports
lassign [pin xep G] x y
rect m2 [expr $x-0.15] [expr $vy+0.6] [expr $x+0.15] $y
portlabel EQB m2 [expr $x-0.15] [expr $vy+0.6] [expr $x+0.15] $y
portlabel VDDH m1 $rx1 [expr $dy-0.5] [dx 0] [expr $dy+0.5]
portlabel VSS m1 0 [expr $vy-0.2] 2 [expr $vy+0.2]
portlabel SAIN m3 [expr [dx 4]-0.2] [expr $yi-0.2] [expr [dx 4]+0.2] [expr $yi+0.2]
portlabel SAREF m3 [expr [dx 2]+0.3] [expr $yr-0.2] [expr [dx 2]+1.0] [expr $yr+0.2]

box values 0 0 0 0
select top cell
gds write kv_ref.gds
quit -noprompt
