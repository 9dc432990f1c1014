# slicer_pair layout: two StrongARMs (A on tap/tan, B on tbp/tbn) and their NAND SR latches,
# drawn from the kit's own device generators (magic::gencell_makecell on the sky130::*_draw
# procedures) and wired with the few straight-wire and via procedures below.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc slicer_pair.tcl
# writes $SLICER_GDS (default slicer_pair.gds in the working folder). Schematic:
# spice/slicer_pair.sp, spice/strongarm.sp, spice/srlatch.sp. All coordinates in um.
#
# Floorplan (A mirrored into B about x = 0, so y, ck and the thresholds reach both alike):
#
#   +---------------------------+---------------------------+  16.5
#   | latch A: NMOS row (vss)   | latch B (mirror)          |
#   | gate channel (3 tracks)   |                           |
#   | latch A: PMOS row (vdd)   |                           |
#   +---------------------------+---------------------------+  10.7  shared n-tap band
#   | StrongARM A: PMOS row     | StrongARM B (mirror)      |
#   | C2: outp|outn ck tn tp ck |                           |
#   | row 2: tn tp mn1 mn2 tp tn|                           |
#   | row 1: dp dn mt mt dn dp  |                           |
#   | C0: inp ck inn            |                           |
#   +-------------+-------------+-------------+-------------+  0
#                 inp(-0.8) ck(0) inn(+0.8) on the axis, m3
#
# Wiring layers: m1 for device straps and short stubs, m2 for horizontal tracks (pitch 0.5),
# m3 for verticals. Tap rings are li + m1 where nothing crosses them and li only where gate
# stubs (m1) cross between the NMOS and PMOS rows.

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
# the other side. Records the terminals: west/east strap x and y span, gate head x and y.
array set GC {}
array set T {}
proc dev {name model w l x yb gate} {
    global GC T
    set key "$model $w $l $gate"
    if {![info exists GC($key)]} {
        set GC($key) [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
            guard 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bot"}] \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]
    }
    # the generator centres the device's extent, not its diffusion: with one gate contact the
    # diffusion sits (gate-to-contact + 0.035)/2 away from the cell origin, 0.155 for the
    # NMOS, 0.1775 (on the grid 0.18) for the PMOS, on the side away from the contact
    set s [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set yc [expr {$yb + $w/2.0 - ($gate eq "bot" ? $s : -$s)}]
    box values [f $x]um [f $yc]um [f $x]um [f $yc]um
    getcell $GC($key) child 0um 0um parent [f $x]um [f $yc]um
    identify $name
    set cx [expr {$l/2.0 + 0.145}]
    set g [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set T($name,W) [list [expr {$x-$cx}] $yb [expr {$yb+$w}]]
    set T($name,E) [list [expr {$x+$cx}] $yb [expr {$yb+$w}]]
    set T($name,G) [list $x [expr {$gate eq "bot" ? $yb-$g : $yb+$w+$g}]]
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
set P sky130_fd_pr__pfet_01v8

# ================================================================ StrongARM (one of the pair)
# Local x = 0 on its own centre line; the axis of the pair is at x = +6.3 (A) after placement.
# xp side (mn1, mp1, pr1, pr3, outn) on the left, xn side on the right, mirror images.
cellname create sp_strongarm
load sp_strongarm
box values 0 0 0 0

# Row 1, y 2.075..4.075, gates below: data pair interdigitated A-B-B-A (dp outer, dn inner,
# common centroid on x = 0; drains xp, xn on the two middle contacts of each half, -2.505 and
# -1.895, so each drain strap has one s strap (0.49) and the other drain (0.61) beside it), the
# clocked tail split in two 2 um fingers in the middle (one 4 um device, nf = 2), dummies at
# both ends (gate, source, drain on vss) so that both data fingers of each side see the same
# neighbours. Four 2 um fingers = the 4/0.2 nf = 2 devices.
set yb1 2.075
dev d1L $N 2 0.2 -3.85 $yb1 bot
dev dpL $N 2 0.2 -2.75 $yb1 bot
dev dnL $N 2 0.2 -1.65 $yb1 bot
dev mtL $N 2 0.15 -0.55 $yb1 bot
dev mtR $N 2 0.15 0.55 $yb1 bot
dev dnR $N 2 0.2 1.65 $yb1 bot
dev dpR $N 2 0.2 2.75 $yb1 bot
dev d1R $N 2 0.2 3.85 $yb1 bot
# Row 2, y 4.575.., gates above: threshold pair as two 1 um fingers a side (parallel fingers
# merge to the 2 um device), in the same columns as the data pair with the same drain nets
# (tn under dp on xp, tp under dn on xn), so each column's strap runs through both rows;
# cross-coupled NMOS (2/0.15) in the middle, dummies at the ends.
set yb2 4.575
dev d2L $N 1 0.2 -3.85 $yb2 top
dev tnL $N 1 0.2 -2.75 $yb2 top
dev tpL $N 1 0.2 -1.65 $yb2 top
dev mn1 $N 2 0.15 -0.55 $yb2 top
dev mn2 $N 2 0.15 0.55 $yb2 top
dev tpR $N 1 0.2 1.65 $yb2 top
dev tnR $N 1 0.2 2.75 $yb2 top
dev d2R $N 1 0.2 3.85 $yb2 top
# Row 3, PMOS, y 9.27.., gates below: precharge of xp, latch PMOS, precharge of outn, the
# equaliser on the centre line, then the mirror images (columns offset half a pitch from the
# NMOS rows so that the gate stubs of rows 2 and 3 never share an x).
set yb3 9.27
dev pr3 $P 0.6 0.15 -3.3 $yb3 bot
dev mp1 $P 1 0.15 -2.2 $yb3 bot
dev pr1 $P 0.6 0.15 -1.1 $yb3 bot
dev eq1 $P 0.6 0.15 0 $yb3 bot
dev pr2 $P 0.6 0.15 1.1 $yb3 bot
dev mp2 $P 1 0.15 2.2 $yb3 bot
dev pr4 $P 0.6 0.15 3.3 $yb3 bot

# straps shared by rows 1 and 2 (same column, same net): dummies, dp/tn, dn/tp
foreach {a b} {d1L d2L dpL tnL dnL tpL d1R d2R dpR tnR dnR tpR} {
    foreach s {W E} { vw m1 [tx $a $s] [expr {$yb1+2}] $yb2 }
}
# row 1 tracks over the devices: vss (tail sources, dummies; to the ring sides), s (tail
# drains and every pair source)
set yvss 2.375; set ys 3.075
foreach {d s} {d1L W d1L E mtL E mtR W d1R W d1R E} { sd $d $s $yvss }
track $yvss -6.3 6.3
via1 -6.14 $yvss; via1 6.14 $yvss
foreach {d s} {dpL W dnL E mtL W mtR E dnR W dpR E} { sd $d $s $ys }
track $ys [expr {[tx dpL W]-0.16}] [expr {[tx dpR E]+0.16}]
# row 2 tracks: xp, xn (mirror images, equal length), outn, outp over the middle (the same).
# The pads on the 1 um threshold straps leave xp and xn the two lowest tracks; outn's track then
# lies next to xn's while outp's is a pitch further from xp's: the one imbalance between the
# halves that the extraction shows (outn to xn 0.38 fF, outp to xp 0.13 fF)
set yxp 4.825; set yxn 5.325; set yon 5.825; set yop 6.325
foreach {d s} {tnL E tnR W mn1 W} { sd $d $s $yxp }
foreach {d s} {tpL W tpR E mn2 E} { sd $d $s $yxn }
track $yxp -3.71 2.665
track $yxn -2.665 3.71
sd mn1 E $yon
sd mn2 W $yop
track $yon -1.51 0.79
track $yop -0.79 1.51
# dummies' gates: m1 straight out to the ring's sides
foreach d {d1L d2L} { lassign $T($d,G) x y; hw m1 $y $x -5.9 }
foreach d {d1R d2R} { lassign $T($d,G) x y; hw m1 $y $x 5.9 }

# C0 below row 1: inp just under the data heads (a pad on a head would come within 0.115 of
# its straps), ck, inn: ck between the inputs couples to both alike. They run on to the axis
# (x = 6.3) and 0.99 past it, where the mirror image's tracks overlap them and the spines land.
set yinp 1.7; set yck0 1.2; set yinn 0.7
gt dpL $yinp; gt dpR $yinp
gt dnL $yinn; gt dnR $yinn
gt mtL $yck0; gt mtR $yck0
track $yinp -2.91 7.29
track $yinn -2.91 7.29
track $yck0 -0.71 6.49

# C2 between row 2 and the PMOS row. The threshold lines are driven from the DAC's outputs
# (about 17 kohm and 100 fF a side), so 0.1 fF more from ck on one of them moves the threshold
# by about 2 mV: tn and tp get the same neighbours. T0 the cross-coupled gates (outp on the
# left: mn1, mp1; outn on the right: mn2, mp2), T1 ck, T2 tn, T3 tp, T4 ck again (at the PMOS
# gate heads: the precharge and equaliser gates land on it directly); tn and tp run out to the
# outer edge (ports tan/tap for A, tbn/tbp for B) at equal length between the two ck tracks,
# and every stub or vertical that crosses one of them crosses the other too (T0 reaches past
# the tn columns for that).
set yt0 6.95; set yck2 7.45; set ytn 7.95; set ytp 8.45; set yck3 8.95
gt mn1 $yt0; gt mp1 $yt0
gt mn2 $yt0; gt mp2 $yt0
track $yt0 -2.91 -0.39
track $yt0 0.39 2.91
foreach d {pr3 pr1 eq1 pr2 pr4} { gt $d $yck3 }
track $yck2 -6.49 6.49
track $yck3 -6.49 6.49
gt tnL $ytn; gt tnR $ytn
gt tpL $ytp; gt tpR $ytp
track $ytn -6.49 2.91
track $ytp -6.49 2.91

# C3 over the PMOS row: xp and xn are single pads (via1 + via2) at the precharge drains;
# outn / outp at 10.07 run out to +-5.67, where the latch inputs rise.
set yc3a 9.57; set yc3b 10.07
sd pr3 W $yc3a; sd pr4 E $yc3a
foreach {d s} {mp1 E pr1 W eq1 W} { sd $d $s $yc3b }
foreach {d s} {pr2 E mp2 W} { sd $d $s $yc3b }
track $yc3b -5.86 -0.06
track $yc3b 1.13 5.86
# the equaliser's two contacts are 0.44 apart, too close for two pads at one height: its
# outp side lands on a short track at 9.57 that meets outp's vertical at 1.32
sd eq1 E $yc3a
track $yc3a 0.06 1.51
vw m2 1.32 $yc3a $yc3b 0.38
# PMOS sources straight up into the n-tap band
foreach {d s} {pr3 E mp1 W pr1 E pr2 W mp2 E pr4 W} { sdx $d $s 10.8 }

# m3 verticals: xp, xn from the precharge drains down to row 2; outn from C3 to row 2 (left)
# and from row 2 to C2's right half (the cross-coupling), outp its mirror image; ck from the
# block's bottom edge up to C2 on the axis (x = 6.3 is x = 0 of the pair).
m3v -3.52 [list $yxp $yc3a]
m3v 3.52 [list $yxn $yc3a]
m3v -1.32 [list $yon $yc3b]
m3v 0.6 [list $yon $yt0]
m3v 1.32 [list $yop $yc3a $yc3b]
m3v -0.6 [list $yop $yt0]
m3v 6.3 [list $yck0 $yck2 $yck3]
vw m3 6.3 0 $yck0 0.3

# rings: substrate taps (vss) around the NMOS, 0.4 wide, its top edge li only (the C2 gate
# stubs cross it); n-well taps (vdd_slc) around the PMOS, its bottom edge li only. The tracks
# cross the rings' sides on m2.
band psd -6.3 0 6.3 0.4 1
band psd -6.3 0 -5.9 7.6 1
band psd 5.9 0 6.3 7.6 1
band psd -6.3 7.2 6.3 7.6 0
rect nwell -6.48 7.75 6.48 11.28
band nsd -6.3 7.93 6.3 8.33 0
band nsd -6.3 7.93 -5.9 11.1 1
band nsd 5.9 7.93 6.3 11.1 1
band nsd -6.3 10.7 6.3 11.1 1

# ================================================================ NAND SR latch
# Ten columns, 1.15 um pitch, each a PMOS (bottom row) and an NMOS (top row) on one gate net,
# joined by one m1 stub; s side on the left, r side on the right (mirror images, so both
# StrongARM outputs see the same load): inv s_n->s1, inv s1->s2, NAND a (lb, s2), inv la->qb,
# inv lb->q, NAND b (r2, la), inv r1->r2, inv r_n->r1. Each output's P and N drains are in
# one column at one x and joined by an m3 vertical; the gate channel between the rows holds
# three m2 tracks.
cellname create sp_srlatch
load sp_srlatch
box values 0 0 0 0
set yP 0.8; set yN 4.175
set cols {-5.175 -4.025 -2.875 -1.725 -0.575 0.575 1.725 2.875 4.025 5.175}
# name pmos_w nmos_w (in column order)
set pl {pi1 0.42 pi2 0.84 pa2 0.84 pa1 0.84 pqb 1.0 pq 1.0 pb1 0.84 pb2 0.84 pi4 0.84 pi3 0.42}
set nl {ni1 0.42 ni2 0.42 na2 0.84 na1 0.84 nqb 0.5 nq 0.5 nb1 0.84 nb2 0.84 ni4 0.42 ni3 0.42}
foreach x $cols {pn pw} $pl {nn nw} $nl {
    dev $pn $P $pw 0.15 $x $yP top
    dev $nn $N $nw 0.15 $x $yN bot
    # the column's gate: P head up to N head
    vw m1 $x [lindex $T($pn,G) 1] [lindex $T($nn,G) 1]
}
# sources to the bands: PMOS down into the n-tap band, NMOS up into the substrate band
foreach {d s} {pi1 W pi2 W pa2 W pa1 W pqb E pq W pb1 E pb2 E pi4 E pi3 E} { sdx $d $s 0.3 }
foreach {d s} {ni1 W ni2 W na2 W nqb E nq W nb2 E ni4 E ni3 E} { sdx $d $s 5.5 }
# NAND stacks' middle nodes na, nb: an m1 bar between neighbouring straps
hw m1 [ymid na2] [tx na2 E] [tx na1 W]
hw m1 [ymid nb1] [tx nb1 E] [tx nb2 W]
# gate channel tracks
set yl0 2.12; set yl1 2.62; set yl2 3.12
# P/N drain pairs joined by m3 (via1 + via2 on each strap), with a via2 on their gate track
proc pn_join {pd ps nd ns ytr} {
    global T
    set x [tx $pd $ps]
    set yp [ymid $pd]; set yn [ymid $nd]
    via1 $x $yp; via1 $x $yn
    m3v $x [list $yp $yn $ytr]
}
pn_join pi1 E ni1 E $yl1 ;# s1
pn_join pi2 E ni2 E $yl0 ;# s2
pn_join pa1 E na1 E $yl1 ;# la
pn_join pb1 W nb1 W $yl2 ;# lb
pn_join pi4 W ni4 W $yl0 ;# r2
pn_join pi3 W ni3 W $yl1 ;# r1
pn_join pqb W nqb W [ymid pqb] ;# qb (no gate to drive)
# q: P and N drains, and on up to the top edge (port)
set xq [tx pq E]
via1 $xq [ymid pq]; via1 $xq [ymid nq]
m3v $xq [list [ymid pq] [ymid nq]]
vw m3 $xq [ymid nq] 5.8 0.3
# second PMOS drains of the NANDs (pa2 on la, pb2 on lb): m3 from the strap to the track
via1 [tx pa2 E] [ymid pa2]; m3v [tx pa2 E] [list [ymid pa2] $yl1]
via1 [tx pb2 W] [ymid pb2]; m3v [tx pb2 W] [list [ymid pb2] $yl2]
# gates onto their tracks (via1 on the column's stub)
foreach {d y} {pi1 2.12 pi2 2.62 pa2 3.12 pa1 2.12 pqb 2.62 pq 3.12 pb1 2.12 pb2 2.62 pi4 2.62 pi3 2.12} {
    via1 [lindex $T($d,G) 0] $y
}
# T0: s_n | s2 | r2 | r_n ; T1: s1 | la | r1 ; T2: lb
track $yl0 -5.86 -5.015
track $yl0 -3.995 -1.565
track $yl0 1.565 3.995
track $yl0 5.015 5.86
track $yl1 -5.145 -3.865
track $yl1 -2.845 3.035
track $yl1 3.865 5.145
track $yl2 -3.035 2.845
# rings: n-tap (vdd) around the PMOS with its top edge li only, substrate taps (vss) around
# the NMOS with its bottom edge li only (the column stubs cross both)
rect nwell -6.48 -0.18 6.48 2.98
band nsd -6.3 0 6.3 0.4 1
band nsd -6.3 0 -5.9 2.8 1
band nsd 5.9 0 6.3 2.8 1
band nsd -6.3 2.4 6.3 2.8 0
band psd -6.3 3.15 6.3 3.55 0
band psd -6.3 3.15 -5.9 5.8 1
band psd 5.9 3.15 6.3 5.8 1
band psd -6.3 5.4 6.3 5.8 1

# ================================================================ the pair
cellname create slicer_pair
load slicer_pair
box values 0 0 0 0
# A left of the axis, B its mirror image; each latch on its StrongARM's n-tap band (10.7)
getcell sp_strongarm child 0um 0um parent -6.3um 0um
identify xsa
getcell sp_strongarm h child 0um 0um parent 6.3um 0um
identify xsb
getcell sp_srlatch child 0um 0um parent -6.3um 10.7um
identify xla
getcell sp_srlatch h child 0um 0um parent 6.3um 10.7um
identify xlb
# inp and inn spines on the axis (ck's is drawn in each StrongARM at x = 0)
m3v -0.8 [list 1.7]
vw m3 -0.8 0 1.7 0.3
m3v 0.8 [list 0.7]
vw m3 0.8 0 0.7 0.3
# StrongARM outputs up to the latch inputs: outn -> s_n (outer), outp -> r_n (axis side)
foreach {x} {-11.97 -0.63 0.63 11.97} { m3v $x [list 10.07 12.82] }

# the latches' substrate rings to the StrongARMs' (one vss in metal, not only through the
# substrate): m3 up the outer edges, 0.73 clear of the latch input risers at +-11.97
foreach x {-12.7 12.7} {
    set xr [expr {$x < 0 ? -12.2 : 12.2}]
    foreach y {7.0 15.3} {
        via1 $x $y
        rect m1 [expr {$x-0.16}] [expr {$y-0.16}] $xr [expr {$y+0.16}]
    }
    m3v $x {7.0 15.3}
}

# ports, in the schematic's order, labelled on metal in this cell
proc pin {name idx layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}
pin inp 1 metal3 -0.95 0 -0.65 0.3
pin inn 2 metal3 0.65 0 0.95 0.3
pin tap 3 metal2 -12.78 8.38 -12.5 8.52
pin tan 4 metal2 -12.78 7.88 -12.5 8.02
pin tbp 5 metal2 12.5 8.38 12.78 8.52
pin tbn 6 metal2 12.5 7.88 12.78 8.02
pin ck 7 metal3 -0.15 0 0.15 0.3
pin qa 8 metal3 [expr {-6.3+0.795-0.15}] 16.2 [expr {-6.3+0.795+0.15}] 16.5
pin qb 9 metal3 [expr {6.3-0.795-0.15}] 16.2 [expr {6.3-0.795+0.15}] 16.5
pin vdd_slc 10 metal1 -3 10.7 3 11.1
pin vss 11 metal1 -3 0 3 0.4

select top cell
gds write $GDS
puts "wrote $GDS"
quit -noprompt
