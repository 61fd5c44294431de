# sar5_boot: the input switches' bootstrap, drawn as in cells/sar5_boot.sch.
# draw_sar5_boot makes Magic cell sar5_boot: CB (cap_mim_m3_1 16 x 16 um, top plate ct, bottom
#   plate cb) on the left, its eleven MOS devices in a block on the right, one finger each:
#   NMOS MIN 0.5, MND 2, MNC 2, MC1 2, MXD 0.84, MXK 0.84 (nfet_01v8), MS 2 (nfet_01v8_lvt);
#   PMOS MIP 1 (n-well on vdda), MC2 2, MXU 0.42, MP 2 (pfet_01v8, n-well on ct); L = 0.15.
# Size: 30.00 x 17.00 um. The core places it below the slice row beside the comparator, the
#   replica's copy mirrored.
# The block (x from 20.00): vss rail (met1 0..0.48, p+ tap under it); five met2 tracks below the
#   NMOS row (y 0.85 in, 1.29 cb, 1.73 x, 2.17 g, 2.61 trkb) that the NMOS strips reach on met1;
#   the NMOS row (diffusion from 3.30), its gates tapped on li stubs beside their top contacts
#   and taken up on met1 to five channel tracks (6.00 vdda, 6.44 trkb, 6.88 trk, 7.32 g, 7.76 x)
#   that the PMOS gates reach from their bottom contacts; the PMOS row (diffusion from 8.40),
#   its strips up to five tracks (11.20 vdda, 11.64 trkb, 12.08 x, 12.52 g, 12.96 ct); the
#   n-well taps (met1 13.35..13.83), vdda over MIP's well and ct over the other.
#   Columns: NMOS at 0.90 + 1.30 k (MIN, MND, MNC, MC1, MXD, MXK, MS), PMOS half a pitch right
#   of them (MIP at 1.55; MC2, MXU, MP at 4.15, 5.45, 6.75). A gate's met1 runs 0.65 um right
#   of its column, which is the middle of the gap to the next column: 0.20 um from the strips
#   each side, and no NMOS gate line shares its x with a PMOS one.
#   MIP's n-well is 1.51 um from the ct well (nwell.2a 1.27): ct rises to in + vdda while
#   tracking and must not reach vdda's well. Both wells start at 7.90, where the kit's PMOS
#   cells start their own (0.5 um below the diffusion), so no notch opens between the
#   generators' wells (doc/failures.md F35).
#   met3 risers over the block join each net's tracks; those of the ports go on to the top edge.
# CB: flipped, so that the kit cell's bottom-plate contact (met4 tab) faces the cell's outer
#   edge and its top plate faces the block; cb leaves on a met3 tab of the plate (y 1.29) to a
#   via2 on the cb track, ct on met4 to a via3/via2 stack on the ct track 1.44 um from capm
#   (capm.11: unrelated met3 1.34 um from capm).
# Pins (met3 stubs at the top edge y = 17.00, x centre): vss 23.50, in 24.30, trk 25.10,
#   g 25.90, vdda 26.70; ports in the schematic's order in g trk vdda vss.

proc draw_sar5_boot {} {
    set cell sar5_boot
    load $cell -silent
    snap internal
    set u {{v} {expr {int(round($v * 200))}}}
    set R {}
    set rect {{lay x0 y0 x1 y1} {upvar R R; lappend R $lay $x0 $y0 $x1 $y1}}
    set via1 {{x y} {upvar R R
        lappend R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        lappend R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        lappend R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]}}
    set mcon {{x y {dir v}} {upvar R R
        set a [expr {$dir eq "v" ? 0.115 : 0.145}]; set b [expr {$dir eq "v" ? 0.145 : 0.115}]
        lappend R li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        lappend R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        lappend R m1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]}}
    # via2 onto a 0.30 um met2 track: its met2 pad kept inside the track's height
    set via2 {{x y} {upvar R R
        lappend R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
        lappend R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        lappend R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]}}

    set W 30.00; set H 17.00
    set XB 20.00                ;# the block's left edge
    set WB 10.00                ;# its width
    set yN0 3.30; set yP0 8.40
    # tracks (y) by net: below the NMOS row, channel, above the PMOS row
    array set TB {in 0.85 cb 1.29 x 1.73 g 2.17 trkb 2.61}
    array set TC {vdda 6.00 trkb 6.44 trk 6.88 g 7.32 x 7.76}
    array set TA {vdda 11.20 trkb 11.64 x 12.08 g 12.52 ct 12.96}
    set yTAP 13.59

    # ---- devices: name model W column-x row left-net right-net gate-net
    #      NMOS strips go down (to a track below, or to the vss rail); PMOS strips go up
    set devs [list \
        MIN nfet_01v8     0.5  0.90 n trkb vss  trk \
        MND nfet_01v8     2    2.20 n vss  y    trkb \
        MNC nfet_01v8     2    3.50 n y    g    vdda \
        MC1 nfet_01v8     2    4.80 n vss  cb   trkb \
        MXD nfet_01v8     0.84 6.10 n cb   x    g \
        MXK nfet_01v8     0.84 7.40 n x    cb   trk \
        MS  nfet_01v8_lvt 2    8.70 n cb   in   g \
        MIP pfet_01v8     1    1.55 p trkb vdda trk \
        MC2 pfet_01v8     2    4.15 p vdda ct   g \
        MXU pfet_01v8     0.42 5.45 p ct   x    g \
        MP  pfet_01v8     2    6.75 p ct   g    x ]
    # strips that only join their neighbour's by a met1 bar inside the row (y, MC2-MXU ct);
    # cb's two pairs (MC1-MXD, MXK-MS) and x (MXD-MXK) also take a bar, and one strip each
    # goes down to its track
    set bars {n MND MNC  n MC1 MXD  n MXD MXK  n MXK MS  p MC2 MXU}
    set skip {MND,r MNC,l MXD,l MXK,l MS,l MXU,l}
    set gates {}
    foreach {name model w bx row ln rn gn} $devs {
        set x [expr {$XB + $bx}]
        set g [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l 0.15 nf 1 m 1 \
            guard 0 topc 1 botc 1 viagate 0 full_metal 1]
        load $cell
        set y0 [expr {$row eq "n" ? $yN0 : $yP0}]
        getcell $g child 0 0 parent [apply $u $x] [apply $u [expr {$y0 + $w / 2.0}]]
        identify X$name
        set X($name) $x; set T($name) [expr {$y0 + $w}]
        # strips
        foreach side {l r} net [list $ln $rn] dx {-0.22 0.22} {
            if {"$name,$side" in $skip} continue
            set xs [expr {$x + $dx}]
            if {$row eq "n"} {
                if {$net eq "vss"} {
                    apply $rect m1 [expr {$xs - 0.115}] 0.24 [expr {$xs + 0.115}] $y0
                } else {
                    set yt $TB($net)
                    apply $rect m1 [expr {$xs - 0.115}] $yt [expr {$xs + 0.115}] $y0
                    apply $via1 $xs $yt
                }
            } else {
                set yt $TA($net)
                set ye $yt
                # MIP's vdda and MC2's ct strips go on up to their well taps
                if {($name eq "MIP" && $net eq "vdda") || ($name eq "MC2" && $net eq "ct")} { set ye $yTAP }
                apply $rect m1 [expr {$xs - 0.115}] $T($name) [expr {$xs + 0.115}] $ye
                apply $via1 $xs $yt
            }
        }
        # gate: li stub from the contact (NMOS top, PMOS bottom) to x + 0.65, mcon, met1 to
        # the channel track
        set xg [expr {$x + 0.65}]
        if {$row eq "n"} {
            set yc [expr {$T($name) + 0.275}]
            apply $rect li $x [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
            apply $mcon $xg $yc
            apply $rect m1 [expr {$xg - 0.115}] [expr {$yc - 0.145}] [expr {$xg + 0.115}] $TC($gn)
        } else {
            set yc [expr {$y0 - 0.32}]
            apply $rect li $x [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
            apply $mcon $xg $yc
            apply $rect m1 [expr {$xg - 0.115}] $TC($gn) [expr {$xg + 0.115}] [expr {$yc + 0.145}]
        }
        apply $via1 $xg $TC($gn)
    }
    foreach {row a b} $bars {
        # inside both rows' diffusion: 0.25 um above the lower edge (0.095 for a 0.42 um device)
        set y0 [expr {$row eq "n" ? $yN0 : $yP0}]
        set o [expr {($a eq "MC2") ? 0.095 : 0.25}]
        apply $rect m1 [expr {$X($a) + 0.105}] [expr {$y0 + $o}] [expr {$X($b) - 0.105}] [expr {$y0 + $o + 0.23}]
    }

    # ---- tracks (met2), across the block; cb's and ct's reach out to the capacitor
    foreach n [array names TB] { apply $rect m2 $XB [expr {$TB($n) - 0.15}] [expr {$XB + $WB}] [expr {$TB($n) + 0.15}] }
    foreach n [array names TC] { apply $rect m2 $XB [expr {$TC($n) - 0.15}] [expr {$XB + $WB}] [expr {$TC($n) + 0.15}] }
    foreach n [array names TA] { apply $rect m2 $XB [expr {$TA($n) - 0.15}] [expr {$XB + $WB}] [expr {$TA($n) + 0.15}] }

    # ---- risers (met3) over the block: x, the tracks they join, and whether they go on to the
    #      top edge as the net's pin
    set risers [list \
        vss  23.50 {} 1 \
        in   24.30 [list $TB(in)] 1 \
        trk  25.10 [list $TC(trk)] 1 \
        g    25.90 [list $TB(g) $TC(g) $TA(g)] 1 \
        vdda 26.70 [list $TC(vdda) $TA(vdda)] 1 \
        trkb 21.90 [list $TB(trkb) $TC(trkb) $TA(trkb)] 0 \
        x    28.30 [list $TB(x) $TC(x) $TA(x)] 0 ]
    foreach {n x ys pin} $risers {
        if {$n eq "vss"} {
            apply $via1 $x 0.24
            apply $via2 $x 0.24
            set ys 0.24
        } else {
            foreach y $ys { apply $via2 $x $y }
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [expr {$pin ? $H : [tcl::mathfunc::max {*}$ys] + 0.165}]
        apply $rect m3 [expr {$x - 0.165}] [expr {$y0 - 0.165}] [expr {$x + 0.165}] $y1
        set PX($n) $x
    }

    # ---- rails and taps: p+ tap under the vss rail; n+ taps in the two wells
    apply $rect m1 $XB 0 [expr {$XB + $WB}] 0.48
    apply $rect psd [expr {$XB + 0.135}] 0.125 [expr {$XB + $WB - 0.135}] 0.415
    apply $rect psc [expr {$XB + 0.26}] 0.185 [expr {$XB + $WB - 0.26}] 0.355
    apply $rect li [expr {$XB + 0.18}] 0.185 [expr {$XB + $WB - 0.18}] 0.355
    apply $rect mcon [expr {$XB + 0.30}] 0.185 [expr {$XB + $WB - 0.30}] 0.355
    # wells: MIP's on vdda (x 1.005..2.095 in the block), the others' on ct (3.605..7.295),
    # from the generators' well bottom (7.90) up past the taps
    foreach {x0 x1} {1.005 2.095 3.605 7.295} {
        set a [expr {$XB + $x0}]; set b [expr {$XB + $x1}]
        apply $rect nwell $a 7.90 $b 14.10
        apply $rect m1 [expr {$a + 0.045}] [expr {$yTAP - 0.24}] [expr {$b - 0.045}] [expr {$yTAP + 0.24}]
        apply $rect nsd [expr {$a + 0.18}] [expr {$yTAP - 0.145}] [expr {$b - 0.18}] [expr {$yTAP + 0.145}]
        apply $rect nsc [expr {$a + 0.30}] [expr {$yTAP - 0.085}] [expr {$b - 0.30}] [expr {$yTAP + 0.085}]
        apply $rect li [expr {$a + 0.22}] [expr {$yTAP - 0.085}] [expr {$b - 0.22}] [expr {$yTAP + 0.085}]
        apply $rect mcon [expr {$a + 0.35}] [expr {$yTAP - 0.085}] [expr {$b - 0.35}] [expr {$yTAP + 0.085}]
    }

    # ---- CB: the kit cell flipped, its met3 plate x 0.30..18.16, y 0.30..16.70 (capm
    #      1.96..17.96, top plate's met4 2.155..17.765)
    set gc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
    load $cell
    getcell $gc child 0 0 parent [apply $u 9.23] [apply $u 8.50] h
    identify XCB
    # cb: a met3 tab of the plate to a via2 on the cb track
    apply $rect m3 18.10 [expr {$TB(cb) - 0.25}] 19.05 [expr {$TB(cb) + 0.25}]
    apply $rect via2 18.65 [expr {$TB(cb) - 0.14}] 18.93 [expr {$TB(cb) + 0.14}]
    apply $rect m2 18.55 [expr {$TB(cb) - 0.15}] $XB [expr {$TB(cb) + 0.15}]
    # ct: met4 from the top plate to a via3 over a via2 on the ct track
    set y $TA(ct)
    apply $rect m4 17.60 [expr {$y - 0.30}] 20.00 [expr {$y + 0.30}]
    apply $rect via3 19.50 [expr {$y - 0.20}] 19.90 [expr {$y + 0.20}]
    apply $rect m3 19.40 [expr {$y - 0.30}] 20.00 [expr {$y + 0.30}]
    apply $rect via2 19.56 [expr {$y - 0.14}] 19.84 [expr {$y + 0.14}]
    apply $rect m2 19.45 [expr {$y - 0.15}] $XB [expr {$y + 0.15}]

    foreach {lay x0 y0 x1 y1} $R {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        paint $lay
    }

    # ---- ports, in the schematic's order
    set n 0
    foreach name {in g trk vdda vss} {
        set x $PX($name)
        box values [apply $u [expr {$x - 0.165}]] [apply $u [expr {$H - 0.33}]] [apply $u [expr {$x + 0.165}]] [apply $u $H]
        label $name c m3
        port make [incr n]
    }
    # the capacitor's plates labelled (no ports), so that the extraction names them: a bench
    # can then set them by name (the sleep bench's discharged start, design review R17)
    foreach name {cb ct} y [list $TB(cb) $TA(ct)] {
        box values [apply $u [expr {$XB + $WB - 0.40}]] [apply $u [expr {$y - 0.10}]] [apply $u [expr {$XB + $WB - 0.20}]] [apply $u [expr {$y + 0.10}]]
        label $name c m2
    }
    box values 0 0 [apply $u $W] [apply $u $H]
    return $cell
}
