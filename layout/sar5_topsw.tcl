# sar5_topsw: the top-plate switch pair, drawn as in cells/sar5_topsw.sch.
# draw_sar5_topsw makes Magic cell sar5_topsw: two transmission gates, top<->vrefn and ref<->vrefn
#   MTN, MRN nfet_01v8_lvt W=4 L=0.15 (gate trk): 2 fingers of 2 um each
#   MTP, MRP pfet_01v8_lvt W=2 L=0.35 (gate trkb): 2 fingers of 1 um each
#   MIN nfet_01v8 W=0.5, MIP pfet_01v8 W=1, L=0.15: the local trk -> trkb inverter, one finger each
# The ref TG is the mirror image of the top TG about the vertical centre line x = 2.71 (design
#   review R12: top and ref must see the same switch capacitance); the inverter sits on that line.
# Size: 5.42 x 8.00 um.
# Rows, bottom to top: vss rail (met1 0..0.48, p+ tap under it); vrefn (met2 0.70..1.00, full width);
#   NMOS (diffusion 1.30..3.30); trk (met2 3.43..3.73, full width); n-well from 4.60; PMOS (diffusion
#   5.20..6.20); vrefn, PMOS side (met2 6.85..7.15); vdda rail (met1 7.40..7.88, n+ tap under it).
# Pins: top on met3 at the top edge, x 0.92..1.25; ref on met3 at the top edge, x 4.17..4.50
#   (symmetric about x = 2.71); vrefn and trk on their met2 lines; vdda and vss on their rails.
#   met3 at x = 2.71 joins the two vrefn lines.

proc draw_sar5_topsw {} {
    set cell sar5_topsw
    load $cell -silent
    snap internal
    # um to Magic's internal units (5 nm): every figure below is on the 0.005 um grid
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
    set via2 {{x y} {upvar R R
        lappend R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
        lappend R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        lappend R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]}}

    set W 5.42; set H 8.00; set xc 2.71
    set yN0 1.30; set yP0 5.20
    set yVN 0.85; set yTRK 3.58; set yMID 4.10; set yB 4.88; set yVP 7.00
    # the TG's inner strip (top or ref) 1.625 um from the centre line, NMOS and PMOS aligned so
    # that one met1 line joins them; the inverter's taps fit in the 0.84 um left at the centre
    set dx 1.625

    set gi [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 2 m 1 \
        guard 0 topc 1 botc 1 viagate 0 full_metal 1]
    set gp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 2 m 1 \
        guard 0 topc 1 botc 1 viagate 0 full_metal 1]
    set gin [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 m 1 \
        guard 0 topc 1 botc 1 viagate 0 full_metal 1]
    set gip [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 m 1 \
        guard 0 topc 1 botc 1 viagate 0 full_metal 1]
    load $cell
    # the top TG at the left, the ref TG its mirror image at the right (h: flipped left-right)
    foreach {side s orient} {T -1 {} R 1 h} {
        set x [expr {$xc + $s * $dx}]
        getcell $gi child 0 0 parent [apply $u $x] [apply $u [expr {$yN0 + 1.0}]] {*}$orient
        identify X${side}N
        getcell $gp child 0 0 parent [apply $u $x] [apply $u [expr {$yP0 + 0.5}]] {*}$orient
        identify X${side}P
        # inner strip (top / ref): NMOS up, PMOS down, one met1 line; met3 from it to the pin
        apply $rect m1 [expr {$x - 0.115}] [expr {$yN0 + 2}] [expr {$x + 0.115}] $yP0
        apply $via1 $x $yMID
        apply $via2 $x $yMID
        apply $rect m3 [expr {$x - 0.165}] [expr {$yMID - 0.165}] [expr {$x + 0.165}] $H
        # outer strips (vrefn): NMOS down to the vrefn line, PMOS up to its own vrefn line
        foreach o {-0.48 0.48} {
            set xs [expr {$x + $o}]
            apply $rect m1 [expr {$xs - 0.115}] $yVN [expr {$xs + 0.115}] $yN0
            apply $via1 $xs $yVN
        }
        foreach o {-0.64 0.64} {
            set xs [expr {$x + $o}]
            apply $rect m1 [expr {$xs - 0.115}] [expr {$yP0 + 1}] [expr {$xs + 0.115}] $yVP
            apply $via1 $xs $yVP
        }
        # NMOS gate (trk): a poly bar joins the two fingers, whose contacts alternate top and bottom
        apply $rect poly [expr {$x - 0.405}] [expr {$yN0 + 2.11}] [expr {$x + 0.405}] [expr {$yN0 + 2.44}]
        # PMOS gate (trkb): li across both fingers' bottom contacts, on toward the centre
        set xb [expr {$xc + $s * 0.5}]
        set ends [list [expr {$x - 0.495}] [expr {$x + 0.495}] [expr {$xb - 0.085}] [expr {$xb + 0.085}]]
        apply $rect li [tcl::mathfunc::min {*}$ends] [expr {$yP0 - 0.405}] [tcl::mathfunc::max {*}$ends] [expr {$yP0 - 0.235}]
        apply $mcon $xb $yB h
    }
    # trk: one li bar on the NMOS top contacts, TGs and inverter alike; tapped to the trk line
    apply $rect li [expr {$xc - $dx - 0.405}] [expr {$yN0 + 2.19}] [expr {$xc + $dx + 0.405}] [expr {$yN0 + 2.36}]
    apply $rect li [expr {$xc + 0.515}] [expr {$yTRK - 0.085}] [expr {$xc + 0.685}] [expr {$yN0 + 2.36}]
    apply $mcon [expr {$xc + 0.6}] $yTRK
    apply $via1 [expr {$xc + 0.6}] $yTRK

    # inverter on the centre line: NMOS top aligned with the TGs' (3.30), PMOS bottom with theirs
    getcell $gin child 0 0 parent [apply $u $xc] [apply $u [expr {$yN0 + 2 - 0.25}]]
    identify XIN
    getcell $gip child 0 0 parent [apply $u $xc] [apply $u [expr {$yP0 + 0.5}]]
    identify XIP
    # gate li from the NMOS top contact to the PMOS bottom contact
    apply $rect li [expr {$xc - 0.085}] [expr {$yN0 + 2.19}] [expr {$xc + 0.085}] [expr {$yP0 - 0.235}]
    # trkb: left strips joined; met1 bridge to both PMOS gate li bars
    apply $rect m1 [expr {$xc - 0.335}] [expr {$yN0 + 1.5}] [expr {$xc - 0.105}] [expr {$yP0 + 1}]
    apply $rect m1 [expr {$xc - 0.645}] [expr {$yB - 0.115}] [expr {$xc + 0.645}] [expr {$yB + 0.115}]
    # vss, vdda: right strips to the rails
    apply $rect m1 [expr {$xc + 0.105}] 0.24 [expr {$xc + 0.335}] [expr {$yN0 + 1.5}]
    apply $rect m1 [expr {$xc + 0.105}] [expr {$yP0 + 1}] [expr {$xc + 0.335}] 7.64

    # met2 lines and the vrefn join on met3 along the centre line
    apply $rect m2 0 0.70 $W 1.00
    apply $rect m2 0 3.43 $W 3.73
    apply $rect m2 [expr {$xc - $dx - 0.80}] 6.85 [expr {$xc + $dx + 0.80}] 7.15
    apply $via2 $xc $yVN; apply $via2 $xc $yVP
    apply $rect m3 [expr {$xc - 0.165}] [expr {$yVN - 0.165}] [expr {$xc + 0.165}] [expr {$yVP + 0.165}]

    # rails with their taps
    apply $rect m1 0 0 $W 0.48
    # p+ tap 0.135 inside the cell edges: its implant stays inside the cell, and abutted taps
    # keep 0.27 um apart
    apply $rect psd 0.135 0.125 [expr {$W - 0.135}] 0.415
    apply $rect psc 0.26 0.185 [expr {$W - 0.26}] 0.355
    apply $rect li 0.18 0.185 [expr {$W - 0.18}] 0.355
    apply $rect mcon 0.30 0.185 [expr {$W - 0.30}] 0.355
    apply $rect nwell 0 4.60 $W $H
    apply $rect m1 0 7.40 $W 7.88
    apply $rect nsd 0.18 7.495 [expr {$W - 0.18}] 7.785 ;  # n-well encloses the tap by 0.18
    apply $rect nsc 0.30 7.555 [expr {$W - 0.30}] 7.725
    apply $rect li 0.22 7.555 [expr {$W - 0.22}] 7.725
    apply $rect mcon 0.35 7.555 [expr {$W - 0.35}] 7.725

    foreach {lay x0 y0 x1 y1} $R {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        paint $lay
    }
    set n 0
    foreach {name lay x0 y0 x1 y1} [list \
        top m3 [expr {$xc - $dx - 0.165}] [expr {$H - 0.33}] [expr {$xc - $dx + 0.165}] $H \
        ref m3 [expr {$xc + $dx - 0.165}] [expr {$H - 0.33}] [expr {$xc + $dx + 0.165}] $H \
        vrefn m2 0 0.70 $W 1.00  trk m2 0 3.43 $W 3.73 \
        vdda m1 0 7.40 $W 7.88  vss m1 0 0 $W 0.48] {
        box values [apply $u $x0] [apply $u $y0] [apply $u $x1] [apply $u $y1]
        label $name c $lay
        port make [incr n]
    }
    box values 0 0 [apply $u $W] [apply $u $H]
    return $cell
}
