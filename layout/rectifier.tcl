# Rectifier layout

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rectifier.tcl
# Writes build/layout/rectifier.gds. Lengths in um; the RF axis is x = 0,
# the P half-cells (RFP) lie left of it and the N half-cells are their
# mirror images.

# ---- painting helpers ----------------------------------------------------

proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]]um }

proc r {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
               [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# a square of side s centred on (x, y)
proc sq {layer x y s} { r $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}] }

# m1 to m2 via of w x h centred on (x, y), m1 0.03 um beyond it on the
# sides that the strips and bars do not reach
proc v1 {x y w h} {
    r via1 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    if {$h > $w} {
        r m1 [expr {$x - $w/2}] [expr {$y - $h/2 - 0.03}] [expr {$x + $w/2}] [expr {$y + $h/2 + 0.03}]
    } else {
        r m1 [expr {$x - $w/2 - 0.03}] [expr {$y - $h/2}] [expr {$x + $w/2 + 0.03}] [expr {$y + $h/2}]
    }
}

# m2 to m3 landing, and m2 to m4 landing, at (x, y)
proc v2 {x y} { sq m2 $x $y 0.6; sq via2 $x $y 0.28; sq m3 $x $y 0.6 }
proc v23 {x y} { v2 $x $y; sq via3 $x $y 0.32; sq m4 $x $y 0.8 }

# ---- devices from the kit's generators -----------------------------------

proc device {name gen nf} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
        [list w 5 l 0.15 nf $nf guard 1 viagt 100 viagb 100]]
}

proc mim {name w l} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l bconnect 0]]
}

device rect_n6 nfet_01v8_lvt 6
device rect_n8 nfet_01v8_lvt 8
device rect_n12 nfet_01v8_lvt 12
device rect_p20 pfet_01v8 20
mim rect_cc 28 58
mim rect_cs 57 28.4
mim rect_co 43 86

load rectifier -silent

# place cell at (x, y), mirrored about its own centre where sign < 0
proc place {cell x y sign} {
    box values 0 0 0 0
    if {$sign < 0} {
        getcell $cell h child 0 0 parent [g $x] [g $y]
    } else {
        getcell $cell child 0 0 parent [g $x] [g $y]
    }
}

# ---- channel buses (m2), top to bottom -----------------------------------

set nets {VRECT X3P X3N X2P X2N S2 S1 X1P X1N VSS}
set i 0
foreach n $nets { set busy($n) [expr {7.2 - 1.6 * $i}]; incr i }
foreach n $nets { set busx0($n) 0; set busx1($n) 0 }

# a riser (m3) from a device terminal at (x, y) to its bus
proc riser {x y net} {
    global busy busx0 busx1
    v2 $x $y
    r m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $busy($net)
    v2 $x $busy($net)
    set busx0($net) [expr {min($busx0($net), $x)}]
    set busx1($net) [expr {max($busx1($net), $x)}]
}

# the other half-cell's net
proc other {net} { string map {P N N P} $net }

# Fingers: strip i (0..nf) at x = (i - nf/2) 0.48; even strips source,
# odd strips drain. Gate contacts alternate top and bottom (l < 0.26 um);
# an m1 ring outside the strips joins them. The source strap (m2) takes
# the guard ring too: every body sits on its device's source.
proc wire {x0 y0 sign nf pmos gnet dnet snet} {
    set hw [expr {$nf * 0.24}]
    if {$pmos} { set gy 2.82; set ry 3.33 } else { set gy 2.775; set ry 3.285 }
    set gx [expr {$hw + 0.48}]

    # gate ring
    r m1 [expr {$x0 - $gx}] [expr {$y0 + $gy - 0.115}] [expr {$x0 + $gx}] [expr {$y0 + $gy + 0.115}]
    r m1 [expr {$x0 - $gx}] [expr {$y0 - $gy - 0.115}] [expr {$x0 + $gx}] [expr {$y0 - $gy + 0.115}]
    foreach s {-1 1} {
        r m1 [expr {$x0 + $s * ($hw + 0.31)}] [expr {$y0 - $gy}] [expr {$x0 + $s * $gx}] [expr {$y0 + $gy}]
    }
    r m2 [expr {$x0 - $gx}] [expr {$y0 + $gy - 0.175}] [expr {$x0 + $gx}] [expr {$y0 + $gy + 0.175}]
    foreach dx {-0.6 0.6} { v1 [expr {$x0 + $dx}] [expr {$y0 + $gy}] 0.26 0.26 }

    # drain and source straps
    r m2 [expr {$x0 - $hw - 0.3}] [expr {$y0 + 0.45}] [expr {$x0 + $hw + 0.3}] [expr {$y0 + 2.2}]
    r m2 [expr {$x0 - $hw - 0.3}] [expr {$y0 - $ry - 0.2}] [expr {$x0 + $hw + 0.3}] [expr {$y0 - 0.45}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + ($i - $nf / 2.0) * 0.48}]
        set yv [expr {$i % 2 ? $y0 + 1.325 : $y0 - 1.325}]
        v1 $xs $yv 0.26 1.45
    }
    for {set xs [expr {-$hw}]} {$xs <= $hw} {set xs [expr {$xs + 0.96}]} {
        v1 [expr {$x0 + $xs}] [expr {$y0 - $ry}] 0.26 0.26
    }

    # risers: gate, drain, source, mirrored with the half-cell
    riser [expr {$x0 - 1.2 * $sign}] [expr {$y0 + $gy}] $gnet
    riser $x0 [expr {$y0 + 1.3}] $dnet
    riser [expr {$x0 + 1.2 * $sign}] [expr {$y0 - 1.3}] $snet
}

# ---- devices ---------------------------------------------------------------
# Row A (y 14.4) in the deep n-well: stage-3 and stage-2 NMOS in isolated
# p-wells at their stage's low node. Row B (y -12.2) on the substrate:
# stage-1 NMOS, stage-1 and stage-2 PMOS. Row C (y 28.0) on the substrate:
# the stage-3 PMOS, each in its own n-well on VRECT inside a VSS guard ring.
set ya 14.4
set yb -12.2
set yc 28.0
foreach {side sign} {P 1 N -1} {
    set o [other $side]
    set x [expr {-$sign}]
    # cell, fingers, PMOS, x, y, gate, drain, source
    foreach {cell nf pmos xc yy g d s} [list \
            rect_n12 12 0 4.6 $ya X3$o X3$side S2 \
            rect_n8 8 0 14.0 $ya X2$o X2$side S1 \
            rect_p20 20 1 23.2 $yc X3$o X3$side VRECT \
            rect_n6 6 0 3.2 $yb X1$o X1$side VSS \
            rect_p20 20 1 12.2 $yb X1$o X1$side S1 \
            rect_p20 20 1 25.1 $yb X2$o X2$side S2] {
        place $cell [expr {$x * $xc}] $yy $sign
        wire [expr {$x * $xc}] $yy $sign $nf $pmos $g $d $s
    }
}

# a tap line from (x1, y1) to (x2, y2), li with its contacts, as the kit's
# deep n-well ring draws it; type n or p
proc tapline {type x1 y1 x2 y2} {
    r li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$x1 == $x2} {
        r ${type}sc [expr {$x1 - 0.085}] [expr {$y1 + 0.215}] [expr {$x2 + 0.085}] [expr {$y2 - 0.215}]
    } else {
        r ${type}sc [expr {$x1 + 0.215}] [expr {$y1 - 0.085}] [expr {$x2 - 0.215}] [expr {$y2 + 0.085}]
    }
    r ${type}sd [expr {$x1 - 0.185}] [expr {$y1 - 0.185}] [expr {$x2 + 0.185}] [expr {$y2 + 0.185}]
}

# a strap from a tap line's point (x, y) up to m2, and its riser to a bus
proc strap {x y net} {
    sq mcon $x $y 0.17
    r m1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    sq via1 $x $y 0.26
    r m2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    riser $x $y $net
}

# ---- stage-3 PMOS guard rings -------------------------------------------------
# p+ substrate ring on VSS, 0.6 um outside each n-well (n-well 11.27 x 7.19),
# so that holes the drains inject on carrier peaks go to VSS.
foreach sign {1 -1} {
    set x0 [expr {-$sign * 23.2}]
    set x1 [expr {$x0 - 6.235}]
    set x2 [expr {$x0 + 6.235}]
    set y1 [expr {$yc - 4.195}]
    set y2 [expr {$yc + 4.195}]
    tapline p $x1 $y1 $x1 $y2
    tapline p $x2 $y1 $x2 $y2
    tapline p $x1 $y1 $x2 $y1
    tapline p $x1 $y2 $x2 $y2
    strap [expr {$x0 + 2.8 * $sign}] $y1 VSS
}

# ---- deep n-well -------------------------------------------------------------
# One well under row A, its n+ ring tied to VRECT and no device's body, so
# LVS does not see its net (make dnw-net checks it). The stage-3 PMOS
# n-wells lie 4.6 um above it (4.5 um apart, nwell.7). N-well strips part
# the p-wells: S2 in the middle (both stage-3 NMOS), S1 on each side (a
# stage-2 NMOS each).
set dnw_x 18.59
set dnw_y 5.4
box values [g -$dnw_x] [g [expr {$ya - $dnw_y}]] [g $dnw_x] [g [expr {$ya + $dnw_y}]]
sky130::deep_nwell_draw
foreach s {-1 1} {
    r nwell [expr {$s * 9.1}] [expr {$ya - $dnw_y}] [expr {$s * 10.4}] [expr {$ya + $dnw_y}]
}

# ring straps, mirror images, from the ring's bottom side to its bus; off
# the RF axis, where VRECT drops to its storage
set dnw_strap VRECT
foreach s {-1 1} { strap [expr {$s * 8.4}] [expr {$ya - $dnw_y - 0.03}] $dnw_strap }

# ---- coupling caps ------------------------------------------------------------
# w 28 l 58 each, bottom plate (m3) on the RF pin, three a side; the plates
# of a side are one m3 piece. Top plates (m4) reach their buses through
# tracks under the caps and drops at x 33.5 (stage 3), 35 (2), 36.5 (1).
set ycc 61.8
foreach {side sign} {P 1 N -1} {
    set x [expr {-$sign}]
    foreach {k xc track xd} {3 17 23.0 33.5 2 49 23.0 35.0 1 81 21.4 36.5} {
        # capm centre is 0.73 um left of the cell's origin
        set xo [expr {$x * $xc + $sign * 0.73}]
        place rect_cc $xo $ycc $sign
        set net X$k$side
        r m4 [expr {$x * $xc - 0.5}] [expr {$ycc - 28}] [expr {$x * $xc + 0.5}] [expr {$track - 0.5}]
        r m4 [expr {$x * $xc}] [expr {$track - 0.5}] [expr {$x * $xd}] [expr {$track + 0.5}]
        r m4 [expr {$x * $xd - 0.4}] [expr {$track + 0.5}] [expr {$x * $xd + 0.4}] $busy($net)
        v23 [expr {$x * $xd}] $busy($net)
        set busx0($net) [expr {min($busx0($net), $x * $xd)}]
        set busx1($net) [expr {max($busx1($net), $x * $xd)}]
    }
    r m3 [expr {$x * 1.95}] [expr {$ycc - 29.2}] [expr {$x * 96.0}] [expr {$ycc + 29.2}]
}

# ---- storage caps -------------------------------------------------------------
# S1 (left) and S2 (right): w 57 l 28.4 beside the devices; VRECT: four of
# w 43 l 86 below. Bottom plates (m3) on VSS, one piece.
# capm centres at x -68.5 and 68.5; the bottom plates' m4 strips outward
set ycs 0
place rect_cs [expr {-68.5 - 0.73}] $ycs -1
place rect_cs [expr {68.5 + 0.73}] $ycs 1
set yco -62.0
foreach xc {-70.5 -23.5 23.5 70.5} {
    place rect_co [expr {$xc - 0.73}] $yco 1
}
r m3 -98.5 [expr {$yco - 43.2}] 98.5 [expr {$yco + 43.2}]
r m3 -98.5 -13.7 -39.6 [expr {$yco + 43.2}]
r m3 98.5 -13.7 39.6 [expr {$yco + 43.2}]

# S1, S2 to their top plates
foreach {net sign} {S1 -1 S2 1} {
    set busx0($net) [expr {min($busx0($net), 38.3 * $sign)}]
    set busx1($net) [expr {max($busx1($net), 38.3 * $sign)}]
    v23 [expr {38.3 * $sign}] $busy($net)
    r m4 [expr {38.3 * $sign}] [expr {$busy($net) - 0.4}] [expr {42.0 * $sign}] [expr {$busy($net) + 0.4}]
}

# VSS to the bottom plates, both sides
foreach sign {-1 1} {
    v2 [expr {38.3 * $sign}] $busy(VSS)
    r m3 [expr {38.3 * $sign}] [expr {$busy(VSS) - 0.4}] [expr {40.0 * $sign}] [expr {$busy(VSS) + 0.4}]
}
set busx0(VSS) -38.3
set busx1(VSS) 38.3

# VRECT down the RF axis to a strap over the four top plates
v2 0 $busy(VRECT)
sq via3 0 $busy(VRECT) 0.32
r m4 -0.5 [expr {$busy(VRECT) + 0.4}] 0.5 -17.5
r m4 -92.0 -18.0 92.0 -17.0
foreach xc {-70.5 -23.5 23.5 70.5} {
    r m4 [expr {$xc - 0.5}] -17.0 [expr {$xc + 0.5}] [expr {$yco + 42}]
}

# ---- buses ------------------------------------------------------------------------
foreach n $nets {
    r m2 [expr {$busx0($n) - 0.4}] [expr {$busy($n) - 0.4}] [expr {$busx1($n) + 0.4}] [expr {$busy($n) + 0.4}]
}

# ---- labels -------------------------------------------------------------------------
proc lab {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}
lab RFP m3 -50 80
lab RFN m3 50 80
lab VRECT m4 0 -17.5
lab VSS m3 0 -100
foreach n {X1P X1N X2P X2N X3P X3N S1 S2} {
    lab $n m2 [expr {$busx0($n) - 0.3}] $busy($n)
}

file mkdir build/layout
select top cell
puts "rectifier bounding box (internal units of 5 nm): [box values]"
gds write build/layout/rectifier.gds
quit -noprompt
