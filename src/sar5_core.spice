* sar5_core: the analog core of sar5, hand-written.
* Array (16, 8, 4, 2, 1 and the terminating dummy, plus the replica on ref), six bit slices,
* the replica's six slices, two bootstraps (the bits' on vin, the replica's on vrefn), the
* top-plate switch pair and the comparator; no wire loads (below).
* The leaf cells are xschem schematics (cells/*.sch), netlisted by `make netlists`.
*
* Ports: vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss
*   trk_top  1 = top plate and replica held at vrefn (the sampling instant is its fall)
*   trk_in   1 = bottom plates track vin; 0 = the drivers set them from s4..s0
*   cmp      1 = top below ref after the last evaluation: Vin - Vrefn above the DAC, keep the bit
*
* Top and ref see the same loads device for device: 32 MIM units each, one TG of sar5_topsw
* each, one input gate of sar5_comp each, mirror-image wiring in the drawn core, and behind
* their plates the same six slices on the same bootstrap, so the comparator's
* evaluation kick and the switches' injection are common mode (doc/failures.md F1, F5).
*
* Wiring: the core is drawn (layout/sar5_core.tcl); its extraction carries the wiring, so
* this netlist has none of the estimated wire loads that it had before the drawing (top and
* ref 50 fF, b4 30 fF, b3 20 fF, the other bit nets 10 fF, rb 90 fF, the logic nets 5 to 25 fF).
* The drawing keeps rb's wiring the mirror image of the bit nets' (doc/failures.md F5).

.subckt sar5_core vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss
xarr top ref b4 b3 b2 b1 b0 bd rb vss sar5_array
* bootstraps: gi, the bits' switch gate, at vin + 0.91 vdda while trk_in is high; gr, the
* replica's, at vrefn + 0.91 vdda: one circuit each, identical, so that each switch's Vgs is
* the same on both sides (architecture section 8, item 6; design review R12)
xbi vin   gi trk_in vdda vss sar5_boot
xbr vrefn gr trk_in vdda vss sar5_boot
* slices: wt = the bit's weight in unit capacitors, so each input switch's R*C_k is alike
xs4 vin gi trk_in s4  b4 vrefp vrefn vdda vss sar5_slice wt=16
xs3 vin gi trk_in s3  b3 vrefp vrefn vdda vss sar5_slice wt=8
xs2 vin gi trk_in s2  b2 vrefp vrefn vdda vss sar5_slice wt=4
xs1 vin gi trk_in s1  b1 vrefp vrefn vdda vss sar5_slice wt=2
xs0 vin gi trk_in s0  b0 vrefp vrefn vdda vss sar5_slice wt=1
* terminating dummy: sampled like the others, then always to vrefn (its s is tied low)
xsd vin gi trk_in vss bd vrefp vrefn vdda vss sar5_slice wt=1
* replica's bottom plates: six slices of the bits' weights, inputs on vrefn and s low, all on
* rb, hold rb at vrefn through the same driver impedance, slice for slice, as the array's bits
* have, so the comparator's evaluation kick settles on ref with the same time constant as on
* top; drawn as the mirror image of the bits' slices, so rb's wiring mirrors theirs (F1, F5)
xsr4 vrefn gr trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=16
xsr3 vrefn gr trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=8
xsr2 vrefn gr trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=4
xsr1 vrefn gr trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=2
xsr0 vrefn gr trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=1
xsrd vrefn gr trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=1
xtsw top ref vrefn trk_top vdda vss sar5_topsw
xcmp ref top cmp_clk cmp vdda vss sar5_comp
.ends sar5_core
