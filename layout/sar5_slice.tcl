# sar5_slice: one bit's bottom-plate switch, drawn for weight wt (16, 8, 4, 2 or 1).
# draw_sar5_slice wt makes Magic cell sar5_slice_w<wt> with the devices of cells/sar5_slice.sch:
#   input TG  MSN nfet_01v8_lvt W=1.0 wt L=0.15, MSP pfet_01v8_lvt W=2.0 wt L=0.35
#   driver    MDP pfet_01v8 (vrefp) W=1.0 wt, MDN nfet_01v8 (vrefn) W=0.5 wt, L=0.15
#   logic     trkb inverter MIP W=max(1, wt/8), MIN W=max(0.5, wt/16); NAND MAN1/MAN2/MAP1/MAP2
#             (pg) and NOR MON1/MON2/MOP1/MOP2 (ng) as drawn, one finger each
# Fingers (count x width, um; LVS merges parallel fingers, so the widths sum to the schematic's):
#        MSN     MDN      MSP     MDP     MIN  MIP
#   16   8 x 2   4 x 2    8 x 4   4 x 4   1    2
#    8   4 x 2   2 x 2    4 x 4   2 x 4   0.5  1
#    4   2 x 2   1 x 2    2 x 4   1 x 4   0.5  1
#    2   1 x 2   1 x 1    1 x 4   1 x 2   0.5  1
#    1   1 x 1   1 x 0.5  1 x 2   1 x 1   0.5  1
# Size: height 18.70 um for every weight (rows and buses at the same y in all of them, so the
#   slices abut in one row); width 8.875 um for wt 16 and 5.81 um for wt 8..1 (the logic's five
#   columns), so the six bit slices 16, 8, 4, 2, 1, 1 take 37.925 um together.
# Rows, bottom to top: vss rail (met1 0..0.48, p+ tap under it); met2 buses vrefn (0.70..1.00) and
#   vin (1.14..1.44); NMOS TG and driver (diffusion from 1.60, up to 3.60); bp (met2 4.10..4.40,
#   local); trk bus (met2 5.00..5.30); vss strap (met2 5.45..5.75, local); logic NMOS (from 6.20);
#   channel with the s line (met2 7.62..7.92, local); n-well from 8.00; logic PMOS (from 9.30, up
#   to 11.30 for wt 16's MIP); vdda strap (met2 10.45..10.75, local); bp (met2 11.72..12.02,
#   local); PMOS TG and driver (diffusion from 12.50, up to 16.50); vin (met2 17.15..17.45,
#   local); vrefp bus (met2 17.59..17.89); vdda rail (met1 18.10..18.58, n+ tap under it).
# Pins: vss, vdda on their met1 rails; vin, vrefn, vrefp, trk on their met2 buses, full width, which
#   join by abutment; s on a met3 stub at the bottom edge, x 3.035..3.365; bp on met3 at the top
#   edge, x 1.835..2.165 (both the same in every weight). met3 also joins the two vin lines
#   (x 0.9) and the two bp lines (x 2.0). The vss and vdda straps reach their rails on met1 0.3 um
#   inside the right edge.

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

    # ---- sizes, as cells/sar5_slice.sch: input TG NMOS 1 um and PMOS 2 um per unit (its lag
    #      spread), drivers PMOS 1 um and NMOS 0.5 um per unit (plate settling), local trkb
    #      inverter wt/8 and wt/16 (it drives MSP's gate), at least 1 and 0.5 um
    set wMSN [expr {1.0 * $wt}]; set wMSP [expr {2.0 * $wt}]
    set wMDP [expr {1.0 * $wt}]; set wMDN [expr {0.5 * $wt}]
    set wMIP [expr {max(1.0, $wt / 8.0)}]; set wMIN [expr {max(0.5, $wt / 16.0)}]
    # fingers: NMOS at most 2 um, which keeps the NMOS row 2 um high (at wt 16 it is still
    # narrower than the PMOS row); PMOS at most 4 um, which keeps wt 16 at 8.875 um wide (2 um
    # fingers took about 15.9 um). The count is the least power of 2 that does it, so that every
    # finger's width is on the grid; LVS merges the parallel fingers into the schematic's width
    set nfs {{w fmax} {set n 1; while {$w / $n > $fmax} {set n [expr {2 * $n}]}; return $n}}
    foreach {d w fmax} [list MSN $wMSN 2 MDN $wMDN 2 MSP $wMSP 4 MDP $wMDP 4] {
        set NF($d) [apply $nfs $w $fmax]
        set FW($d) [expr {$w / $NF($d)}]
    }
    # a device's half width: one finger of length l, or nf at the generator's pitch
    set hwf {{nf l} {expr {$nf == 1 ? $l / 2 + 0.29 : $nf * ($l > 0.2 ? 0.32 : 0.24) + 0.145}}}

    # ---- fixed rows (y, um)
    set H 18.70 ;    # 16.30 for 2 um PMOS fingers and a 1 um MIP; 2.0 um more for 4 um
    #                  fingers, 0.40 um more for wt 16's 2 um MIP
    set yNB0 1.60 ;  # NMOS TG and driver: diffusion bottom
    set yNL0 6.20 ;  # logic NMOS
    set yPL0 9.30 ;  # logic PMOS
    set yPB0 12.50;  # PMOS TG and driver: 1.20 um above MIP's 2 um (wt 16), whose strips and
    #                  gate contact keep their spacing to the bp vias and the TG's gate poly
    set yVREFN 0.85; set yVIN 1.29; set yBPN 4.25; set yTRK 5.15; set yVSS 5.60
    set yS 7.77; set yTRKB 8.185; set yJOG 8.565; set yVDD 10.60; set yPG 11.035
    # the PMOS fingers end at 16.50 at most (4 um); their vin line 0.80 um above that
    set yBPP 11.87; set yVINP 17.30; set yVREFP 17.74
    set yVDR [expr {$H - 0.36}] ;  # vdda rail's centre

    # ---- logic columns: one finger each, 1.04 um pitch (0.31 um between diffusions)
    set xl {0.60 1.64 2.68 3.72 4.76}
    lassign $xl x1 x2 x3 x4 x5

    # ---- TG and driver places: MSN, MSP from x 0.30; MDN 0.27 um right of MSN and from 2.20 at
    #      least, so that MSN's gate tap (trk, at x 1.90 or on its gate bar) and MDN's (ng, at x
    #      3.94 or its bar's left end) stay apart; MDP likewise right of MSP and from 2.25 at
    #      least, right of MSP's gate tap (trkb, x 1.64)
    set devs {}
    # name model W nf L x_left y_bottom type
    lappend devs MSN nfet_01v8_lvt $FW(MSN) $NF(MSN) 0.15 0.30 $yNB0 n
    set xMDN [expr {max(0.30 + 2 * [apply $hwf $NF(MSN) 0.15] + 0.27, 2.20)}]
    lappend devs MDN nfet_01v8 $FW(MDN) $NF(MDN) 0.15 $xMDN $yNB0 n
    lappend devs MSP pfet_01v8_lvt $FW(MSP) $NF(MSP) 0.35 0.30 $yPB0 p
    set xMDP [expr {max(0.30 + 2 * [apply $hwf $NF(MSP) 0.35] + 0.27, 2.25)}]
    lappend devs MDP pfet_01v8 $FW(MDP) $NF(MDP) 0.15 $xMDP $yPB0 p
    # the logic's five columns end at 5.125
    set right [expr {max($xMDN + 2 * [apply $hwf $NF(MDN) 0.15], $xMDP + 2 * [apply $hwf $NF(MDP) 0.15], 5.125)}]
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
    foreach name {MSN MDN MSP MDP} {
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
            if {[llength $D($name,fings)] > 1 && $name eq "MDP"} {
                apply $rect poly [expr {$f0 - $hp}] [expr {$b - 0.485}] [expr {$f1 + $hp}] [expr {$b - 0.12}]
            }
            set D($name,ly0) [expr {$b - 0.405}]; set D($name,ly1) [expr {$b - 0.235}]
        }
        set D($name,lx0) [expr {$f0 - $hp}]; set D($name,lx1) [expr {$f1 + $hp}]
    }
    # gate taps: MSN (trk) on the trk bus at x 1.90 or its bar's right end; MDN (ng) at x 3.94,
    # under the logic's ng strip, or at its bar's left end where MSN's bar reaches under the
    # strip (wt 16), reached on met1; MSP (trkb) at x 1.64 under the NAND's trkb gate; MDP (pg)
    # at its bar's left end, reached from the NAND's pg strip on met1
    # (at most 3.10: its via's met1 keeps 0.14 um from column 4's vss via at x 3.50)
    set xt [expr {max(1.90, min($D(MSN,lx1) - 0.09, 3.10))}]
    set xng [expr {$x4 + 0.22}]
    set xngt [expr {max($xng, $D(MDN,lx0) + 0.085)}]
    set xpg [expr {max($x3 - 0.22, $D(MDP,lx0) + 0.085)}]
    set taps [list MSN $xt MDN $xngt MSP $x2 MDP $xpg]
    foreach {name x} $taps {
        set lx0 [expr {min($D($name,lx0), $x - 0.085)}]
        set lx1 [expr {max($D($name,lx1), $x + 0.085)}]
        apply $rect li $lx0 $D($name,ly0) $lx1 $D($name,ly1)
    }
    # MSN: li up to the trk bus
    apply $rect li [expr {$xt - 0.085}] $D(MSN,ly0) [expr {$xt + 0.085}] $yTRK
    apply $mcon $xt $yTRK
    apply $via1 $xt $yTRK
    # MDN: li up to an mcon under the ng strip's met1, or at its bar's end and met1 across to it
    #      at the same height (0.16 um below the trk bus's vias, 0.19 above the bp line's)
    apply $rect li [expr {$xngt - 0.085}] $D(MDN,ly0) [expr {$xngt + 0.085}] 4.715
    if {$xngt > $xng} {
        apply $mcon $xngt 4.715 h
        apply $rect m1 [expr {$xng - 0.115}] 4.60 [expr {$xngt + 0.145}] 4.83
    } else {
        apply $mcon $xng 4.715
    }
    # MSP: li up from the NAND's trkb gate (its PMOS top poly contact), drawn with the logic below
    # MDP: li down to the pg met1 in the band at 10.92..11.15
    apply $rect li [expr {$xpg - 0.085}] $yPG [expr {$xpg + 0.085}] $D(MDP,ly1)
    apply $mcon $xpg $yPG h

    # ---- source/drain strips to their met2 lines (the generator draws each on met1)
    # even strips (outer) are sources: MSN vin, MDN vrefn, MSP vin, MDP vrefp; odd strips bp
    foreach {name sline dline} [list MSN $yVIN $yBPN MDN $yVREFN $yBPN MSP $yVINP $yBPP MDP $yVREFP $yBPP] {
        set k 0
        foreach x $D($name,strips) {
            set y [expr {$k % 2 == 0 ? $sline : $dline}]
            set ye [expr {$y < $D($name,bot) ? $D($name,bot) : $D($name,top)}]
            apply $rect m1 [expr {$x - 0.115}] [expr {min($y, $ye)}] [expr {$x + 0.115}] [expr {max($y, $ye)}]
            apply $via1 $x $y
            lappend L($name,$k) $x
            if {$k % 2 == 0} { lappend S($name) $x } else { lappend B($name) $x }
            incr k
        }
    }

    # ---- logic: one finger each; NMOS tops, PMOS bottoms face the channel
    # column: NMOS model W, PMOS W; left/right strip nets
    # (column 1, the trkb inverter, scales with wt: up to 1 um of MIN in the channel and 2 um
    # of MIP, whose strips end 0.41 um below the PMOS TG's bp vias, wt 16)
    set cols [list \
        1 $wMIN $wMIP {trkb vss} {trkb vdda} \
        2 0.84 0.84 {vss na}   {vdda pg} \
        3 0.84 0.84 {na pg}    {pg vdda} \
        4 0.42 0.84 {vss ng}   {vdda no} \
        5 0.42 0.84 {ng vss}   {no ng} ]
    foreach {c wnl wpl nn pn} $cols {
        set x [lindex $xl [expr {$c - 1}]]
        set gn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $wnl l 0.15 nf 1 m 1 \
            guard 0 topc 1 botc 1 viagate 0 full_metal 1]
        set gp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $wpl l 0.15 nf 1 m 1 \
            guard 0 topc 1 botc 1 viagate 0 full_metal 1]
        load $cell
        getcell $gn child 0 0 parent [apply $u $x] [apply $u [expr {$yNL0 + $wnl / 2}]]
        identify XLN$c
        getcell $gp child 0 0 parent [apply $u $x] [apply $u [expr {$yPL0 + $wpl / 2}]]
        identify XLP$c
        set NT($c) [expr {$yNL0 + $wnl}]
        set PT($c) [expr {$yPL0 + $wpl}]
        # gate: li from the NMOS top contact to the PMOS bottom contact
        apply $rect li [expr {$x - 0.085}] [expr {$NT($c) + 0.19}] [expr {$x + 0.085}] [expr {$yPL0 - 0.235}]
        # power strips to the vss / vdda straps
        foreach side {0 1} sx {-0.22 0.22} {
            set xs [expr {$x + $sx}]
            if {[lindex $nn $side] eq "vss"} {
                apply $rect m1 [expr {$xs - 0.115}] $yVSS [expr {$xs + 0.115}] $yNL0
                apply $via1 $xs $yVSS
            }
            if {[lindex $pn $side] eq "vdda"} {
                apply $rect m1 [expr {$xs - 0.115}] [expr {min($PT($c), $yVDD)}] [expr {$xs + 0.115}] [expr {max($PT($c), $yVDD)}]
                apply $via1 $xs $yVDD
            }
        }
    }
    # trk: bottom poly contacts of the inverter (column 1) and NOR (column 5) NMOS, tapped on
    # the side away from their vss strip, down to the trk bus
    foreach x [list $x1 $x5] {
        set yc [expr {$yNL0 - 0.275}]
        apply $rect li [expr {$x - 0.305}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
        # mcon's met1 widened sideways, not up: the strip above is 0.16 away
        apply $rect li [expr {$x - 0.305}] [expr {$yc - 0.085}] [expr {$x - 0.135}] [expr {$yc + 0.085}]
        apply $rect mcon [expr {$x - 0.305}] [expr {$yc - 0.085}] [expr {$x - 0.135}] [expr {$yc + 0.085}]
        apply $rect m1 [expr {$x - 0.365}] [expr {$yc - 0.115}] [expr {$x - 0.075}] [expr {$yc + 0.115}]
        apply $rect m1 [expr {$x - 0.335}] [expr {$yTRK - 0.16}] [expr {$x - 0.105}] [expr {$yc + 0.115}]
        apply $via1 [expr {$x - 0.22}] $yTRK
    }
    # trkb: inverter outputs (column 1 left strips) joined through the channel; tap to the
    # NAND's trkb gate (column 2) on met1 at yTRKB
    apply $rect m1 [expr {$x1 - 0.335}] $yNL0 [expr {$x1 - 0.105}] $yPL0
    apply $rect m1 [expr {$x1 - 0.335}] [expr {$yTRKB - 0.115}] [expr {$x2 + 0.115}] [expr {$yTRKB + 0.115}]
    apply $mcon $x2 $yTRKB h
    # MSP's gate: li up from column 2's PMOS top contact to MSP's bottom li bar
    apply $rect li [expr {$x2 - 0.085}] [expr {$PT(2) + 0.235}] [expr {$x2 + 0.085}] $D(MSP,ly1)
    # na (NMOS 2 right, 3 left) and ng (NMOS 4 right, 5 left); pg (PMOS 2 right, 3 left) and
    # no (PMOS 4 right, 5 left): short met1 bars inside the rows
    apply $rect m1 [expr {$x2 + 0.105}] [expr {$yNL0 + 0.25}] [expr {$x3 - 0.105}] [expr {$yNL0 + 0.48}]
    apply $rect m1 [expr {$x4 + 0.105}] [expr {$yNL0 + 0.095}] [expr {$x5 - 0.105}] [expr {$yNL0 + 0.325}]
    apply $rect m1 [expr {$x2 + 0.105}] [expr {$yPL0 + 0.25}] [expr {$x3 - 0.105}] [expr {$yPL0 + 0.48}]
    apply $rect m1 [expr {$x4 + 0.105}] [expr {$yPL0 + 0.25}] [expr {$x5 - 0.105}] [expr {$yPL0 + 0.48}]
    # pg: NMOS 3 right strip up the channel, over to PMOS 3 left strip; on up to the band at
    # yPG and across to MDP's gate tap
    apply $rect m1 [expr {$x3 + 0.105}] $NT(3) [expr {$x3 + 0.335}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x3 - 0.335}] [expr {$yJOG - 0.115}] [expr {$x3 + 0.335}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x3 - 0.335}] [expr {$yJOG - 0.115}] [expr {$x3 - 0.105}] $yPL0
    apply $rect m1 [expr {$x3 - 0.335}] $PT(3) [expr {$x3 - 0.105}] [expr {$yPG + 0.115}]
    apply $rect m1 [expr {$x3 - 0.335}] [expr {$yPG - 0.115}] [expr {$xpg + 0.115}] [expr {$yPG + 0.115}]
    # ng: NMOS 5 left strip up the channel, over to PMOS 5 right strip; NMOS 4 right strip down
    # to MDN's gate tap
    apply $rect m1 [expr {$x5 - 0.335}] $NT(5) [expr {$x5 - 0.105}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x5 - 0.335}] [expr {$yJOG - 0.115}] [expr {$x5 + 0.335}] [expr {$yJOG + 0.115}]
    apply $rect m1 [expr {$x5 + 0.105}] [expr {$yJOG - 0.115}] [expr {$x5 + 0.335}] $yPL0
    apply $rect m1 [expr {$xng - 0.115}] 4.715 [expr {$xng + 0.115}] $yNL0
    # s: taps on the NAND's (column 3, offset left of the pg strip) and NOR's (column 4) gates,
    # joined on met2 and brought down to the bottom edge on met3
    set xs3 [expr {$x3 - 0.20}]
    apply $rect li [expr {$xs3 - 0.085}] [expr {$yS - 0.085}] [expr {$x3 + 0.085}] [expr {$yS + 0.085}]
    foreach x [list $xs3 $x4] { apply $mcon $x $yS; apply $via1 $x $yS }
    apply $rect m2 [expr {$xs3 - 0.16}] [expr {$yS - 0.15}] [expr {$x4 + 0.16}] [expr {$yS + 0.15}]
    set xsp 3.20
    apply $via2 $xsp $yS
    apply $rect m3 [expr {$xsp - 0.165}] 0 [expr {$xsp + 0.165}] [expr {$yS + 0.165}]

    # ---- met2 lines
    apply $rect m2 0 0.70 $W 1.00 ;                   # vrefn bus
    apply $rect m2 0 1.14 $W 1.44 ;                   # vin bus
    apply $rect m2 0 5.00 $W 5.30 ;                   # trk bus
    apply $rect m2 0 [expr {$yVREFP - 0.15}] $W [expr {$yVREFP + 0.15}] ;  # vrefp bus
    set xbp 2.00; set xvin 0.90
    set bn [concat $B(MSN) $B(MDN) $xbp]
    apply $rect m2 [expr {[tcl::mathfunc::min {*}$bn] - 0.185}] [expr {$yBPN - 0.15}] [expr {[tcl::mathfunc::max {*}$bn] + 0.185}] [expr {$yBPN + 0.15}]
    set bp [concat $B(MSP) $B(MDP) $xbp]
    apply $rect m2 [expr {[tcl::mathfunc::min {*}$bp] - 0.185}] [expr {$yBPP - 0.15}] [expr {[tcl::mathfunc::max {*}$bp] + 0.185}] [expr {$yBPP + 0.15}]
    set vp [concat $S(MSP) $xvin]
    apply $rect m2 [expr {[tcl::mathfunc::min {*}$vp] - 0.185}] [expr {$yVINP - 0.15}] [expr {[tcl::mathfunc::max {*}$vp] + 0.185}] [expr {$yVINP + 0.15}]
    apply $rect m2 0.60 [expr {$yVSS - 0.15}] [expr {$xc + 0.16}] [expr {$yVSS + 0.15}] ;  # vss strap
    apply $rect m2 0.60 [expr {$yVDD - 0.15}] [expr {$xc + 0.16}] [expr {$yVDD + 0.15}] ;  # vdda strap
    # straps down/up the corridor to the rails
    apply $rect m1 [expr {$xc - 0.115}] 0.24 [expr {$xc + 0.115}] $yVSS
    apply $via1 $xc $yVSS
    apply $rect m1 [expr {$xc - 0.115}] $yVDD [expr {$xc + 0.115}] $yVDR
    apply $via1 $xc $yVDD
    # met3: vin's two lines, bp's two lines and its pin at the top edge
    apply $via2 $xvin $yVIN; apply $via2 $xvin $yVINP
    apply $rect m3 [expr {$xvin - 0.165}] [expr {$yVIN - 0.165}] [expr {$xvin + 0.165}] [expr {$yVINP + 0.165}]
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
    apply $rect nwell 0 8.00 $W $H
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
        vin m2 0 1.14 $W 1.44  trk m2 0 5.00 $W 5.30 \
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
