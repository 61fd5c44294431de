# sar5_array: the capacitor array of sar5 in Magic, drawn by draw_sar5_array.
#
# What it draws: 100 unit sky130_fd_pr__cap_mim_m3_1, W = L = 5 um (capm 5 x 5 um), on a
# 10 x 10 grid. The outer ring holds the 36 edge dummies (both plates on vss). The inner
# 8 x 8 holds the array (columns c0..c3, left of the vertical centre line x = 0) and the
# replica (right of it), drawn as the array's exact mirror image about x = 0: the right half
# is drawn, then copied flipped onto the left, so that top and ref, and each bit lane and
# its rb twin, are the same shapes mirrored. Only the labels differ.
#   - top plates (capm, contacted on met4): a 0.8 um met4 strap down each column, a met4
#     bus in the gap above the top row, and a met4 run down the centre gap to the bottom
#     edge; ref is its mirror image.
#   - bottom plates (met3): each unit's met3 reaches 1.66 um past its capm on the outer
#     side of its column (where the kit's cell also puts its via3/met4 bottom-plate tab),
#     into the gap where its bit's lane (met3, 0.4 um, vertical) runs down to the pin strip
#     below the bottom dummy row. No met3 runs under a met4 top-plate wire but each unit's
#     own 0.2 um plate margin under its own strap. In the strip one met2 bar a net joins
#     its lanes and its pin stub (met3) to the bottom edge; the replica's mirrored lanes,
#     bars and stubs are all rb, joined by one more met3 riser (4.8 um).
#   - vss: the dummies (bottom plate tied to top plate on met4, met4 across the dummy
#     ring) and a psubstrate tap ring (li, met1) around the array, tied by via stacks.
#
# Centroid map of the array half (top row first; c0 is the outer column, c3 is next to
# the centre line). Each bit is point-symmetric about the half's centre (+); b0 and bd
# are the two units diagonal to it. Down each column every bit comes as one run of rows,
# so each column's lanes never cross: a run's lane starts at its top unit, and a run
# lower down gets a lane nearer the column.
#          c0 c1 c2 c3
#     r7   b4 b3 b1 b4
#     r6   b4 b3 b2 b4
#     r5   b4 b3 b2 b4
#     r4   b4 b3 bd b4
#                 +
#     r3   b4 b0 b3 b4
#     r2   b4 b2 b3 b4
#     r1   b4 b2 b3 b4
#     r0   b4 b1 b3 b4
# The replica half is its mirror image (every unit on ref and rb).
#
# Every coordinate is a multiple of 0.005 um.
# Size: x -53.2 .. 53.2, y -16.9 .. 58.5 um (106.4 x 75.4 um), origin on the centre line
# at the height of the bottom row's capm centres; row pitch 6.6 um. The tap ring's p+ implant
# reaches 0.125 um past its met1, so the GDS box is 106.65 x 75.525 um (8054.7 um2).
# Pins, all at the bottom edge y = -16.9 (centre x; met3 stubs 0.4 um, met4 runs 0.8 um):
#   top  met4 x = -1.0            ref  met4 x = +1.0
#   b4 met3 x = -48.0   b3 -38.5   b2 -28.5   b1 -18.0   b0 -12.5   bd -5.0
#   rb met3 x = +28.5 (labelled; its other stubs reach the edge at +5.0 +12.5 +18.0
#                      +38.5 +48.0)
#   vss met1, the tap ring, labelled on its right side at x = +52.7, y = 0
#
# Usage: source this file in Magic (sky130A) and call draw_sar5_array; it leaves the cell
# sar5_array loaded and saved (writeall) as sar5_array.mag, beside the kit unit's cell, in the
# current folder.

proc draw_sar5_array {} {
    # array half, top row (r7) first, columns c0 (outer) .. c3 (centre)
    set map {
        "b4 b3 b1 b4"
        "b4 b3 b2 b4"
        "b4 b3 b2 b4"
        "b4 b3 bd b4"
        "b4 b0 b3 b4"
        "b4 b2 b3 b4"
        "b4 b2 b3 b4"
        "b4 b1 b3 b4"
    }
    set U 5.0          ;# capm side
    set ROW 6.6        ;# row pitch: capm gap 1.6 >= capm.11's 1.34 to the next plate's 0.2 margin
    set TOPGAP 3.0     ;# capm gap above r7: room for the 0.8 um met4 bus 0.9 um clear of met3
    set G4H 3.0        ;# centre line to the first capm: top/ref run at 0.6..1.4, 1.4 from met3
    set EXT 2.11       ;# capm edge to a gap's first lane: the kit's 1.66 met3 reach + 0.45 (met3.3d: 0.4 by a wide plate)
    set FAR 1.40       ;# last lane to the next column's capm: capm.11 asks 1.34
    set LW 0.4         ;# lane width; pitch 0.7 (0.3 space)
    set LP 0.7
    set pinx {bd 5.0 b0 12.5 b1 18.0 b2 28.5 b3 38.5 b4 48.0} ;# pin stubs, |x|, clear of every lane
    set XJ 25.5        ;# replica riser that joins the rb bars (no lane or stub at this x)
    set bars {b4 b3 b2 b1 b0 bd}   ;# met2 bars, top to bottom
    set R {{ly x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $ly
    }}
    set nu 0

    load sar5_array
    select top cell
    erase *
    drc off

    # --- lanes of each column, from the map (right-half frame: column k = 3 - c) ---
    # walking a column down, a bit's first unit opens its lane; lanes opened later sit
    # nearer the column, so each unit's stub reaches its own lane without crossing another
    set nl {}
    for {set c 0} {$c < 4} {incr c} {
        set intro {}
        for {set i 0} {$i < 8} {incr i} {
            set n [lindex [lindex $map $i] $c]
            if {[lsearch $intro $n] < 0} {lappend intro $n; dict set ltop $c $n [expr {7 - $i}]}
        }
        dict set lanes [expr {3 - $c}] [lreverse $intro]
        lappend nl [llength $intro]
    }
    # gap widths; the gaps each side of the array half's middle gap are equal (g0 = g2),
    # so that the half's columns are symmetric about its centre
    set nmax [expr {max([lindex $nl 3], [lindex $nl 1])}]
    set gw [list [expr {$EXT + $nmax*$LP - ($LP-$LW) + $FAR}] \
                 [expr {$EXT + [lindex $nl 1]*$LP - ($LP-$LW) + $FAR}] \
                 [expr {$EXT + $nmax*$LP - ($LP-$LW) + $FAR}] \
                 [expr {$EXT + [lindex $nl 0]*$LP - ($LP-$LW) + $FAR}]]
    set x [expr {$G4H + $U/2}]
    for {set k 0} {$k < 5} {incr k} {
        lappend cx $x
        if {$k < 4} {set x [expr {$x + $U + [lindex $gw $k]}]}
    }
    set yt [expr {7*$ROW + $U + $TOPGAP}]   ;# top dummy row
    set yb [expr {-$ROW}]                     ;# bottom dummy row

    # --- units: one magic::gencell instance each, capm centred at (x, y). The kit's cell
    # carries its bottom-plate contact (via3 to a met4 tab) on its +x side, 1.2 um clear of
    # capm; dummies get a met4 bridge from top plate to that tab, both on vss ---
    set unit {{x y dummy} {
        upvar R R nu nu
        incr nu
        box [format %.3fum [expr {$x - 2.7}]] [format %.3fum [expr {$y - 2.7}]] \
            [format %.3fum [expr {$x - 2.7}]] [format %.3fum [expr {$y - 2.7}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC$nu w 5 l 5
        if {$dummy} {apply $R m4 $x [expr {$y - 0.4}] [expr {$x + 4.14}] [expr {$y + 0.4}]}
    }}
    for {set k 0} {$k < 4} {incr k} {
        for {set r 0} {$r < 8} {incr r} {apply $unit [lindex $cx $k] [expr {$r*$ROW}] 0}
    }
    foreach k {0 1 2 3 4} {
        apply $unit [lindex $cx $k] $yt 1
        apply $unit [lindex $cx $k] $yb 1
    }
    for {set r 0} {$r < 8} {incr r} {apply $unit [lindex $cx 4] [expr {$r*$ROW}] 1}

    # --- bottom-plate stubs and lanes (met3) ---
    set ybar0 [expr {$yb - $U/2 - 1.5}]   ;# top of the first met2 bar: stubs 1.5 clear of capm (capm.11)
    foreach n $bars {dict set xs $n [list [dict get $pinx $n] $XJ]}
    for {set k 0} {$k < 4} {incr k} {
        set c [expr {3 - $k}]
        set x0 [expr {[lindex $cx $k] + $U/2 + $EXT}]
        set i 0
        foreach n [dict get $lanes $k] {
            set lx [expr {$x0 + $i*$LP}]
            dict lappend xs $n [expr {$lx + $LW/2}]
            set jb [lsearch $bars $n]
            set ytop [expr {[dict get $ltop $c $n]*$ROW + 0.3}]
            apply $R m3 $lx [expr {$ybar0 - 0.8*$jb - 0.4}] [expr {$lx + $LW}] $ytop
            incr i
        }
        for {set r 0} {$r < 8} {incr r} {
            set n [lindex [lindex $map [expr {7 - $r}]] $c]
            set i [lsearch [dict get $lanes $k] $n]
            apply $R m3 [expr {[lindex $cx $k] + 4.1}] [expr {$r*$ROW - 0.3}] \
                [expr {$x0 + $i*$LP + $LW}] [expr {$r*$ROW + 0.3}]
        }
    }
    # --- pin strip: one met2 bar a net, via2 to its lanes and its pin stub ---
    set ybot [expr {$ybar0 - 0.8*[llength $bars] - 1.5}]
    set jb 0
    foreach n $bars {
        set y1 [expr {$ybar0 - 0.8*$jb - 0.4}]
        set l [lsort -real [dict get $xs $n]]
        apply $R m2 [expr {[lindex $l 0] - 0.2}] $y1 [expr {[lindex $l end] + 0.2}] [expr {$y1 + 0.4}]
        foreach xv [dict get $xs $n] {
            if {$xv != $XJ} {
                apply $R via2 [expr {$xv - 0.15}] [expr {$y1 + 0.05}] [expr {$xv + 0.15}] [expr {$y1 + 0.35}]
            }
        }
        set px [dict get $pinx $n]
        apply $R m3 [expr {$px - 0.2}] $ybot [expr {$px + 0.2}] [expr {$y1 + 0.4}]
        incr jb
    }

    # --- top plates (met4): column straps, bus above r7, run down the centre gap ---
    set ybus [expr {7*$ROW + $U/2 + 1.1}]
    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $cx $k]
        apply $R m4 [expr {$x - 0.4}] [expr {-$U/2 - 0.8}] [expr {$x + 0.4}] [expr {$ybus + 0.8}]
    }
    apply $R m4 0.6 $ybus [expr {[lindex $cx 3] + 0.4}] [expr {$ybus + 0.8}]
    apply $R m4 0.6 $ybot 1.4 [expr {$ybus + 0.8}]

    # --- vss: met4 across the dummies, tap ring, via stacks ---
    set x4 [lindex $cx 4]
    apply $R m4 0 [expr {$yt - 0.4}] [expr {$x4 + 0.4}] [expr {$yt + 0.4}]
    apply $R m4 [expr {[lindex $cx 0] - 0.4}] [expr {$yb - 0.4}] [expr {$x4 + 0.4}] [expr {$yb + 0.4}]
    apply $R m4 [expr {$x4 - 0.4}] [expr {$yb - 0.4}] [expr {$x4 + 0.4}] [expr {$yt + 0.4}]
    set xr [expr {$x4 + $U/2 + 1.66 + 0.6}]          ;# ring inner edge, 0.6 from the dummies' met3
    set yrt [expr {$yt + $U/2 + 0.2 + 0.6}]          ;# ring, top side, inner edge
    set yrb [expr {$ybot + 0.5 + 1.0}]               ;# ring, bottom side, inner edge
    foreach {ly a b} {psd 0 1.0 li 0 1.0 m1 0 1.0 psc 0.15 0.45 mcon 0.55 0.85} {
        set e [expr {($ly eq "psc" || $ly eq "mcon") ? 1.2 : 0}]   ;# contacts stop short of corners
        apply $R $ly [expr {$xr + $a}] [expr {$yrb - 1.0 + $e}] [expr {$xr + $b}] [expr {$yrt + 1.0 - $e}]
        apply $R $ly 0 [expr {$yrt + $a}] [expr {$xr + 1.0 - $e}] [expr {$yrt + $b}]
        apply $R $ly 0 [expr {$yrb - $b}] [expr {$xr + 1.0 - $e}] [expr {$yrb - $a}]
    }
    set xs0 [expr {$xr + 0.3}]                       ;# stack centre, over the tap contacts
    foreach r {0 4 7} {
        set y [expr {$r*$ROW}]
        apply $R m4 [expr {$x4 + 3.66}] [expr {$y - 0.3}] [expr {$xs0 + 0.3}] [expr {$y + 0.3}]
        apply $R m3 [expr {$xs0 - 0.3}] [expr {$y - 1.0}] [expr {$xs0 + 0.3}] [expr {$y + 0.3}]
        apply $R m2 [expr {$xs0 - 0.3}] [expr {$y - 1.7}] [expr {$xs0 + 0.3}] [expr {$y - 0.4}]
        apply $R via3 [expr {$xs0 - 0.2}] [expr {$y - 0.2}] [expr {$xs0 + 0.2}] [expr {$y + 0.2}]
        apply $R via2 [expr {$xs0 - 0.15}] [expr {$y - 0.85}] [expr {$xs0 + 0.15}] [expr {$y - 0.55}]
        apply $R via1 [expr {$xs0 - 0.15}] [expr {$y - 1.55}] [expr {$xs0 + 0.15}] [expr {$y - 1.25}]
    }

    # --- mirror the right half onto the left: the array is the replica's mirror image ---
    set xmax [expr {$xr + 1.0}]
    box 0um [format %.3fum $ybot] [format %.3fum $xmax] [format %.3fum [expr {$yrt + 1.0}]]
    select area
    copy w [format %.3fum $xmax]
    sideways
    select clear
    # rb: the replica's bars joined by one riser; its pin stubs all reach the bottom edge
    set l [expr {[llength $bars] - 1}]
    apply $R m3 [expr {$XJ - 0.2}] [expr {$ybar0 - 0.8*$l - 0.4}] [expr {$XJ + 0.2}] $ybar0
    for {set j 0} {$j <= $l} {incr j} {
        set y1 [expr {$ybar0 - 0.8*$j - 0.4}]
        apply $R via2 [expr {$XJ - 0.15}] [expr {$y1 + 0.05}] [expr {$XJ + 0.15}] [expr {$y1 + 0.35}]
    }

    # --- ports, in the schematic's order ---
    set pin {{name ly x1 y1 x2 y2 idx} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name center $ly
        port make $idx
    }}
    apply $pin top m4 -1.4 $ybot -0.6 [expr {$ybot + 0.4}] 1
    apply $pin ref m4 0.6 $ybot 1.4 [expr {$ybot + 0.4}] 2
    set idx 3
    foreach n {b4 b3 b2 b1 b0 bd} {
        set px [dict get $pinx $n]
        apply $pin $n m3 [expr {-$px - 0.2}] $ybot [expr {-$px + 0.2}] [expr {$ybot + 0.4}] $idx
        incr idx
    }
    set px [dict get $pinx b2]
    apply $pin rb m3 [expr {$px - 0.2}] $ybot [expr {$px + 0.2}] [expr {$ybot + 0.4}] 9
    apply $pin vss m1 [expr {$xr + 0.2}] -0.2 [expr {$xr + 0.8}] 0.2 10

    select top cell
    drc on
    writeall force
}
