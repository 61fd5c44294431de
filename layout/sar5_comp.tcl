# sar5_comp: the StrongARM comparator of cells/sar5_comp.sch, drawn for Magic (sky130A).
# draw_sar5_comp makes the cell sar5_comp with the kit's device generators and plain
# paint, via and label commands. Coordinates are in um about the cell's vertical centre
# line x = 0; every value is a multiple of 0.005 um.
#
# Size: 11.50 x 28.70 um (x -5.75 .. 5.75, y -19.75 .. 8.95), 330 um2.
# Pins (ports in the schematic's order):
#   1 inp   met3, top edge,    x -2.47 .. -2.13 (centre -2.30), y 8.95
#   2 inn   met3, top edge,    x  2.13 ..  2.47 (centre  2.30), y 8.95
#   3 clk   met3, bottom edge, x -0.82 .. -0.48, y -19.75
#   4 out   met3, bottom edge, x  4.45 ..  4.79, y -19.75
#   5 vdda  met1 rails, top (y 8.10 .. 8.60) and bottom (y -19.55 .. -19.05), joined
#           by met1 at both sides (x +-5.25 .. 5.55); n-well taps under them
#   6 vss   met1 rail across the middle, y -13.45 .. -13.05, substrate tap under it; it
#           reaches the +x edge (x 5.75), where the side vdda strap is cut for it
#
# Rows, top to bottom: vdda rail; tail switch MT (turned 90 degrees, on the centre line);
# the input pair as a cross quad; M4 | M3; the NMOS row M8 M6 M10 | M9 M5 M7; vss rail;
# the NOR latch, MB3 | MB1 and MB2 (NMOS over PMOS), the clock inverter just left of the
# centre line; vdda rail. Everything from MT to the latch is mirrored about x = 0 (outp and
# outn, q and qb cross on met1 tracks at two heights); MB2 and the clock inverter are the
# only devices without a mirror image. clkb runs from the clock inverter on met2 over the
# vss rail and up to MT on met3 round both sides of the quad: down the centre line it
# coupled 1.5 fF into each input. Across the reset gates clkb runs on met2 below outp's cross
# track and on a mirrored strip above outn's: 0.583 / 0.571 fF to outp / outn in the core's
# extraction (0.452 / 0.329 fF with the lower bar alone, F14).
#
# Input pair: M1 = A (inp), M2 = B (inn), each as two fingers of W 6, L 1 (the schematic's
# nf = 2), in a cross quad; drains (x1, x2) inside, tails outside; both centroids at (0, 0):
#
#             inp pin          inn pin
#      tail | A x1 |        | x2 B | tail     y  3.35  (gate contacts above)
#      tail | B x2 |        | x1 A | tail     y -3.35  (gate contacts below)
#           x -2.30    x = 0     x 2.30
#
# inp and inn cross below the quad on met2 at two heights 0.6 um apart; every other piece
# of their wiring is the mirror image of the other's (the crossing stubs are drawn to the
# same length on both), so that the two inputs carry the same capacitance: Magic's
# extraction of this cell gives 6.08 fF of wiring on inp and 6.07 fF on inn (0.15 %).

proc draw_sar5_comp {} {
    cellname create sar5_comp
    load sar5_comp
    units internal                             ;# all boxes below are in 0.005 um
    snap internal

    # R: paint a rectangle; M: the same and its mirror image about x = 0
    set R {{lay x1 y1 x2 y2} {
        box values [expr {round($x1*200)}] [expr {round($y1*200)}] \
                   [expr {round($x2*200)}] [expr {round($y2*200)}]
        paint $lay}}
    set M {{lay x1 y1 x2 y2} {
        upvar 1 R R
        apply $R $lay $x1 $y1 $x2 $y2
        apply $R $lay [expr {-$x2}] $y1 [expr {-$x1}] $y2}}
    # via1 with its met1 pad wide (horizontal tracks) and met2 pad tall (vertical lines)
    set V1 {{x y} {
        upvar 1 R R
        apply $R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
        apply $R m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        apply $R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}}
    set V2 {{x y} {
        upvar 1 R R
        apply $R m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
        apply $R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
        apply $R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]}}
    # poly contact with its li, mcon and met1 pad (as the kit's generator draws one)
    set PC {{x y} {
        upvar 1 R R
        apply $R poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
        apply $R li [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
        apply $R pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        apply $R m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
        apply $R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]}}
    # D: one generator device, nf = 1, no guard ring, gate centred at (x, y); a device
    # with a gate contact on one end only is drawn shifted by the generator, undone here
    set D {{name type w l x y tc bc {orient 0}} {
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                   w $w l $l nf 1 guard 0 topc $tc botc $bc]
        set dy [expr {[string match n* $type] ? 0.155 : 0.18}]
        set oy [expr {$y + ($tc - $bc) * $dy}]
        box values 0 0 0 0
        getcell $c $orient child 0 0 parent [expr {round($x*200)}] [expr {round($oy*200)}]
        identify $name}}

    # ---- wells, rails and taps ---------------------------------------------------------
    apply $R nwell -5.75 -10.48 5.75 8.80      ;# input pair, tail, M3/M4
    apply $R nwell -5.75 -19.70 5.75 -16.40    ;# latch and buffer PMOS
    foreach {y1 y2} {8.10 8.60 -19.55 -19.05} {  ;# vdda rails, n-well taps under them
        apply $R m1 -5.55 $y1 5.55 $y2
        apply $R nsd -5.52 [expr {$y1+0.10}] 5.52 [expr {$y2-0.10}]
        apply $R li -5.485 [expr {$y1+0.10}] 5.485 [expr {$y2-0.10}]
        apply $R nsc -5.20 [expr {$y1+0.165}] 5.20 [expr {$y2-0.165}]
        apply $R mcon -5.20 [expr {$y1+0.165}] 5.20 [expr {$y2-0.165}]
    }
    apply $R m1 -5.55 -19.45 -5.25 8.60        ;# vdda at both sides, joins the rails; on
    apply $R m1 5.25 -19.45 5.55 -14.05        ;# the +x side cut where the vss rail leaves
    apply $R m1 5.25 -12.45 5.55 8.60          ;# the cell for the core's vss
    apply $M nsd 5.28 -10.15 5.52 8.50         ;# and taps the upper n-well along its sides
    apply $M li 5.315 -10.10 5.485 8.50
    apply $M nsc 5.315 -10.00 5.485 8.00
    apply $M mcon 5.315 -10.00 5.485 8.00
    apply $R m1 -5.00 -13.45 5.75 -13.05       ;# vss rail, substrate tap under it; it
                                               ;# reaches the +x edge for the core's vss
    apply $R psd -4.90 -13.40 4.90 -13.10
    apply $R li -4.80 -13.40 4.80 -13.10
    apply $R psc -4.70 -13.335 4.70 -13.165
    apply $R mcon -4.70 -13.335 4.70 -13.165

    # ---- tail switch MT: W 1, L 0.5, turned so that both gate contacts sit at its sides
    apply $D MT pfet_01v8 1 0.5 0 7.35 1 1 90
    apply $R m1 -0.30 7.85 0.30 8.10           ;# source to vdda
    apply $R m1 -0.30 -0.15 0.30 6.85          ;# drain down the centre to the tail bar
    apply $V1 -0.82 7.35
    apply $V1 0.82 7.35
    # clkb reaches MT round both sides of the quad, away from the inputs' wiring
    apply $R m2 -4.685 7.19 4.685 7.51
    foreach s {-1 1} {
        apply $V2 [expr {$s*4.50}] 7.35
        apply $V2 [expr {$s*4.50}] -11.475
        apply $V1 [expr {$s*4.50}] -11.475
        apply $V2 [expr {$s*4.50}] -13.25
    }
    apply $M m3 4.33 -13.415 4.67 7.515
    apply $R m2 -4.685 -13.40 4.685 -13.10     ;# and to the clock inverter, over vss
    apply $V2 0 -13.25

    # ---- input pair, cross quad -------------------------------------------------------
    apply $D M1a pfet_01v8_lvt 6 1 -2.30 3.35 1 0
    apply $D M2a pfet_01v8_lvt 6 1 2.30 3.35 1 0
    apply $D M2b pfet_01v8_lvt 6 1 -2.30 -3.35 0 1
    apply $D M1b pfet_01v8_lvt 6 1 2.30 -3.35 0 1
    apply $M m1 2.83 -6.35 3.06 6.35           ;# tails: outer strips joined
    apply $R m1 -3.06 -0.15 3.06 0.15          ;# tail bar between the rows
    # inp: pin, upper-left gate, down at x -0.75, across below the quad to the lower-right
    # gate; inn the mirror image, its crossing track 0.6 um higher
    apply $M m3 2.13 6.505 2.47 8.95           ;# pins
    apply $M m1 2.17 6.54 2.43 6.80            ;# upper gate contact pads for via1
    foreach s {-1 1} {
        apply $V1 [expr {$s*2.30}] 6.67
        apply $V2 [expr {$s*2.30}] 6.67
        apply $V2 [expr {$s*0.75}] 6.67
    }
    apply $M m2 0.565 6.52 2.485 6.82          ;# top tracks to the crossing verticals
    apply $M m3 0.58 -8.035 0.92 6.835         ;# crossing verticals, both to the lower track
    apply $M m1 2.15 -8.01 2.45 -6.555         ;# lower gate contacts down to both tracks
    apply $R m2 -0.935 -8.00 2.485 -7.70       ;# inp track
    apply $R m2 -2.485 -7.40 0.935 -7.10       ;# inn track
    apply $V2 -0.75 -7.85
    apply $V1 2.30 -7.85
    apply $V2 0.75 -7.25
    apply $V1 -2.30 -7.25
    # drains: x1 (upper-left, lower-right) and x2 cross on met2 inside the upper row and
    # drop on met3 at x -/+1.655; x2's met3 is drawn up to x1's track so both are alike
    apply $R m2 -1.84 4.70 1.84 5.00           ;# x1
    apply $R m2 -1.84 4.10 1.84 4.40           ;# x2
    apply $V1 -1.655 4.85
    apply $V2 1.655 4.85
    apply $V1 1.655 4.25
    apply $V2 -1.655 4.25
    apply $M m3 1.485 -12.17 1.825 5.035
    foreach s {-1 1} {                         ;# onto the lower drains and M3/M4 sources
        foreach y {-3.35 -8.90} {
            apply $V1 [expr {$s*1.655}] $y
            apply $V2 [expr {$s*1.655}] $y
        }
    }

    # ---- M3/M4 over M5/M6 (gates joined by poly), resets M7..M10 --------------------
    apply $D M3 pfet_01v8 2 0.15 1.875 -9.30 0 0
    apply $D M4 pfet_01v8 2 0.15 -1.875 -9.30 0 0
    apply $D M5 nfet_01v8 1 0.15 1.875 -12.25 0 0
    apply $D M6 nfet_01v8 1 0.15 -1.875 -12.25 0 0
    apply $D M7 nfet_01v8 0.5 0.15 2.875 -12.00 1 0
    apply $D M8 nfet_01v8 0.5 0.15 -2.875 -12.00 1 0
    apply $D M9 nfet_01v8 0.5 0.15 0.85 -12.00 1 0
    apply $D M10 nfet_01v8 0.5 0.15 -0.85 -12.00 1 0
    apply $M poly 1.80 -11.75 1.95 -10.30
    apply $PC 1.875 -10.65                     ;# outn onto the M3/M5 gate
    apply $PC -1.875 -11.05                    ;# outp onto the M4/M6 gate
    apply $R m1 -2.02 -11.165 2.255 -10.935    ;# outp across
    apply $R m1 -2.255 -10.765 2.02 -10.535    ;# outn across
    # clkb to the reset gates: met1 outside the outp/outn tracks' span, met2 in the middle,
    # so that it runs along neither cross track (on met1 it coupled 0.4 fF more to outp)
    apply $M m1 2.73 -11.59 4.66 -11.36
    apply $R m2 -1.00 -11.635 1.00 -11.315
    # its mirror across the two cross tracks: a clkb strip as far above outn's track as the
    # bar is below outp's, joined by two verticals that cross both tracks alike (with the bar
    # alone clkb coupled 0.45 fF to outp and 0.33 fF to outn: about -0.15 LSB of offset)
    apply $R m2 -1.00 -10.385 1.00 -10.065
    apply $R m2 -1.00 -11.635 -0.72 -10.065
    apply $R m2 0.72 -11.635 1.00 -10.065
    apply $V1 -0.85 -10.225                    ;# met1 pads mirroring the bar's over outn
    apply $V1 0.85 -10.225
    apply $V1 -0.85 -11.475
    apply $V1 0.85 -11.475
    apply $V2 0 -11.475
    apply $R m3 -0.17 -14.665 0.17 -11.31      ;# clkb from MCN, on the centre line
    foreach s {-1 1} {
        # outp (right) / outn (left): M3 drain, M5 drain, the cross track, down on met3
        set x [expr {$s*2.095}]
        apply $V1 $x -9.70
        apply $V1 $x -12.25
        apply $V2 $x -12.70
        apply $R m2 [expr {$x-0.13}] -12.70 [expr {$x+0.13}] -9.70
        apply $R m3 [expr {$x-0.17}] -15.285 [expr {$x+0.17}] -12.535
        apply $V1 $x [expr {$s > 0 ? -11.05 : -10.65}]
        apply $R m1 [expr {$s*1.98}] -12.15 [expr {$s*2.77}] -11.85 ;# to M7/M8 drain
        # x1 / x2 to the M9/M10 drain
        apply $V1 [expr {$s*1.07}] -12.00
        apply $V2 [expr {$s*1.07}] -12.00
    }
    apply $M m3 0.90 -12.17 1.825 -11.83
    apply $M m1 1.54 -13.05 1.77 -12.75        ;# sources to vss
    apply $M m1 2.98 -13.05 3.21 -12.25
    apply $M m1 0.515 -13.05 0.745 -12.25

    # ---- NOR latch, buffers and clock inverter: NMOS under the vss rail, PMOS above the
    # bottom vdda rail, gates joined by poly through the gap, four met1 tracks in the gap
    foreach {nm pm x wn wp} {MLN1 MLP1 1.4 0.42 1 MLN2 MLP2 2.4 0.42 1 MB1N MB1P 3.4 0.5 1
                             MLN3 MLP3 -1.4 0.42 1 MLN4 MLP4 -2.4 0.42 1 MB3N MB3P -3.4 0.5 1
                             MB2N MB2P 4.4 1 2 MCN MCP -0.22 0.5 1} {
        apply $D $nm nfet_01v8 $wn 0.15 $x [expr {-14.75 + $wn/2.0}] 0 0
        apply $D $pm pfet_01v8 $wp 0.15 $x [expr {-16.75 - $wp/2.0}] 0 0
        apply $R poly [expr {$x-0.075}] -16.75 [expr {$x+0.075}] -14.75
    }
    # gate contacts: T1 -15.1 outp/outn/clk, T2 -15.5 q, T3 -15.9 qb, T4 -16.3 ob
    foreach {x y} {1.4 -15.1 -1.4 -15.1 -0.65 -15.1 -2.4 -15.5 3.4 -15.5
                   2.4 -15.9 -3.4 -15.9 4.4 -16.3} {
        apply $PC $x $y
    }
    apply $R poly -0.815 -15.265 -0.145 -14.935 ;# clk: the MCN/MCP gate jogs to its contact
    apply $R m1 1.255 -15.215 2.255 -14.985    ;# outp
    apply $R m1 -2.255 -15.215 -1.255 -14.985  ;# outn
    apply $R m1 -2.545 -15.615 3.545 -15.385   ;# q
    apply $R m1 -3.545 -16.015 2.545 -15.785   ;# qb
    apply $R m1 3.46 -16.415 4.545 -16.185     ;# ob
    foreach s {-1 1} {
        apply $V2 [expr {$s*2.095}] -15.10
        apply $V1 [expr {$s*2.095}] -15.10
    }
    apply $V1 -0.65 -15.10
    apply $V2 -0.65 -15.10
    apply $R m3 -0.82 -19.75 -0.48 -14.935     ;# clk pin
    # drains joined through the gap on met2: {x y ...} via1 places
    foreach st {{1.18 -14.54 -15.5} {2.62 -14.54 -15.5 -17.25}
                {-1.18 -14.54 -15.9} {-2.62 -14.54 -15.9 -17.25}
                {3.62 -14.50 -16.3 -17.25} {-3.62 -14.50 -17.25}
                {4.62 -14.25 -17.75} {0 -14.50 -17.25}} {
        set x [lindex $st 0]
        set ys [lrange $st 1 end]
        foreach y $ys {apply $V1 $x $y}
        apply $R m2 [expr {$x-0.13}] [lindex $ys end] [expr {$x+0.13}] [lindex $ys 0]
    }
    apply $V2 0 -14.50                         ;# clkb from the centre line
    apply $V2 4.62 -18.40                      ;# out down to its pin
    apply $R m2 4.49 -18.40 4.75 -17.75
    apply $R m3 4.45 -19.75 4.79 -18.235
    # sources to the rails, series PMOS joined
    foreach x {1.62 2.18 3.18 -1.62 -2.18 -3.18 -0.44} {
        apply $R m1 [expr {$x-0.115}] -14.40 [expr {$x+0.115}] -13.05
    }
    apply $R m1 4.065 -13.75 4.295 -13.05
    foreach x {1.18 3.18 -1.18 -3.18 -0.44} {
        apply $R m1 [expr {$x-0.115}] -19.05 [expr {$x+0.115}] -17.70
    }
    apply $R m1 4.065 -19.05 4.295 -18.70
    apply $M m1 1.505 -17.40 2.295 -17.10

    # ---- ports, in the schematic's order -----------------------------------------------
    set i 0
    foreach {name lay x1 y1 x2 y2} {
        inp m3 -2.47 8.60 -2.13 8.95   inn m3 2.13 8.60 2.47 8.95
        clk m3 -0.82 -19.75 -0.48 -19.40   out m3 4.45 -19.75 4.79 -19.40
        vdda m1 -5.55 8.10 5.55 8.60   vss m1 -5.00 -13.45 5.00 -13.05} {
        apply $R $lay $x1 $y1 $x2 $y2
        label $name c $lay
        port make [incr i]
    }
    select clear
    box values 0 0 0 0
}
