# slicer_pair layout: two StrongARMs (A on tap/tan, B on tbp/tbn) and their NOR SR latches,
# drawn from the kit's own device generators (magic::gencell_makecell on the sky130::*_draw
# procedures) and wired with the few straight-wire and via procedures below.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc slicer_pair.tcl
# writes $SLICER_GDS (default slicer_pair.gds in the working folder). Schematic:
# spice/slicer_pair.sp, spice/strongarm.sp, spice/srlatch.sp. All coordinates in um.
#
# Floorplan (A mirrored into B about x = 0, so y, ck and the thresholds reach both alike; each
# StrongARM is also its own mirror image about its centre line, twin nets exchanged):
#
#   +---------------------------+---------------------------+  21.45
#   | latch A: NMOS row (vss)   | latch B (mirror)          |
#   | channel: nq, nqb tracks   |                           |
#   | latch A: PMOS row (vdd)   |                           |
#   | s1, r1 head bars          |                           |
#   +---------------------------+---------------------------+  14.75  shared n-tap band
#   | ck gate bar               | StrongARM B (mirror)      |
#   | P2: xp..pr..eq..pr..xn    |                           |
#   | P1: pi1 mp1 | mp2 pi3     |                           |
#   | N3: ni1 mn1 | mn2 ni3     |                           |
#   | gate heads, vss shield    |                           |
#   | C2: tn tp (to the left)   |                           |
#   | N2: tn tn | tp tp         |                           |
#   | N1: dp dp mt mt dn dn     |                           |
#   | C0: inn, ck arm (m4), inp |                           |
#   +-------------+-------------+-------------+-------------+  0
#                 inp(-0.8) ck(0) inn(+0.8) on the axis, m3
# ck reaches each StrongARM by a T on m4 (an arm across the whole cell at y = 0.95 and a spine on
# the StrongARM's own axis), so that every clock wire is its own mirror image about that axis.
#
# Wiring layers: m1 for device straps, gate bars and short stubs, m2 for horizontal tracks, m3
# for verticals, m4 for the clock only. Substrate taps below and beside the NMOS rows, n-well
# taps above and beside the PMOS rows (li + m1).

set GDS [expr {[info exists env(SLICER_GDS)] ? $env(SLICER_GDS) : "slicer_pair.gds"}]

# ---------------------------------------------------------------- straight wires and vias
proc f {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# horizontal and vertical wires of width w, ends flush with the given coordinates
proc hw {layer y x1 x2 {w 0.23}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.23}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# via1: 0.26 cut area, both metals 0.32 square (0.085 over the 0.15 cut on every side)
proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2: 0.28 cut area, both metals 0.38 square
proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3: 0.32 cut area, both metals 0.38 square
# via3 on a stack (nothing else on its m3): the m3 pad 0.7 tall for the area rule (0.24 um2)
proc via3s {x y} {
    via3 $x $y
    rect m3 [expr {$x-0.19}] [expr {$y-0.35}] [expr {$x+0.19}] [expr {$y+0.35}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m4 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# m2 track at y from x1 to x2 (pads included by the caller's span); minimum width, 0.36 apart
# at the 0.5 pitch, to keep the internal nodes' capacitance low
proc track {y x1 x2} { hw m2 $y $x1 $x2 0.14 }
# m3 vertical with a via2 at each listed y
# (minimum width 0.3; as wide as its pads between pads closer than 0.8, which would leave a notch)
proc m3v {x ys} {
    set ys [lsort -real $ys]
    vw m3 $x [expr {[lindex $ys 0]-0.19}] [expr {[lindex $ys end]+0.19}] 0.3
    foreach y $ys { via2 $x $y }
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b-$a < 0.8} { vw m3 $x $a $b 0.38 }
    }
}
# tap band: diffusion (psd or nsd), a 0.17 contact strip along its middle (0.2 in from its
# ends: licon.7 wants 0.12 of tap past the contact one way), li over it; with
# m = 1 also an mcon strip and m1 (the ring's strapped parts)
proc band {diff x1 y1 x2 y2 m} {
    set ct [expr {$diff eq "psd" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    if {$x2-$x1 > $y2-$y1} {
        set s [list [expr {$x1+0.2}] [expr {$cy-0.085}] [expr {$x2-0.2}] [expr {$cy+0.085}]]
    } else {
        set s [list [expr {$cx-0.085}] [expr {$y1+0.2}] [expr {$cx+0.085}] [expr {$y2-0.2}]]
    }
    rect $ct {*}$s
    if {$m} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$s
    }
}

# ---------------------------------------------------------------- devices
# dev NAME MODEL W L X YBASE GATE: one finger (nf = 1) from the kit's generator, no guard
# ring of its own (the block's rings tie the wells), diffusion from YBASE to YBASE+W, its
# gate contacted only at GATE (bot or top) so that the source/drain straps can run out on
# the other side. VW, VE (default 100): 100 puts mcon and metal 1 over the west (east) strap, 0
# leaves it on li alone; xp, xn and the outputs keep li alone wherever no via lands on them, so
# that their straps couple less to their neighbours' (measured: xp 3.67 -> 2.77 fF, outputs
# 3.75 -> 2.96 fF, before the latch columns moved apart). Records the terminals: west/east strap x and y span, gate head x and y.
array set GC {}
array set T {}
proc dev {name model w l x yb gate {vw 100} {ve 100}} {
    global GC T
    set key "$model $w $l $gate $vw $ve"
    if {![info exists GC($key)]} {
        # the generator's "drain" is the west strap, its "source" the east one
        set GC($key) [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
            guard 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bot"}] \
            full_metal 1 viasrc $ve viadrn $vw viagate 100]
    }
    # the generator centres the device's extent, not its diffusion: with one gate contact the
    # diffusion sits (gate-to-contact + 0.035)/2 away from the cell origin, 0.155 for the
    # NMOS, 0.1775 (on the grid 0.18) for the PMOS, on the side away from the contact
    set s [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    # (no gate contact: centred)
    if {$gate eq "none"} { set s 0 }
    set yc [expr {$yb + $w/2.0 - ($gate eq "bot" ? $s : -$s)}]
    box values [f $x]um [f $yc]um [f $x]um [f $yc]um
    getcell $GC($key) child 0um 0um parent [f $x]um [f $yc]um
    identify $name
    set cx [expr {$l/2.0 + 0.145}]
    set g [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set T($name,W) [list [expr {$x-$cx}] $yb [expr {$yb+$w}]]
    set T($name,E) [list [expr {$x+$cx}] $yb [expr {$yb+$w}]]
    set T($name,G) [list $x [expr {$gate eq "bot" ? $yb-$g : $yb+$w+$g}]]  ;# (none: unused)
    set T($name,M) $model
}
# sd NAME SIDE Y: via1 from a source/drain strap to the m2 track at Y, stretching the strap
# (m1, 0.23 wide) when Y lies beyond it
proc sd {name side y} {
    global T
    lassign $T($name,$side) x y0 y1
    if {$y+0.16 > $y1} { vw m1 $x $y1 [expr {$y+0.16}] }
    if {$y-0.16 < $y0} { vw m1 $x [expr {$y-0.16}] $y0 }
    via1 $x $y
}
# sdx NAME SIDE Y: stretch a strap to Y (m1 only: into a tap band or a neighbour's strap)
proc sdx {name side y} {
    global T
    lassign $T($name,$side) x y0 y1
    if {$y > $y1} { vw m1 $x $y1 $y } else { vw m1 $x $y $y0 }
}
# gt NAME Y: m1 stub from the gate head to the track at Y, and the via1
proc gt {name y} {
    global T
    lassign $T($name,G) x yh
    if {abs($y-$yh) > 0.001} { vw m1 $x $yh $y }
    via1 $x $y
}
proc tx {name side} { global T; return [lindex $T($name,$side) 0] }
proc ymid {name} { global T; lassign $T($name,W) x y0 y1; return [expr {($y0+$y1)/2.0}] }

set N sky130_fd_pr__nfet_01v8
# the latch NMOS mn1/mn2 are low-Vt (spice/strongarm.sp): the kit generator adds the lvtn implant
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8

# ================================================================ StrongARM (one of the pair)
# Local x = 0 on its own axis; the pair's axis is at x = +6.3 (A) after placement. The cell is
# its own mirror image about x = 0 with the twin nets exchanged (inp<->inn, tn<->tp, xp<->xn,
# outn<->outp; s, ck, vdd_slc, vss onto themselves): every device and wire of the left (xp)
# half below is drawn with its twin at -x by the m* procedures, so the extracted capacitances
# of twin nets are equal by construction. The only wires that cross the axis are the s, ck,
# vss, vdd ones (their own images, spanning the cell symmetrically), the input and threshold
# tracks (equal spans, one track pitch apart) and the two cross-coupling tracks outn/outp (equal
# spans, mirrored in x, one pitch apart, with the xp and xn jogs between them so that outp
# passes xp as outn passes xn). The latch is two inverter columns (mn1 under mp1, mn2 under
# mp2) whose inner drain straps are the outputs; the latch's input inverters sit one column out,
# so the outputs carry no wire to the latch; the inverters' outputs s1/r1 rise straight on m3
# (behind a vdd shield from xp/xn's risers) to the latch's gate heads just above the n-tap band.
# One stub on outn alone (its jog to the inverters, 0.42 um past their gate column) balances
# the load that outp's lower cross-coupling track takes from the vss below it (measured with a
# staircase input at tt on the extraction: offset about -1.1 mV without it; with it the
# decisions turn between 0 and +0.25 mV on a rising staircase).
#
#  y 14.75..15.15  n-tap band (shared with the latch above)
#  G4    14.37   ck gate bar of the strip, the ck spine's via stack on the axis
#  P2    12.55   (1.5 tall) precharge and equaliser: xp pr3 vdd pr1 outn eq1 outp pr2 vdd pr4 xn (one
#                diffusion, five ck fingers, heads above); xp/xn from their m3 risers at 12.85
#  G23   12.05..12.55  outn (outp) and vdd step from the latch PMOS straps to the strip's
#  P1    11.05   pi1 | mp1 (vdd | outn)  mp2 (outp | vdd) | pi3, no gate heads; vdd rail 11.8
#  G13   9.85..11.05  the columns' poly from N3 up into P1, outn's li from mn1 to mp1 and its
#                m1 jog (10.43) to the input inverters' gate column at x = -+2.7
#  N3     7.85   ni1 | mn1 (xp | outn)  mn2 (outp | xn) | ni3: yop 8.3, xp/xn jogs 8.8, yon 9.3
#  G3     7.575  the columns' gate heads with their m1 bars out to the drops at x = -+1.95; the
#                inverters' vss track; vss shield at 7.2
#  C2     6.44 / 6.82  tn / tp tracks (both span -6.3..1.8, out to the left edge), between vss
#                shields at 6.06 and 7.2 (equal distances)
#  N2     4.75   thresholds: S tn Dxp tn S | S tp Dxn tp S, gates above, dummies at the ends
#  G12    4.4    tail's gate bar (ck from below on m3 at x = 0); column straps pass
#  N1     2.075  data + tail: S dp Dxp dp S | S mt V mt S | S dn Dxn dn S, data gates below
#  C0     1.7 / 1.2 / 0.95 / 0.7  vss shield / inn / ck arm (m4) / inp (equal spans; both data
#                gate stubs reach 0.54, so that each crosses both input tracks)
#  y 0..0.4      substrate band (vss)
cellname create sp_strongarm
load sp_strongarm
box values 0 0 0 0

# mirror-pair drawing: each call draws the shape at x and its image at -x
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
proc mhw {layer y x1 x2 {w 0.23}} { hw $layer $y $x1 $x2 $w; hw $layer $y [expr {-$x1}] [expr {-$x2}] $w }
proc mvw {layer x y1 y2 {w 0.23}} { vw $layer $x $y1 $y2 $w; vw $layer [expr {-$x}] $y1 $y2 $w }
proc mvia1 {x y} { via1 $x $y; via1 [expr {-$x}] $y }
proc mvia2 {x y} { via2 $x $y; via2 [expr {-$x}] $y }
# mdev: a device at x (left) named NAME and its image at -x named IMAGE
proc mdev {name image model w l x yb gate {vw 100} {ve 100}} {
    dev $name $model $w $l $x $yb $gate $vw $ve
    dev $image $model $w $l [expr {-$x}] $yb $gate $ve $vw
}
# gate bar: abutting fingers of one gate net with their heads on one side are joined by one
# bar of poly, li and m1 over their heads (two heads 0.16..0.29 apart would break spacing)
proc gbar {names} {
    global T
    set xs {}
    foreach n $names { lappend xs [lindex $T($n,G) 0] }
    set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
    set yh [lindex $T([lindex $names 0],G) 1]
    set p [string match *pfet* $T([lindex $names 0],M)]
    # poly head 0.33 tall (pfet) / 0.33 (nfet), li 0.17, m1 0.23 about the head centre
    rect poly [expr {$xa-0.165}] [expr {$yh-0.165}] [expr {$xb+0.165}] [expr {$yh+0.165}]
    rect li [expr {$xa-0.165}] [expr {$yh-0.085}] [expr {$xb+0.165}] [expr {$yh+0.085}]
    rect m1 [expr {$xa-0.145}] [expr {$yh-0.115}] [expr {$xb+0.145}] [expr {$yh+0.115}]
}

set yb1 2.075; set yb2 4.75; set yb3 7.85; set ybp1 11.05; set ybp2 12.55
# the precharge strip's fingers (spice/strongarm.sp: 1.5 um); the n-tap band 0.215 above its gate bar
set wpr 1.5; set ytap [expr {$ybp2+$wpr+0.7}]
# ---- N1: data pair and tail on one diffusion, w = 2 a finger. Each side's two data fingers
# share their drain (-1.49: xp; ad 0.58 as in the schematic's nf = 2 device), the tail's two
# fingers (l = 0.15) share vss at x = 0 and their drains (s) with the pairs' inner sources.
# xp's strap (and xn's) is li alone here, in G12 and in N2, its mcon only under its via (yx2).
mdev dp1 dn1 $N 2 0.2 -1.735 $yb1 bot 100 0
mdev dp2 dn2 $N 2 0.2 -1.245 $yb1 bot 0 100
mdev mtL mtR $N 2 0.15 -0.22 $yb1 top
mdev d1L d1R $N 2 0.2 -2.8 $yb1 bot
gbar {dp1 dp2}; gbar {dn2 dn1}; gbar {mtL mtR}
# ---- N2: threshold pairs in the same columns (tn drains on xp, tp on xn), w = 1 a finger
mdev tn1 tp1 $N 1 0.2 -1.735 $yb2 top 100 0
mdev tn2 tp2 $N 1 0.2 -1.245 $yb2 top 0 100
mdev d2L d2R $N 1 0.2 -2.8 $yb2 top
gbar {tn1 tn2}; gbar {tp2 tp1}
# ---- the latch as two inverter columns (mn1 under mp1 on outn, mn2 under mp2 on outp), each one
# poly gate from the NMOS through the well edge into the PMOS (no head in between), drains on
# the inner straps (-0.50, li alone) joined by one li strap through the gap, sources outside
# (xp on li alone, vdd).
# The 2 / 0.15 NMOS (N3) carries the column's only gate head, below it; the 1 / 0.15 PMOS (P1)
# none. x = -0.72: the two drain columns 1.0 apart (measured: outn-outp 0.67 fF at 0.6 apart,
# 0.57 fF now; that coupling alone costs about 75 ps of the 2 mV decision at ss_cold)
set xl -0.72
mdev mn1 mn2 $NL 2 0.15 $xl $yb3 bot 0 0
mdev mp1 mp2 $P 1 0.15 $xl $ybp1 none 100 0
mrect poly [expr {$xl-0.075}] [expr {$yb3+2}] [expr {$xl+0.075}] $ybp1
# ---- P2: the precharge and equaliser fingers on one diffusion (all gates ck, one bar above)
mdev pr3 pr4 $P $wpr 0.15 -0.88 $ybp2 top 0 100
mdev pr1 pr2 $P $wpr 0.15 -0.44 $ybp2 top 100 0
dev eq1 $P $wpr 0.15 0 $ybp2 top 0 0
gbar {pr3 pr1 eq1 pr2 pr4}

# ---- column straps through G12 (N1 top to N2 bottom): s (-1.98, -1.0), dummies; xp (-1.49) on li
foreach x {-1.98 -1.0 -3.045 -2.555} { mvw m1 $x [expr {$yb1+2}] $yb2 }
# xp (xn) on li alone, in N1, G12 and N2: without metal 1 on its strap, beside the s straps'
mvw li -1.49 [expr {$yb1+2}] $yb2 0.17
# dummies: their straps to the ring's sides in G12, their gates out to the sides
set yg12 4.4
mhw m1 $yg12 -2.555 -5.9
foreach d {d1L d2L} { lassign $T($d,G) x y; mhw m1 $y $x -5.9 }
# tail source (vss, x = 0) down into the substrate band
vw m1 0 0.2 $yb1
# s: one m2 track over N1 (the N2 sources reach it through the column straps)
set ys 3.075
foreach x {-1.98 -1.0 -0.44} { mvia1 $x $ys }
hw m2 $ys -2.14 2.14 0.14
# ---- C0: inp (0.7), inn (1.2), equal spans -1.65..7.29 (0.99 past the pair's axis, where the
# other slicer's tracks overlap them); both data gate stubs (x = -+1.49) run down to 0.54 so that
# each crosses both; the ck arm on m4 between them (0.95), equally far from both
set yinp 0.7; set yinn 1.2; set ysh0 1.7
mvw m1 -1.49 0.54 [lindex $T(dp1,G) 1]
via1 -1.49 $yinp; via1 1.49 $yinn
hw m2 $yinp -1.65 7.29 0.14
hw m2 $yinn -1.65 7.29 0.14
# vss shield between the input tracks and N1's s straps (from 2.075 up), on the tail's source
# stub at x = 0: without it the upper input track coupled 0.27 fF to s against 0.10 from the
# lower, a kick of a few mV onto one input only when s falls
hw m2 $ysh0 -2.3 2.3 0.14
via1 0 $ysh0
# ck: a T on m4, its own mirror image: an arm between the input tracks (y = 0.95) across the
# whole cell, from which a spine on the axis drops onto the tail's gate bar (via stack at yg12)
# and the precharge strip's gate bar above P2 (via stack at yckv); no ck wire on m1..m3 leaves
# the axis
set yckv [expr {$ybp2+$wpr+0.32}]
hw m4 0.95 -6.3 6.3 0.3  ;# the arms of A and B meet on the pair's axis
vw m4 0 0.76 [expr {$yckv+0.19}] 0.38
via1 0 $yg12; via2 0 $yg12; via3s 0 $yg12
# ---- xp: N1/N2 column strap -> m3 at -1.49 (pad on N2) -> mn1's source (m2 jog at yxj, between
# the two cross-coupling tracks) -> the strip's xp strap (-1.1) on P2 (m2 at yxs)
set yx2 5.45; set yxj [expr {$yb3+0.95}]; set yxs [expr {$ybp2+0.3}]
mrect mcon -1.575 [expr {$yx2-0.085}] -1.405 [expr {$yx2+0.085}]
mvia1 -1.49 $yx2; mvia2 -1.49 $yx2
mvw m3 -1.49 [expr {$yx2-0.19}] [expr {$yxs+0.19}] 0.3
mvia2 -1.49 $yxj; mvia1 [tx mn1 W] $yxj
mrect mcon [expr {[tx mn1 W]-0.085}] [expr {$yxj-0.085}] [expr {[tx mn1 W]+0.085}] [expr {$yxj+0.085}]
mhw m2 $yxj -1.49 [tx mn1 W] 0.14
mvia2 -1.49 $yxs; mvia1 [tx pr3 W] $yxs
mrect mcon [expr {[tx pr3 W]-0.085}] [expr {$yxs-0.085}] [expr {[tx pr3 W]+0.085}] [expr {$yxs+0.085}]
mhw m2 $yxs -1.49 [tx pr3 W] 0.38
# ---- C2: tn (6.44), tp (6.82), both spanning -6.3..1.8; both gate stubs reach the upper track
set ytn 6.44; set ytp 6.82
mvw m1 -1.49 [lindex $T(tn1,G) 1] [expr {$ytp+0.16}]
via1 -1.49 $ytn; via1 1.49 $ytp
hw m2 $ytn -6.3 1.8 0.14
hw m2 $ytp -6.3 1.8 0.14
# vss shield below them, as far from tn as the upper shield (7.2) is from tp: each track then
# sees a shield on one side and its twin on the other (without them tn, nearer N2, took
# 0.112 fF from s against tp's 0.054)
hw m2 6.06 -6.14 6.14 0.14
mvia1 -6.14 6.06
# vss shield on m2 between the threshold tracks and the latch's gate heads (and their m2 pads),
# tied to the inverters' vss track at yh at x = -+5.0
set ysh2 7.2
hw m2 $ysh2 -6.14 6.14 0.14
mvw m2 -5.0 $ysh2 [expr {$yb3-0.275}] 0.14
# ---- cross-coupling on m2 over N3: outn from mn1's drain strap (via at yon) across to x = +1.95,
# down to mn2's gate head (yh, below N3) on its m1 bar; outp its image one pitch lower (yop). Both
# drops run from yh up to yon and lie outside the xp/xn jogs (at yxj, between the two tracks), so
# that outp passes the xp jog as outn passes the xn jog, and neither passes the other's
set yh [lindex $T(mn1,G) 1]; set yop [expr {$yb3+0.45}]; set yon [expr {$yb3+1.45}]
set xd 1.95
mhw m1 $yh $xl [expr {-$xd}]
mvia1 [expr {-$xd}] $yh
mvw m2 [expr {-$xd}] $yh [expr {$yon+0.07}] 0.14
via1 [tx mn1 E] $yon; via1 [tx mn2 W] $yop
rect mcon [expr {[tx mn1 E]-0.085}] [expr {$yon-0.085}] [expr {[tx mn1 E]+0.085}] [expr {$yon+0.085}]
rect mcon [expr {[tx mn2 W]-0.085}] [expr {$yop-0.085}] [expr {[tx mn2 W]+0.085}] [expr {$yop+0.085}]
hw m2 $yon [tx mn1 E] [expr {$xd+0.07}] 0.14
hw m2 $yop [tx mn2 W] [expr {-$xd-0.07}] 0.14
# balance: outn's jog to the inverters runs on past their gate column (to -3.12)
hw m1 [expr {$yb3+2+0.58}] -3.12 -2.7
# ---- drains: mn1's and mp1's inner straps joined through the gap on li (outn at -0.50); from
# P1 up to the strip, outn (li) steps in to the strip's outn strap (-0.22) low in the gap, vdd
# (metal 1, -0.94) to the strip's vdd strap (-0.66) high in it
set xo [tx mn1 E]; set xv [tx mp1 W]
mvw li $xo [expr {$yb3+2}] $ybp1 0.17
set yg2 [expr {$ybp1+1}]
mrect li [expr {$xo-0.085}] [expr {$yg2-0.05}] [expr {$xo+0.085}] [expr {$yg2+0.17}]
mrect li [expr {$xo-0.085}] $yg2 -0.135 [expr {$yg2+0.17}]
mrect li -0.305 $yg2 -0.135 [expr {$ybp2+0.05}]
mrect m1 [expr {$xv-0.115}] [expr {$yg2-0.05}] [expr {$xv+0.115}] [expr {$yg2+0.43}]
mrect m1 [expr {$xv-0.115}] [expr {$yg2+0.2}] -0.545 [expr {$yg2+0.43}]
mrect m1 -0.775 [expr {$yg2+0.2}] -0.545 [expr {$ybp2+0.05}]
# ---- the latch's input inverters (xpi1/xni1 on outn, xpi3/xni3 on outp: the only outside gates
# on the outputs) one column out (x = -2.7): ni1 (0.84, top-aligned at the top of N3, so that
# its width grows downwards: spice/srlatch.sp), pi1 (1.26) at the bottom of P1, their heads
# joined in the gap, where one m1 jog (yg1) brings outn from
# its drain strap. Their output s1 (r1) leaves on m3 at -2.92 (both drains) straight up, past P2
# and the n-tap band, onto the latch's s1 gate heads at the foot of its PMOS row (sp_srlatch)
set xin -2.7; set yg1 [expr {$yb3+2+0.58}]
mdev ni1 ni3 $N 0.84 0.15 $xin [expr {$yb3+2-0.84}] top
mdev pi1 pi3 $P 1.26 0.15 $xin $ybp1 bot
mrect m1 [expr {$xin-0.145}] [lindex $T(ni1,G) 1] [expr {$xin+0.145}] [lindex $T(pi1,G) 1]
mhw m1 $yg1 [expr {$xo+0.145}] $xin
mrect mcon [expr {$xo-0.085}] [expr {$yg1-0.085}] [expr {$xo+0.085}] [expr {$yg1+0.085}]
# NMOS source down to a vss track at yh (out to the ring's side), PMOS source up to the n-tap band
lassign $T(ni1,E) x y0 y1
mvw m1 $x [expr {$yh-0.16}] $y0
mvia1 $x $yh
mhw m2 $yh -6.14 $x 0.14
mvia1 -6.14 $yh
lassign $T(pi1,E) x y0 y1
mvw m1 $x $y1 [expr {$ytap+0.2}]
# vdd for the latch PMOS and the strip: one m2 rail across P1 from pi1's source to pi3's
set yv [expr {$ybp1+0.75}]
hw m2 $yv $x [expr {-$x}] 0.14
mvia1 $x $yv; mvia1 $xv $yv
# s1 (r1): both drains (W) onto m3 (on pi1 low in its strap, clear of the vdd rail's via at yv),
# and straight up to the latch (ys1: its s1 head bar, 0.70 above the n-tap band's foot)
lassign $T(ni1,W) x y0 y1
set yd1 [ymid ni1]; set yd2 [expr {$ybp1+0.25}]; set ys1 [expr {$ytap+0.70}]
mvia1 $x $yd1; mvia2 $x $yd1
mvia1 $x $yd2; mvia2 $x $yd2
mvw m3 $x [expr {$yd1-0.19}] [expr {$ys1+0.19}] 0.3
# a vdd shield on m3 between the s1 riser and xp's (x = -1.49), tied to the vdd rail at yv: the
# two risers side by side coupled 0.18 fF, which cost 33 ps of the 2 mV decision at ss_cold (the
# shield: 0.004 fF left, 0.33 fF more on s1 and 0.14 fF on xp)
mvw m3 -2.2 [expr {$yd1-0.3}] [expr {$yxs+0.3}] 0.3
mvia2 -2.2 $yv
# ---- ck onto the strip's gate bar: the spine's via stack on the axis
via1 0 $yckv; via2 0 $yckv; via3s 0 $yckv

# ---- rings: substrate taps (vss) below and beside the NMOS rows, n-well taps (vdd_slc) above
# and beside the PMOS; the tracks cross the sides on m2
band psd -6.3 0 6.3 0.4 1
band psd -6.3 0 -5.9 9.95 1
band psd 5.9 0 6.3 9.95 1
rect nwell -6.48 10.4 6.48 [expr {$ytap+0.58}]
band nsd -6.3 10.73 -5.9 [expr {$ytap+0.4}] 1
band nsd 5.9 10.73 6.3 [expr {$ytap+0.4}] 1
band nsd -6.3 $ytap 6.3 [expr {$ytap+0.4}] 1

# ================================================================ NOR SR latch
# Eight columns at a 1.15 pitch, each one poly gate through a PMOS (bottom row, in the n-well on
# the StrongARM's n-tap band) and an NMOS (top row). The cell is its own mirror image about
# x = 0 (the StrongARM's axis) with the twin nets exchanged (s1<->r1, nqb<->nq, qb<->q,
# ma<->mb, md<->mc): the s side (x < 0) holds NOR a (nqb) and the qb NOR, the r side NOR b (nq)
# and the q NOR, so s1 and r1, nqb and nq carry equal loads by construction.
#   x   -4.025    -2.875    -1.725    -0.575  |  0.575     1.725     2.875     4.025
#   P   pc1 s1    pa1 s1    pa2 nq    pc2 nq  |  pd2 nqb   pb2 nqb   pb1 r1    pd1 r1
#       2.7       0.84      0.84      2.7     |  2.7       0.84      0.84      2.7
#   N   nc1 s1    na1 s1    na2 nq    nc2 nq  |  nd2 nqb   nb2 nqb   nb1 r1    nd1 r1
#       0.55      1.1       0.42      0.5     |  0.5       0.42      1.1       0.55
# (nd1, nc1: 0.55 um, which slows q's fall to its rise, spice/srlatch.sp; the row is
# bottom-aligned, so the narrower NMOS only shortens from the top, and the loop below carries
# its drain up in m1 to the q / qb bar at yqh)
# s1 (r1) columns: gate head at the foot of the PMOS, where s1 arrives from the inverters below
# on m3 (x = -2.92), one m1 bar between the two heads and the poly straight on through the
# channel into the NMOS (no head): s1 is 5 um of m3 and 1.2 um of m1 (the NAND latch's s1 took
# 12 um round the StrongARM's top to a gate channel). nq (nqb) columns: heads in the channel
# (PMOS top, NMOS bottom) joined by an m1 stub, on their m2 track: nq (ynq, on the tall PMOS
# heads), nqb 0.5 above, equal spans mirrored in x, so that each cross-coupling net runs from its
# NOR's drains over the axis to the other side's two gates. PMOS sources on an m2 rail (the s1
# heads below them block m1) down to the band at x = -+4.8; NMOS sources up into the substrate
# band.
#  y 0..0.4       n-tap band (the StrongARM's, shared)
#    0.70         s1 / r1 head bars
#    1.02         PMOS row (bottom-aligned): vdd rail, ma bar (m1) and nqb's via at 1.44
#    2.6          md (mc) bar on m2, above the short PMOS, between the qb (q) NOR's two PMOS
#    4.04, 4.54   nq, nqb tracks (m2)
#    4.9          NMOS row (bottom-aligned, heads below): nqb bar (m1), qb / q bar (m2) at 5.75
#    6.3..6.7     substrate band; q leaves on m3 at x = +0.355 to the top edge
cellname create sp_srlatch
load sp_srlatch
box values 0 0 0 0
set yP 1.02; set wT 2.7
set ynq [expr {$yP+$wT+0.32}]; set ynqb [expr {$ynq+0.5}]; set yN [expr {$ynqb+0.36}]
set yrail 1.44; set ymd 2.6; set yqh [expr {$yN+0.85}]; set yB [expr {$yN+1.4}]
# s side, outer to inner: name image pmos_w pmos_gate nmos_name nmos_image nmos_w nmos_gate
foreach {x pn pi pw pg nn ni nw ng} {
    -4.025 pc1 pd1 $wT bot nc1 nd1 0.55 none
    -2.875 pa1 pb1 0.84 bot na1 nb1 1.1  none
    -1.725 pa2 pb2 0.84 top na2 nb2 0.42 bot
    -0.575 pc2 pd2 $wT top nc2 nd2 0.5  bot
} {
    set pw [subst $pw]
    mdev $pn $pi $P $pw 0.15 $x $yP $pg
    mdev $nn $ni $N $nw 0.15 $x $yN $ng
    if {$pg eq "bot"} {
        # s1 column: the poly on from the PMOS through the channel into the NMOS
        mrect poly [expr {$x-0.075}] [expr {$yP+$pw}] [expr {$x+0.075}] $yN
    } else {
        # nq column: the m1 stub from the PMOS head to the NMOS head
        mvw m1 $x [lindex $T($pn,G) 1] [lindex $T($nn,G) 1]
    }
}
# s1 (r1): one m1 bar between the two heads; the StrongARM's riser lands on it at x = -2.92
set yhs [lindex $T(pc1,G) 1]
mrect m1 [expr {-4.025-0.145}] [expr {$yhs-0.115}] [expr {-2.875+0.145}] [expr {$yhs+0.115}]
mvia1 -2.92 $yhs; mvia2 -2.92 $yhs
# vdd: the s1 PMOS sources (W straps) on an m2 rail, down to the band at x = -4.7
foreach d {pc1 pa1} { mvia1 [tx $d W] $yrail }
mhw m2 $yrail -4.8 [tx pa1 W] 0.2
mvia1 -4.8 $yrail
mvw m1 -4.8 0.2 $yrail
# ma (mb): NOR a's PMOS middle node, one m1 bar in the row
mhw m1 $yrail [tx pa1 E] [tx pa2 W]
# md (mc): the qb NOR's PMOS middle node, over the short PMOS on m2
foreach d {pc1 pc2} { mvia1 [tx $d [expr {$d eq "pc1" ? "E" : "W"}]] $ymd }
mhw m2 $ymd [tx pc1 E] [tx pc2 W] 0.14
# NMOS sources up into the substrate band
foreach {d s} {nc1 W na1 W na2 E nc2 W} { lassign $T($d,$s) x y0 y1; mvw m1 $x $y1 [expr {$yB+0.2}] }
# nqb (nq): na1 and na2 drains joined by an m1 bar in the NMOS row; m3 from na1's drain down to
# the nqb track, m3 from pa2's drain up to it
mhw m1 [ymid na2] [tx na1 E] [tx na2 W]
set xn [tx na1 E]; set xp [tx pa2 E]
set ynv [expr {$yN+0.3}]
mvia1 $xn $ynv; mvia2 $xn $ynv
mvia1 $xp $yrail; mvia2 $xp $yrail
vw m3 $xn $ynqb [expr {$ynv+0.19}] 0.38  ;# as wide as its pads (0.66 apart)
vw m3 [expr {-$xn}] $ynq [expr {$ynv+0.19}] 0.3
vw m3 $xp [expr {$yrail-0.19}] [expr {$ynqb+0.19}] 0.3
vw m3 [expr {-$xp}] [expr {$yrail-0.19}] [expr {$ynq+0.19}] 0.3
via2 $xn $ynqb; via2 $xp $ynqb
via2 [expr {-$xn}] $ynq; via2 [expr {-$xp}] $ynq
# the tracks: nqb from its drains (x < 0) to the gates of pd2/nd2 and pb2/nb2; nq its image
hw m2 $ynqb [expr {$xn-0.19}] 1.725 0.14
hw m2 $ynq [expr {-$xn+0.19}] -1.725 0.14
foreach x {-1.725 -0.575} { via1 $x $ynq }
foreach x {0.575 1.725} { via1 $x $ynqb }
# qb (q): pc2's drain, nc1's and nc2's on m2 at yqh, joined by m3 at x = -0.355; q goes on up
# to the top edge
set xq [tx pc2 E]
foreach d {nc1 nc2} {
    set x [tx $d E]; lassign $T($d,E) x y0 y1
    if {$y1 < $yqh+0.16} { mvw m1 $x $y1 [expr {$yqh+0.16}] }
    mvia1 $x $yqh
}
mhw m2 $yqh [tx nc1 E] $xq 0.14
set yqp [expr {$yP+$wT-0.27}]
mvia1 $xq $yqp; mvia2 $xq $yqp
mvia2 $xq $yqh
vw m3 $xq [expr {$yqp-0.19}] [expr {$yqh+0.19}] 0.3
vw m3 [expr {-$xq}] [expr {$yqp-0.19}] [expr {$yB+0.4}] 0.3
# rings: n-taps (vdd) below and beside the PMOS, substrate taps (vss) above and beside the NMOS
# (the generator's n-well around a tall PMOS's top head reaches 0.18 past it: the block's n-well
# covers it, else the notches between them break the well spacing)
set ywell [expr {$ynq+0.165+0.18+0.04}]
rect nwell -6.48 -0.18 6.48 $ywell
band nsd -6.3 0 6.3 0.4 1
band nsd -6.3 0 -5.9 [expr {$ywell-0.35}] 1
band nsd 5.9 0 6.3 [expr {$ywell-0.35}] 1
band psd -6.3 [expr {$ywell+0.45}] -5.9 [expr {$yB+0.4}] 1
band psd 5.9 [expr {$ywell+0.45}] 6.3 [expr {$yB+0.4}] 1
band psd -6.3 $yB 6.3 [expr {$yB+0.4}] 1

# ================================================================ the pair
cellname create slicer_pair
load slicer_pair
box values 0 0 0 0
# A left of the axis, B its mirror image; each latch on its StrongARM's n-tap band (ytap)
getcell sp_strongarm child 0um 0um parent -6.3um 0um
identify xsa
getcell sp_strongarm h child 0um 0um parent 6.3um 0um
identify xsb
getcell sp_srlatch child 0um 0um parent -6.3um [f $ytap]um
identify xla
getcell sp_srlatch h child 0um 0um parent 6.3um [f $ytap]um
identify xlb
# inp and inn spines on the axis; ck's rises on the axis from the bottom edge to both StrongARMs'
# ck spines
m3v -0.8 [list 0.7]
vw m3 -0.8 0 1.39 0.3
m3v 0.8 [list 1.2]
vw m3 0.8 0 1.39 0.3
via3 0 0.15
vw m3 0 -0.04 0.66 0.38
vw m4 0 -0.04 1.1 0.38
# the latches' substrate rings to the StrongARMs' (one vss in metal, not only through the
# substrate): m3 up both outer edges and the pair's axis, so that each StrongARM has one at
# either side (x = -+6.3 about its own axis)
foreach x {-12.6 0 12.6} {
    foreach y [list 3.0 [expr {$ytap+5.75}]] { via1 $x $y }
    m3v $x [list 3.0 [expr {$ytap+5.75}]]
}

# ports, in the schematic's order, labelled on metal in this cell
proc pin {name idx layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}
pin inp 1 metal3 -0.95 0 -0.65 0.3
pin inn 2 metal3 0.65 0 0.95 0.3
pin tap 3 metal2 -12.6 6.75 -12.4 6.89
pin tan 4 metal2 -12.6 6.37 -12.4 6.51
pin tbp 5 metal2 12.4 6.75 12.6 6.89
pin tbn 6 metal2 12.4 6.37 12.6 6.51
pin ck 7 metal3 -0.15 0 0.15 0.3
pin qa 8 metal3 [expr {-6.3+0.355-0.15}] [expr {$ytap+6.4}] [expr {-6.3+0.355+0.15}] [expr {$ytap+6.7}]
pin qb 9 metal3 [expr {6.3-0.355-0.15}] [expr {$ytap+6.4}] [expr {6.3-0.355+0.15}] [expr {$ytap+6.7}]
pin vdd_slc 10 metal1 -3 $ytap 3 [expr {$ytap+0.4}]
pin vss 11 metal1 -3 0 3 0.4

select top cell
gds write $GDS
puts "wrote $GDS"
quit -noprompt
