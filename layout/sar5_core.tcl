# sar5_core: the analog core of sar5 drawn in Magic (sky130A), from its blocks.
# Run from the folder that is to hold the cells (make layout-gds runs it in build/layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/sar5_core.tcl
# It sources the block procs beside it (sar5_array.tcl, sar5_slice.tcl, sar5_boot.tcl,
# sar5_topsw.tcl, sar5_comp.tcl), draws every block with the kit's device generators, places them, wires
# them with plain boxes and vias (no router), labels the core's ports and writes
# sar5_core.gds. Every coordinate is in um on the 0.005 um grid, about the array's centre
# line x = 0 (the array's own origin).
#
# Floorplan (top to bottom; the drawing is a mirror image about x = 0 wherever top and ref,
# or the bits and the replica, meet):
#   array      10 x 10 units, array half left, replica half right (its mirror image),
#              pins on its bottom edge y = -16.9
#   channel    six met2 tracks left (b4 .. bd from the array's pins to their slices' bp) and
#              their mirror images right (rb, to the replica's six slices); top and ref come
#              down on met4 at x = -1 / +1 to the top switch pair, sar5_topsw, centred
#   slice row  six slices left, outermost b4 (16, 8, 4, 2, 1 and the dummy's 1), and the
#              replica's six slices right as their mirror image; the rails and buses (vss,
#              vrefn, vin, g, trk, vrefp, vdda) join by abutment and cross the 9 um gap in the
#              middle, except vin and g: the replica's slices take vrefn as their input and
#              their own bootstrap's gate (gr; the bits' is gi)
#   s tracks   below the bits' slices, five met2 tracks take s4 .. s0 left, past the
#              bootstrap, to met3 lines down to the bottom edge
#   comparator sar5_comp, flipped so that inn sits under top (left) and inp under ref,
#              top and ref reaching its inputs on met4 over the slice row's gap
#   bootstraps sar5_boot beside the comparator, below the s tracks: the bits' (on vin, xbi)
#              left under the bits' slices, the replica's (on vrefn, xbr) right as its mirror
#              image. Their pins rise on met3 straight into the inner slices' buses (vss, in,
#              trk, g, vdda), clear of the slices' own met3 (bp, s) and of the s lines, so gi
#              and gr are each a 9.7 um riser and the six slices' g bus, mirror images, far
#              from top and ref (C-only extraction: 30.19 and 30.09 fF of wiring, 0.004 fF
#              from gi to top)
# Ports: vin vrefp vrefn trk_in vdda vss on the slice row's buses at its left end;
#   trk_top on a met4 strap at the left edge; s4 .. s0 on met3 at the bottom edge left of the
#   bits' bootstrap; cmp_clk and cmp on the comparator's met3 pins at the bottom edge.

set here [file dirname [file normalize [info script]]]
foreach f {sar5_array sar5_slice sar5_boot sar5_topsw sar5_comp} { source [file join $here $f.tcl] }

proc draw_sar5_core {} {
    global sar5_slice_y
    # ---- the blocks
    draw_sar5_array
    foreach wt {16 8 4 2 1} { draw_sar5_slice $wt }
    draw_sar5_boot
    draw_sar5_topsw
    draw_sar5_comp

    cellname create sar5_core
    load sar5_core
    snap internal
    set u {{v} {expr {int(round($v * 200))}}}
    # size of a cell, um: {width height llx lly}
    set size {{c} {
        upvar u u
        load $c; select top cell; lassign [box values] x0 y0 x1 y1; load sar5_core
        list [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}] [expr {$x0 / 200.0}] [expr {$y0 / 200.0}]}}
    # place cell c with its own origin at (x, y) um; flip: mirrored about that origin's
    # vertical line (Magic flips a selection about its box's centre, so it is moved back)
    set place {{c id x y {flip 0}} {
        upvar u u
        box values 0 0 0 0
        getcell $c child 0 0 parent [apply $u $x] [apply $u $y]
        identify $id
        if {$flip} {
            select cell $id
            lassign [box values] a0 b0 a1 b1
            sideways
            # the mirror of [a0, a1] about x is [2x - a1, 2x - a0]
            move to [expr {2 * [apply $u $x] - $a1}] $b0
            select clear
        }
    }}
    set R {}
    set rect {{lay x0 y0 x1 y1} {upvar R R; lappend R $lay $x0 $y0 $x1 $y1}}
    # vias: square cut, metal pads 0.1 um beyond it on both layers (all enclosure rules met)
    set via {{cut lo hi x y {c 0.15} {e 0.1}} {upvar R R
        set p [expr {$c + $e}]
        lappend R $lo [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
        lappend R $hi [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
        lappend R $cut [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]}}
    set v12 {{x y} {upvar 1 R R via via; apply $via via1 m1 m2 $x $y}}
    set v23 {{x y} {upvar 1 R R via via; apply $via via2 m2 m3 $x $y}}
    set v34 {{x y} {upvar 1 R R via via; apply $via via3 m3 m4 $x $y 0.2 0.1}}
    # via2 onto a 0.3 um met2 bus: its met2 pad kept inside the bus's height
    set v23c {{x y} {upvar 1 R R
        lappend R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
        lappend R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        lappend R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}}

    # ---- geometry of the blocks (um)
    set yA -16.9                            ;# the array's bottom edge (its pins)
    lassign [apply $size sar5_topsw] wT hT
    lassign [apply $size sar5_comp] wC hC
    lassign [apply $size sar5_slice_w1] - hS
    set GAP 4.5                             ;# half of the slice row's middle gap
    set BP $sar5_slice_y(bp)                ;# a slice's bp pin, from its left edge (met3, top)
    set SP $sar5_slice_y(s)                 ;# its s pin, from its left edge (met3, bottom)
    # the slices' buses and rails, from the row's bottom
    foreach n {vss vrefn vin g trk vrefp vdda} { set Y($n) $sar5_slice_y($n) }
    set yT1 -18.2                           ;# the top switch's top edge
    set yT0 [expr {$yT1 - $hT}]
    set yR1 [expr {$yT0 - 0.8}]             ;# the slice row's top edge
    set yR0 [expr {$yR1 - $hS}]
    set yC1 [expr {$yR0 - 1.2}]             ;# the comparator's top edge
    set yC0 [expr {$yC1 - $hC}]
    lassign [apply $size sar5_boot] wB hB
    set yB1 [expr {$yR0 - 4.9}]             ;# the bootstraps' top edge, below the s tracks
    set yB0 [expr {$yB1 - $hB}]
    # the bits' bootstrap 1.35 um left of the comparator (0.5 um from its vss riser)
    set xB1 [expr {-$wC / 2 - 1.35}]
    set xB0 [expr {$xB1 - $wB}]

    # ---- placement
    apply $place sar5_array xarr 0 0
    apply $place sar5_topsw xtsw [expr {-$wT / 2}] $yT0
    # the comparator's origin is its centre line, 8.95 um below its top edge
    apply $place sar5_comp xcmp 0 [expr {$yC1 - 8.95}] 1
    apply $place sar5_boot xbi $xB0 $yB0
    apply $place sar5_boot xbr [expr {-$xB0}] $yB0 1
    # slices from the gap outward: the dummy's, b0, b1, b2, b3, b4; the replica mirrored
    set x [expr {-$GAP}]
    foreach {b wt} {bd 1 b0 1 b1 2 b2 4 b3 8 b4 16} {
        lassign [apply $size sar5_slice_w$wt] w
        set x [expr {$x - $w}]
        apply $place sar5_slice_w$wt xs_$b $x $yR0
        apply $place sar5_slice_w$wt xr_$b [expr {-$x}] $yR0 1
        set SX($b) $x
        set SW($b) $w
    }
    set xRL $x                               ;# the row's left end; its right end is -xRL

    # ---- bit nets: array pin (met3) down to a met2 track, across, down to the slice's bp;
    #      rb: the mirror image of all six, joined at the array and in the replica's slices
    set pinx {b4 -48.0 b3 -38.5 b2 -28.5 b1 -18.0 b0 -12.5 bd -5.0}
    set k 0
    foreach b {b4 b3 b2 b1 b0 bd} {
        set xa [dict get $pinx $b]
        set xs [expr {$SX($b) + $BP}]
        set yt [expr {$yA - 0.8 - 0.8 * $k}]
        foreach m {1 -1} {
            set a [expr {$m * $xa}]; set s [expr {$m * $xs}]
            apply $rect m3 [expr {$a - 0.2}] [expr {$yt - 0.25}] [expr {$a + 0.2}] [expr {$yA + 0.2}]
            apply $rect m3 [expr {$s - 0.165}] [expr {$yR1 - 0.2}] [expr {$s + 0.165}] [expr {$yt + 0.25}]
            apply $rect m2 [expr {min($a, $s) - 0.25}] [expr {$yt - 0.2}] [expr {max($a, $s) + 0.25}] [expr {$yt + 0.2}]
            apply $v23 $a $yt
            apply $v23 $s $yt
        }
        incr k
    }

    # ---- top and ref: met4 from the array's pins down over the top switch and the slice
    #      row's gap to the comparator; met3 jogs to the switch's and the comparator's pins
    set xTs [expr {-$wT / 2 + 1.085}]          ;# the switch's top pin centre (ref: mirrored)
    foreach m {1 -1} {
        set x4 [expr {-1.0 * $m}]
        apply $rect m4 [expr {$x4 - 0.4}] [expr {$yC1 - 0.1}] [expr {$x4 + 0.4}] [expr {$yA + 0.2}]
        apply $v34 $x4 [expr {$yT1 + 0.45}]
        set xs [expr {$m * $xTs}]
        apply $rect m3 [expr {min($x4, $xs) - 0.3}] [expr {$yT1 - 0.2}] [expr {max($x4, $xs) + 0.3}] [expr {$yT1 + 0.75}]
        apply $v34 $x4 [expr {$yC1 + 0.45}]
        set xc [expr {-2.30 * $m}]             ;# the flipped comparator's inn (inp) pin
        apply $rect m3 [expr {min($x4, $xc) - 0.3}] [expr {$yC1 - 0.2}] [expr {max($x4, $xc) + 0.3}] [expr {$yC1 + 0.75}]
    }

    # ---- the slice row's buses across the middle gap (vin stops: the replica's input is
    #      vrefn) and out past both ends; y from the row's bottom
    set xE [expr {$xRL - 1.5}]
    foreach {lay y0 y1 both} [list m1 0 0.48 1  m2 0.70 1.00 1 \
            m2 [expr {$Y(trk) - 0.15}] [expr {$Y(trk) + 0.15}] 1 \
            m2 [expr {$Y(vrefp) - 0.15}] [expr {$Y(vrefp) + 0.15}] 1 \
            m1 [expr {$Y(vdda) - 0.24}] [expr {$Y(vdda) + 0.24}] 1 \
            m2 1.14 1.44 0  m2 [expr {$Y(g) - 0.15}] [expr {$Y(g) + 0.15}] 0] {
        set a [expr {$yR0 + $y0}]; set b [expr {$yR0 + $y1}]
        apply $rect $lay $xE $a $xRL $b
        apply $rect $lay [expr {-$xRL}] $a [expr {-$xE}] $b
        if {$both} { apply $rect $lay -$GAP $a $GAP $b }
    }
    # the replica's vin bus to vrefn, past the row's right end
    set xj [expr {-$xRL + 0.9}]
    apply $v23 $xj [expr {$yR0 + 0.85}]
    apply $v23 $xj [expr {$yR0 + 1.29}]
    apply $rect m3 [expr {$xj - 0.25}] [expr {$yR0 + 0.6}] [expr {$xj + 0.25}] [expr {$yR0 + 1.54}]
    # s pins: the bits' down to a met2 track each below the row (s0 highest), left to a met3
    # line past the bootstrap's left edge (s0's 0.55 um from its capacitor's plate and 2.3 um
    # from its capm, capm.11 asks 1.34) and down to the bottom edge (ports), where they switch
    # far from the comparator; the dummy's and the replica's to vss
    set k 0
    foreach b {b0 b1 b2 b3 b4} {
        set xs [expr {$SX($b) + $SP}]
        set yt [expr {$yR0 - 1.0 - 0.8 * $k}]
        set xb [expr {$xB0 - 0.5 - 0.8 * $k}]
        apply $rect m3 [expr {$xs - 0.2}] [expr {$yt - 0.25}] [expr {$xs + 0.2}] [expr {$yR0 + 0.33}]
        apply $rect m2 [expr {$xb - 0.25}] [expr {$yt - 0.2}] [expr {$xs + 0.25}] [expr {$yt + 0.2}]
        apply $v23 $xs $yt
        apply $v23 $xb $yt
        apply $rect m3 [expr {$xb - 0.2}] $yC0 [expr {$xb + 0.2}] [expr {$yt + 0.25}]
        set SB($b) $xb
        incr k
    }
    foreach b {b4 b3 b2 b1 b0 bd} {
        foreach xs [list [expr {$SX($b) + $SP}] [expr {-$SX($b) - $SP}]] {
            if {$b ne "bd" && $xs < 0} continue
            apply $v23 $xs [expr {$yR0 + 0.24}]
            apply $v12 $xs [expr {$yR0 + 0.24}]
        }
    }

    # ---- the top switch: vdda (its top rail) to the row's vdda, vss (bottom rail) to the
    #      row's vss, vrefn to the row's vrefn, trk on met4 to the left edge (port trk_top)
    set xl [expr {-$wT / 2}]; set xr [expr {$wT / 2}]
    apply $rect m1 -3.70 [expr {$yT0 + 7.40}] $xl [expr {$yT0 + 7.88}]
    apply $v12 -3.45 [expr {$yT0 + 7.64}]
    apply $v23 -3.45 [expr {$yT0 + 7.64}]
    apply $rect m3 -3.70 [expr {$yR0 + $Y(vdda) - 0.25}] -3.20 [expr {$yT0 + 7.89}]
    apply $v23 -3.45 [expr {$yR0 + $Y(vdda)}]
    apply $v12 -3.45 [expr {$yR0 + $Y(vdda)}]
    apply $rect m1 $xr $yT0 3.45 [expr {$yT0 + 0.48}]
    apply $v12 3.2 [expr {$yT0 + 0.24}]
    apply $v23 3.2 [expr {$yT0 + 0.24}]
    apply $rect m3 2.95 [expr {$yR0 + 0.0}] 3.45 [expr {$yT0 + 0.49}]
    apply $v23 3.2 [expr {$yR0 + 0.24}]
    apply $v12 3.2 [expr {$yR0 + 0.24}]
    apply $rect m2 -4.50 [expr {$yT0 + 0.70}] $xl [expr {$yT0 + 1.00}]
    apply $v23c -4.25 [expr {$yT0 + 0.85}]
    apply $rect m3 -4.45 [expr {$yR0 + 0.65}] -4.05 [expr {$yT0 + 1.05}]
    apply $v23c -4.25 [expr {$yR0 + 0.85}]
    set yk [expr {$yT0 + 3.58}]
    apply $v23 [expr {$xl + 0.16}] $yk
    apply $v34 [expr {$xl + 0.16}] $yk
    apply $rect m4 [expr {$xE}] [expr {$yk - 0.3}] [expr {$xl + 0.46}] [expr {$yk + 0.3}]

    # ---- the comparator: vss (its middle rail) and vdda (its top rail) to the row's rails
    set yCv [expr {$yC1 - 8.95 - 13.25}]       ;# its vss rail's centre
    apply $rect m1 -6.6 [expr {$yCv - 0.2}] [expr {-$wC / 2 + 0.2}] [expr {$yCv + 0.2}]
    apply $v12 -6.35 $yCv
    apply $rect m2 -6.6 $yCv -6.1 [expr {$yR0 + 0.24}]
    apply $v12 -6.35 [expr {$yR0 + 0.24}]
    set yCd [expr {$yC1 - 0.6}]                ;# its top vdda rail's centre
    apply $v12 4.0 $yCd
    apply $v23 4.0 $yCd
    apply $rect m3 3.75 $yCd 4.25 [expr {$yR0 + $Y(vdda)}]
    apply $v23 4.0 [expr {$yR0 + $Y(vdda)}]
    apply $v12 4.0 [expr {$yR0 + $Y(vdda)}]

    # ---- the bootstraps: each pin (met3, the cell's top edge) straight up to its bus in the
    #      slice row: vss and vdda rails (met1), in to vin (the replica's vin bus is vrefn), g
    #      and trk; the replica's the mirror image. Every riser must miss the slices' own met3
    #      (bp from 4.1 um up, s below 8.1 um) and the s lines' drops by 0.3 um
    set pins {vss 23.50 vss  in 24.30 vin  trk 25.10 trk  g 25.90 g  vdda 26.70 vdda}
    foreach {p px bus} $pins {
        set xr [expr {$xB0 + $px}]
        set yb [expr {$yR0 + $Y($bus)}]
        foreach b {b4 b3 b2 b1 b0 bd} {
            # s from the row's bottom up; bp from 4.1 um up, met only by the risers that go higher
            foreach {lo hi met} [list [expr {$SX($b) + $SP - 0.165}] [expr {$SX($b) + $SP + 0.165}] 1 \
                    [expr {$SX($b) + $BP - 0.165}] [expr {$SX($b) + $BP + 0.165}] [expr {$Y($bus) > 4.0}]] {
                if {$met && $xr + 0.25 > $lo - 0.3 && $xr - 0.25 < $hi + 0.3} {
                    error "sar5_core: the bootstrap's $p riser at x $xr meets slice $b's met3"
                }
            }
        }
        foreach m {1 -1} {
            set x [expr {$m * $xr}]
            apply $rect m3 [expr {$x - 0.2}] [expr {$yB1 - 0.33}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
            if {$bus in {vss vdda}} {
                apply $v23 $x $yb
                apply $v12 $x $yb
            } else {
                apply $v23c $x $yb
            }
        }
    }

    foreach {lay x0 y0 x1 y1} $R {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        paint $lay
    }

    # ---- ports, in the schematic's order
    set n 0
    set sy [expr {$yC0}]
    foreach {name lay x0 y0 x1 y1} [list \
        vin m2 $xE [expr {$yR0 + 1.14}] [expr {$xE + 0.5}] [expr {$yR0 + 1.44}] \
        vrefp m2 $xE [expr {$yR0 + $Y(vrefp) - 0.15}] [expr {$xE + 0.5}] [expr {$yR0 + $Y(vrefp) + 0.15}] \
        vrefn m2 $xE [expr {$yR0 + 0.70}] [expr {$xE + 0.5}] [expr {$yR0 + 1.00}] \
        trk_top m4 $xE [expr {$yk - 0.3}] [expr {$xE + 0.6}] [expr {$yk + 0.3}] \
        trk_in m2 $xE [expr {$yR0 + $Y(trk) - 0.15}] [expr {$xE + 0.5}] [expr {$yR0 + $Y(trk) + 0.15}] \
        s4 m3 [expr {$SB(b4) - 0.2}] $sy [expr {$SB(b4) + 0.2}] [expr {$sy + 0.33}] \
        s3 m3 [expr {$SB(b3) - 0.2}] $sy [expr {$SB(b3) + 0.2}] [expr {$sy + 0.33}] \
        s2 m3 [expr {$SB(b2) - 0.2}] $sy [expr {$SB(b2) + 0.2}] [expr {$sy + 0.33}] \
        s1 m3 [expr {$SB(b1) - 0.2}] $sy [expr {$SB(b1) + 0.2}] [expr {$sy + 0.33}] \
        s0 m3 [expr {$SB(b0) - 0.2}] $sy [expr {$SB(b0) + 0.2}] [expr {$sy + 0.33}] \
        cmp_clk m3 0.48 $yC0 0.82 [expr {$yC0 + 0.33}] \
        cmp m3 -4.79 $yC0 -4.45 [expr {$yC0 + 0.33}] \
        vdda m1 $xE [expr {$yR0 + $Y(vdda) - 0.24}] [expr {$xE + 0.5}] [expr {$yR0 + $Y(vdda) + 0.24}] \
        vss m1 $xE [expr {$yR0 + 0.0}] [expr {$xE + 0.5}] [expr {$yR0 + 0.48}]] {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        label $name c $lay
        port make [incr n]
    }
    select top cell
    writeall force
    return sar5_core
}

draw_sar5_core
load sar5_core
gds write sar5_core.gds
# the top switch and the comparator alone as well: the model bench runs them on their own
# extraction (the top switch's current law, the comparator's noise estimate)
foreach c {sar5_topsw sar5_comp} {
    load $c
    gds write $c.gds
}
quit -noprompt
