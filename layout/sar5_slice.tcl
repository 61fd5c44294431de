# sar5_slice: one bit's bottom-plate switch, drawn for weight wt (16, 8, 4, 2 or 1).
# draw_sar5_slice wt makes Magic cell sar5_slice_w<wt> with the devices of cells/sar5_slice.sch:
#   input switch  MSN nfet_01v8_lvt W=max(0.5, 0.5 wt) L=0.15, gate g (the bootstrap's output)
#   drivers       MDP pfet_01v8 (vrefp) W=1.0 wt, MDN nfet_01v8 (vrefn) W=0.5 wt, L=0.15
#   logic         trkb inverter MIP W=1, MIN W=0.5; NAND MAP1/MAP2, MAN2 (trkb, top) over MAN1
#                 (s), MAN3 (trk) from na to vss; NOR MOP1/MOP2/MON1/MON2; one finger each
# Fingers (count x width, um; LVS merges parallel fingers, so the widths sum to the schematic's):
#        MSN      MDN      MDP
#   16   4 x 2    4 x 2    8 x 2
#    8   2 x 2    2 x 2    4 x 2
#    4   1 x 2    1 x 2    2 x 2
#    2   1 x 1    1 x 1    1 x 2
#    1   1 x 0.5  1 x 0.5  1 x 1
# Size: 6.85 x 15.92 um for every weight (rows and buses at the same y in all of them, so the
#   slices abut in one row). The width is the logic's six columns and the corridor of the
#   straps' drops; every driver and switch fits under it, wt 16 too, now that the input switch
#   is one NMOS. The height lost the old PMOS switch's row: MDP alone, in 2 um fingers.
# Rows, bottom to top: vss rail (met1 0..0.48, p+ tap under it); met2 buses vrefn (0.70..1.00) and
#   vin (1.14..1.44); NMOS switch and driver (diffusion from 1.60, up to 3.60); bp (met2
#   4.10..4.40, local); g bus (met2 4.60..4.90); trk bus (met2 5.20..5.50); vss strap (met2
#   5.65..5.95, local); logic NMOS (from 6.40); channel with the s line (met2 7.82..8.12, local);
#   n-well from 8.20; logic PMOS (from 9.50); vdda strap (met2 10.65..10.95, local); bp (met2
#   11.52..11.82, local); MDP (diffusion from 12.30, up to 14.30); vrefp bus (met2 14.85..15.15);
#   vdda rail (met1 15.32..15.80, n+ tap under it).
# Logic columns (x, um; 1.04 pitch), NMOS | PMOS, left and right strips:
#   0.60 MIN  trkb vss  | MIP  trkb vdda   gate trk (tapped below, to the trk bus)
#   1.64 MAN3 vss  na   | -                gate trk (tapped below)
#   2.68 MAN1 na   vss  | MAP1 vdda pg     gate s
#   3.72 MAN2 na   pg   | MAP2 pg   vdda   gate trkb
#   4.76 MON1 vss  ng   | MOP1 vdda no     gate s
#   5.80 MON2 ng   vss  | MOP2 no   ng     gate trk (tapped below)
#   MAN3 has no PMOS beside it; na joins MAN3 and MAN1 by a met1 bar and MAN2 over MAN1 on met2.
# Pins: vss, vdda on their met1 rails; vin, vrefn, vrefp, g, trk on their met2 buses, full width,
#   which join by abutment; s on a met3 stub at the bottom edge, x 3.555..3.885; bp on met3 at
#   the top edge, x 1.835..2.165 (both the same in every weight). met3 also joins the two bp
#   lines (x 2.0). The vss and vdda straps reach their rails on met1 0.3 um inside the right edge.
# The slice's bus heights are in sar5_slice_y for the core, which joins the buses across its gap.

array set sar5_slice_y {vss 0.24 vrefn 0.85 vin 1.29 g 4.75 trk 5.35 vrefp 15.00 vdda 15.56
                        H 15.92 W 6.85 s 3.72 bp 2.00}

proc draw_sar5_slice {wt} {
    if {$wt ni {16 8 4 2 1}} { error "sar5_slice: no drawing for weight $wt (16, 8, 4, 2 or 1)" }
    set cell sar5_slice_w$wt
    load $cell -silent
    snap internal
    # um to Magic's internal units (5 nm): every figure below is on the 0.005 um grid
    set u {{v} {expr {int(round($v * 200))}}}
    set R {}
    set rect {{lay x0 y0 x1 y1} {upvar R R; lappend R $lay $x0 $y0 $x1 $y1}}
    # one via1 between a met1 line and a met2 line at (x, y): met1 extended along the strip
    set via1 {{x y} {upvar R R
        lappend R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        lappend R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        lappend R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]}}
    # one mcon at (x, y), its met1 widened along a vertical (v) or horizontal (h) line
    set mcon {{x y {dir v}} {upvar R R
        set a [expr {$dir eq "v" ? 0.115 : 0.145}]; set b [expr {$dir eq "v" ? 0.145 : 0.115}]
        lappend R li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        lappend R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        lappend R m1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]}}
    set via2 {{x y} {upvar R R
        lappend R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
        lappend R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        lappend R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]}}

    # ---- sizes, as cells/sar5_slice.sch: input switch 0.5 um per unit (R*C_k alike for every
    #      bit, 0.5 um at least), drivers PMOS 1 um and NMOS 0.5 um per unit (plate settling)
    set wMSN [expr {max(0.5, 0.5 * $wt)}]
    set wMDP [expr {1.0 * $wt}]; set wMDN [expr {0.5 * $wt}]
    # fingers at most 2 um, which keeps both device rows 2 um high; wt 16's 8 PMOS fingers still
    # fit under the logic's width. The count is the least power of 2 that does it, so that every
    # finger's width is on the grid; LVS merges the parallel fingers into the schematic's width
    set nfs {{w fmax} {set n 1; while {$w / $n > $fmax} {set n [expr {2 * $n}]}; return $n}}
    foreach {d w fmax} [list MSN $wMSN 2 MDN $wMDN 2 MDP $wMDP 2] {
        set NF($d) [apply $nfs $w $fmax]
        set FW($d) [expr {$w / $NF($d)}]
    }
    # a device's half width: one finger of length l, or nf at the generator's pitch
    set hwf {{nf l} {expr {$nf == 1 ? $l / 2 + 0.29 : $nf * ($l > 0.2 ? 0.32 : 0.24) + 0.145}}}

    # ---- fixed rows (y, um)
    set H 15.92
    set yNB0 1.60 ;  # NMOS switch and driver: diffusion bottom
    set yNL0 6.40 ;  # logic NMOS
    set yPL0 9.50 ;  # logic PMOS
    set yPB0 12.30;  # MDP: its gate bar and li (from 11.815) clear the pg band's mcon (to 11.35)
    set yVREFN 0.85; set yVIN 1.29; set yBPN 4.25; set yG 4.75; set yTRK 5.35; set yVSS 5.80
    set yS 7.97; set yTRKB 8.385; set yJOG 8.765; set yVDD 10.80; set yPG 11.235
    # MDP's drains come down to bp 0.16 um above the pg band; its sources go up to vrefp 0.70 um
    # above its 2 um fingers, past their poly contacts
    set yBPP 11.67; set yVREFP 15.00
    set yVDR [expr {$H - 0.36}] ;  # vdda rail's centre

    # ---- logic columns: one finger each, 1.04 um pitch (0.31 um between diffusions)
    set xl {0.60 1.64 2.68 3.72 4.76 5.80}
    lassign $xl x1 x2 x3 x4 x5 x6

    # ---- switch and driver places: MSN and MDP from x 0.30; MDN 0.27 um right of MSN and from
    #      2.20 at least, so that the two gate bars keep apart
    set devs {}
    # name model W nf L x_left y_bottom type
    lappend devs MSN nfet_01v8_lvt $FW(MSN) $NF(MSN) 0.15 0.30 $yNB0 n
    set xMDN [expr {max(0.30 + 2 * [apply $hwf $NF(MSN) 0.15] + 0.27, 2.20)}]
    lappend devs MDN nfet_01v8 $FW(MDN) $NF(MDN) 0.15 $xMDN $yNB0 n
    lappend devs MDP pfet_01v8 $FW(MDP) $NF(MDP) 0.15 0.30 $yPB0 p
    # the logic's six columns end at 6.165
    set right [expr {max($xMDN + 2 * [apply $hwf $NF(MDN) 0.15], 0.30 + 2 * [apply $hwf $NF(MDP) 0.15], 6.165)}]
    # corridor for the vss and vdda straps' drops to the rails, right of every device
    set xc [expr {round(($right + 0.385) * 200) / 200.0}]
    set W [expr {round(($xc + 0.30) * 200) / 200.0}]

    # ---- place the big devices; remember strips (x list), fingers, pads
    foreach {name model w nf l x0 y0 type} $devs {
        set g [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf m 1 \
            guard 0 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 full_metal 1]
        load $cell
        set p [expr {$nf == 1 ? 0 : ($l > 0.2 ? 0.64 : 0.48)}]
        set hw [apply $hwf $nf $l]
        set xcn [expr {$x0 + $hw}]
        set ycn [expr {$y0 + $w / 2}]
        getcell $g child 0 0 parent [apply $u $xcn] [apply $u $ycn]
        identify X$name
        set strips {}; set fings {}
        if {$nf == 1} {
            set d [expr {$l / 2 + 0.145}]
            set strips [list [expr {$xcn - $d}] [expr {$xcn + $d}]]
            set fings [list $xcn]
        } else {
            for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$xcn + ($k - $nf / 2.0) * $p}] }
            for {set k 0} {$k < $nf} {incr k} { lappend fings [expr {$xcn + ($k + 0.5 - $nf / 2.0) * $p}] }
        }
        set D($name,strips) $strips
        set D($name,fings) $fings
        set D($name,top) [expr {$y0 + $w}]
        set D($name,bot) $y0
        set D($name,hp) [expr {$l > 0.2 ? 0.175 : 0.165}]
    }

    # ---- gate bars: NMOS on top (toward the logic), PMOS at the bottom. Fingers of L = 0.15
    #      have their poly contacts alternately top and bottom, so a poly bar joins them all
    foreach name {MSN MDN MDP} {
        set f0 [lindex $D($name,fings) 0]; set f1 [lindex $D($name,fings) end]
        set hp $D($name,hp)
        if {[string index $name 2] eq "N"} {
            set t $D($name,top)
            if {[llength $D($name,fings)] > 1} {
                apply $rect poly [expr {$f0 - $hp}] [expr {$t + 0.11}] [expr {$f1 + $hp}] [expr {$t + 0.44}]
            }
            set D($name,ly0) [expr {$t + 0.19}]; set D($name,ly1) [expr {$t + 0.36}]
        } else {
            set b $D($name,bot)
            # the bar reaches the fingers' poly 0.13 below the diffusion (their contacts start at 0.155)
            if {[llength $D($name,fings)] > 1} {
                apply $rect poly [expr {$f0 - $hp}] [expr {$b - 0.485}] [expr {$f1 + $hp}] [expr {$b - 0.12}]
            }
            set D($name,ly0) [expr {$b - 0.405}]; set D($name,ly1) [expr {$b - 0.235}]
        }
        set D($name,lx0) [expr {$f0 - $hp}]; set D($name,lx1) [expr {$f1 + $hp}]
    }
    # gate taps: MSN (g) at its bar's middle, up to the g bus; MDN (ng) under the NOR's ng strip
    # (x 4.98), reached on met1; MDP (pg) under the NAND's pg strip (x 3.50), reached on met1
    set xt [expr {($D(MSN,lx0) + $D(MSN,lx1)) / 2}]
    set xng [expr {$x5 + 0.22}]
    set xpg [expr {$x4 - 0.22}]
    foreach {name x} [list MSN $xt MDN $xng MDP $xpg] {
        set lx0 [expr {min($D($name,lx0), $x - 0.085)}]
        set lx1 [expr {max($D($name,lx1), $x + 0.085)}]
        apply $rect li $lx0 $D($name,ly0) $lx1 $D($name,ly1)
    }
    # MSN: li up to the g bus (its mcon's met1 0.195 um above the bp vias' met1)
    apply $rect li [expr {$xt - 0.085}] $D(MSN,ly0) [expr {$xt + 0.085}] $yG
    apply $mcon $xt $yG
    apply $via1 $xt $yG
    # MDN: li up to an mcon under the ng strip's met1
    apply $rect li [expr {$xng - 0.085}] $D(MDN,ly0) [expr {$xng + 0.085}] 4.715
    apply $mcon $xng 4.715
    # MDP: li down to the pg met1 in the band at yPG
    apply $rect li [expr {$xpg - 0.085}] $yPG [expr {$xpg + 0.085}] $D(MDP,ly1)
    apply $mcon $xpg $yPG h

    # ---- source/drain strips to their met2 lines (the generator draws each on met1)
    # even strips (outer) are sources: MSN vin, MDN vrefn, MDP vrefp; odd strips bp
    foreach {name sline dline} [list MSN $yVIN $yBPN MDN $yVREFN $yBPN MDP $yVREFP $yBPP] {
        set k 0
        foreach x $D($name,strips) {
            set y [expr {$k % 2 == 0 ? $sline : $dline}]
            set ye [expr {$y < $D($name,bot) ? $D($name,bot) : $D($name,top)}]
            apply $rect m1 [expr {$x - 0.115}] [expr {min($y, $ye)}] [expr {$x + 0.115}] [expr {max($y, $ye)}]
            apply $via1 $x $y
            if {$k % 2 == 0} { lappend S($name) $x } else { lappend B($name) $x }
            incr k
        }
    }

    # ---- logic: one finger each; NMOS tops, PMOS bottoms face the channel
    # column: NMOS W, PMOS W (0: none); left/right strip nets
    set cols [list \
        1 0.5  1.0  {trkb vss} {trkb vdda} \
        2 0.42 0    {vss na}   {} \
        3 0.84 0.84 {na vss}   {vdda pg} \
        4 0.84 0.84 {na pg}    {pg vdda} \
        5 0.42 0.84 {vss ng}   {vdda no} \
        6 0.42 0.84 {ng vss}   {no ng} ]
    foreach {c wnl wpl nn pn} $cols {
        set x [lindex $xl [expr {$c - 1}]]
        set gn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $wnl l 0.15 nf 1 m 1 \
            guard 0 topc 1 botc 1 viagate 0 full_metal 1]
        load $cell
        getcell $gn child 0 0 parent [apply $u $x] [apply $u [expr {$yNL0 + $wnl / 2}]]
        identify XLN$c
        set NT($c) [expr {$yNL0 + $wnl}]
        if {$wpl > 0} {
            set gp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $wpl l 0.15 nf 1 m 1 \
                guard 0 topc 1 botc 1 viagate 0 full_metal 1]
            load $cell
            getcell $gp child 0 0 parent [apply $u $x] [apply $u [expr {$yPL0 + $wpl / 2}]]
            identify XLP$c
            set PT($c) [expr {$yPL0 + $wpl}]
            # gate: li from the NMOS top contact to the PMOS bottom contact
            apply $rect li [expr {$x - 0.085}] [expr {$NT($c) + 0.19}] [expr {$x + 0.085}] [expr {$yPL0 - 0.235}]
        }
        # power strips to the vss / vdda straps
        foreach side {0 1} sx {-0.22 0.22} {
            set xs [expr {$x + $sx}]
            if {[lindex $nn $side] eq "vss"} {
                apply $rect m1 [expr {$xs - 0.115}] $yVSS [expr {$xs + 0.115}] $yNL0
                apply $via1 $xs $yVSS
            }
            if {$wpl > 0 && [lindex $pn $side] eq "vdda"} {
                apply $rect m1 [expr {$xs - 0.115}] [expr {min($PT($c), $yVDD)}] [expr {$xs + 0.115}] [expr {max($PT($c), $yVDD)}]
                apply $via1 $xs $yVDD
            }
        }
    }
    # trk: bottom poly contacts of the inverter (column 1), MAN3 (column 2) and the NOR (column 6)
    # NMOS, tapped on the side away from their vss strip, down to the trk bus
    foreach x [list $x1 $x2 $x6] s {-1 1 -1} {
        set yc [expr {$yNL0 - 0.275}]
        set a [expr {$x + $s * 0.305}]; set b [expr {$x - $s * 0.165}]
        apply $rect li [expr {min($a, $b)}] [expr {$yc - 0.085}] [expr {max($a, $b)}] [expr {$yc + 0.085}]
        # mcon's met1 widened sideways, not up: the strip above is 0.16 away
        set a [expr {$x + $s * 0.305}]; set b [expr {$x + $s * 0.135}]
        apply $rect mcon [expr {min($a, $b)}] [expr {$yc - 0.085}] [expr {max($a, $b)}] [expr {$yc + 0.085}]
        set a [expr {$x + $s * 0.365}]; set b [expr {$x + $s * 0.075}]
        apply $rect m1 [expr {min($a, $b)}] [expr {$yc - 0.115}] [expr {max($a, $b)}] [expr {$yc + 0.115}]
        set a [expr {$x + $s * 0.335}]; set b [expr {$x + $s * 0.105}]
        apply $rect m1 [expr {min($a, $b)}] [expr {$yTRK - 0.16}] [expr {max($a, $b)}] [expr {$yc + 0.115}]
        apply $via1 [expr {$x + $s * 0.22}] $yTRK
    }
    # trkb: inverter outputs (column 1 left strips) joined through the channel; tap to the
    # NAND's trkb gate (column 4) on met1 at yTRKB, on an li stub left of its gate (its pg strip
    # runs up the channel on the right)
    apply $rect m1 [expr {$x1 - 0.335}] $yNL0 [expr {$x1 - 0.105}] $yPL0
    set xk [expr {$x4 - 0.20}]
    apply $rect m1 [expr {$x1 - 0.335}] [expr {$yTRKB - 0.115}] [expr {$xk + 0.145}] [expr {$yTRKB + 0.115}]
    apply $rect li [expr {$xk - 0.085}] [expr {$yTRKB - 0.085}] [expr {$x4 + 0.085}] [expr {$yTRKB + 0.085}]
    apply $mcon $xk $yTRKB h
    # na: MAN3 right and MAN1 left strips by a met1 bar inside the row; MAN2's left strip to
    # MAN1's on met2 over MAN1's vss strip. ng (NMOS 5 right, 6 left); pg (PMOS 3 right, 4
    # left) and no (PMOS 5 right, 6 left): short met1 bars inside the rows
    apply $rect m1 [expr {$x2 + 0.105}] [expr {$yNL0 + 0.095}] [expr {$x3 - 0.105}] [expr {$yNL0 + 0.325}]
    set yna [expr {$yNL0 + 0.42}]
    apply $via1 [expr {$x3 - 0.22}] $yna
    apply $via1 [expr {$x4 - 0.22}] $yna
    apply $rect m2 [expr {$x3 - 0.38}] [expr {$yna - 0.15}] [expr {$x4 - 0.06}] [expr {$yna + 0.15}]
    apply $rect m1 [expr {$x5 + 0.105}] [expr {$yNL0 + 0.095}] [expr {$x6 - 0.105}] [expr {$yNL0 + 0.325}]
    apply $rect m1 [expr {$x3 + 0.105}] [expr {$yPL0 + 0.25}] [expr {$x4 - 0.105}] [expr {$yPL0 + 0.48}]
    apply $rect m1 [expr {$x5 + 0.105}] [expr {$yPL0 + 0.25}] [expr {$x6 - 0.105}] [expr {$yPL0 + 0.48}]
    # pg: NMOS 4 right strip up the channel, over to PMOS 4 left strip; on up to the band at
    # yPG, where MDP's gate tap sits
    apply $rect m1 [expr {$x4 + 0.105}] $NT(4) [expr {$x4 + 0.335}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x4 - 0.335}] [expr {$yJOG - 0.115}] [expr {$x4 + 0.335}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x4 - 0.335}] [expr {$yJOG - 0.115}] [expr {$x4 - 0.105}] $yPL0
    apply $rect m1 [expr {$x4 - 0.335}] $PT(4) [expr {$x4 - 0.105}] [expr {$yPG + 0.115}]
    # ng: NMOS 6 left strip up the channel, over to PMOS 6 right strip; NMOS 5 right strip down
    # to MDN's gate tap
    apply $rect m1 [expr {$x6 - 0.335}] $NT(6) [expr {$x6 - 0.105}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x6 - 0.335}] [expr {$yJOG - 0.115}] [expr {$x6 + 0.335}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x6 + 0.105}] [expr {$yJOG - 0.115}] [expr {$x6 + 0.335}] $yPL0
    apply $rect m1 [expr {$xng - 0.115}] 4.715 [expr {$xng + 0.115}] $yNL0
    # s: taps on MAN1's (column 3) and the NOR's (column 5) gates, joined on met2 and brought
    # down to the bottom edge on met3 between them
    foreach x [list $x3 $x5] { apply $mcon $x $yS; apply $via1 $x $yS }
    apply $rect m2 [expr {$x3 - 0.16}] [expr {$yS - 0.15}] [expr {$x5 + 0.16}] [expr {$yS + 0.15}]
    set xsp $x4
    apply $via2 $xsp $yS
    apply $rect m3 [expr {$xsp - 0.165}] 0 [expr {$xsp + 0.165}] [expr {$yS + 0.165}]

    # ---- met2 lines
    apply $rect m2 0 0.70 $W 1.00 ;                   # vrefn bus
    apply $rect m2 0 1.14 $W 1.44 ;                   # vin bus
    apply $rect m2 0 [expr {$yG - 0.15}] $W [expr {$yG + 0.15}] ;       # g bus
    apply $rect m2 0 [expr {$yTRK - 0.15}] $W [expr {$yTRK + 0.15}] ;   # trk bus
    apply $rect m2 0 [expr {$yVREFP - 0.15}] $W [expr {$yVREFP + 0.15}] ;  # vrefp bus
    set xbp 2.00
    set bn [concat $B(MSN) $B(MDN) $xbp]
    apply $rect m2 [expr {[tcl::mathfunc::min {*}$bn] - 0.185}] [expr {$yBPN - 0.15}] [expr {[tcl::mathfunc::max {*}$bn] + 0.185}] [expr {$yBPN + 0.15}]
    set bp [concat $B(MDP) $xbp]
    apply $rect m2 [expr {[tcl::mathfunc::min {*}$bp] - 0.185}] [expr {$yBPP - 0.15}] [expr {[tcl::mathfunc::max {*}$bp] + 0.185}] [expr {$yBPP + 0.15}]
    apply $rect m2 0.60 [expr {$yVSS - 0.15}] [expr {$xc + 0.16}] [expr {$yVSS + 0.15}] ;  # vss strap
    apply $rect m2 0.60 [expr {$yVDD - 0.15}] [expr {$xc + 0.16}] [expr {$yVDD + 0.15}] ;  # vdda strap
    # straps down/up the corridor to the rails
    apply $rect m1 [expr {$xc - 0.115}] 0.24 [expr {$xc + 0.115}] $yVSS
    apply $via1 $xc $yVSS
    apply $rect m1 [expr {$xc - 0.115}] $yVDD [expr {$xc + 0.115}] $yVDR
    apply $via1 $xc $yVDD
    # met3: bp's two lines and its pin at the top edge
    apply $via2 $xbp $yBPN; apply $via2 $xbp $yBPP
    apply $rect m3 [expr {$xbp - 0.165}] [expr {$yBPN - 0.165}] [expr {$xbp + 0.165}] $H

    # ---- rails with their taps: p+ tap under vss, n+ tap under vdda in the n-well
    apply $rect m1 0 0 $W 0.48
    # p+ tap 0.135 inside the cell edges: its implant stays inside the cell, and abutted taps
    # keep 0.27 um apart
    apply $rect psd 0.135 0.125 [expr {$W - 0.135}] 0.415
    apply $rect psc 0.26 0.185 [expr {$W - 0.26}] 0.355
    apply $rect li 0.18 0.185 [expr {$W - 0.18}] 0.355
    apply $rect mcon 0.30 0.185 [expr {$W - 0.30}] 0.355
    apply $rect nwell 0 8.20 $W $H
    apply $rect m1 0 [expr {$yVDR - 0.24}] $W [expr {$yVDR + 0.24}]
    # n-well encloses the tap by 0.18
    apply $rect nsd 0.18 [expr {$yVDR - 0.145}] [expr {$W - 0.18}] [expr {$yVDR + 0.145}]
    apply $rect nsc 0.30 [expr {$yVDR - 0.085}] [expr {$W - 0.30}] [expr {$yVDR + 0.085}]
    apply $rect li 0.22 [expr {$yVDR - 0.085}] [expr {$W - 0.22}] [expr {$yVDR + 0.085}]
    apply $rect mcon 0.35 [expr {$yVDR - 0.085}] [expr {$W - 0.35}] [expr {$yVDR + 0.085}]

    foreach {lay x0 y0 x1 y1} $R {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        paint $lay
    }

    # ---- ports, in the schematic's order
    set n 0
    foreach {name lay x0 y0 x1 y1} [list \
        vin m2 0 1.14 $W 1.44  g m2 0 [expr {$yG - 0.15}] $W [expr {$yG + 0.15}] \
        trk m2 0 [expr {$yTRK - 0.15}] $W [expr {$yTRK + 0.15}] \
        s m3 [expr {$xsp - 0.165}] 0 [expr {$xsp + 0.165}] 0.33 \
        bp m3 [expr {$xbp - 0.165}] [expr {$H - 0.33}] [expr {$xbp + 0.165}] $H \
        vrefp m2 0 [expr {$yVREFP - 0.15}] $W [expr {$yVREFP + 0.15}]  vrefn m2 0 0.70 $W 1.00 \
        vdda m1 0 [expr {$yVDR - 0.24}] $W [expr {$yVDR + 0.24}]  vss m1 0 0 $W 0.48] {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        label $name c $lay
        port make [incr n]
    }
    box values 0 0 [apply $u $W] [apply $u $H]
    return $cell
}
