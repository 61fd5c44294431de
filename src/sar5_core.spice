* sar5_core: the analog core of sar5, hand-written.
* Array (16, 8, 4, 2, 1 and the terminating dummy, plus the replica on ref), six bit slices and
* the replica's slice, the top-plate switch pair and the comparator, with estimated wire loads.
* The leaf cells are xschem schematics (cells/*.sch), netlisted by `make netlists`.
*
* Ports: vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss
*   trk_top  1 = top plate and replica held at vrefn (the sampling instant is its fall)
*   trk_in   1 = bottom plates track vin; 0 = the drivers set them from s4..s0
*   cmp      1 = top below ref after the last evaluation: Vin - Vrefn above the DAC, keep the bit
*
* Top and ref see the same loads device for device: 32 MIM units each, one TG of sar5_topsw
* each, one input gate of sar5_comp each, the same estimated wire, and behind their plates
* the same six slices and the same wire capacitance, so the comparator's
* evaluation kick and the switches' injection are common mode (doc/failures.md F1, F5).
*
* Wire loads (estimates until the core is drawn; removed once it is):
*   top, ref   50 fF each: a met4 plate net over the array, about 120 um of wire to the comparator
*   b4         30 fF: the widest bottom-plate net; b3 20 fF; b2, b1, b0, bd 10 fF each;
*   rb         90 fF, the sum of the six above: the evaluation kick lifts the bottom plates with
*              the top plate (the drivers are about 1 kOhm), so for the first nanosecond each
*              node's kick is set by the capacitance behind its plates; with rb at 30 fF the
*              first comparison's trip moved by -0.16 LSB, at 90 fF by +0.002 LSB (with the
*              comparator's earlier, faster tail). The drawn replica must keep rb's wiring
*              equal to the bit nets' sum.
*   trk_in     25 fF: runs to six slices; trk_top 10 fF; s4..s0 and cmp_clk 10 fF each; cmp 5 fF

.subckt sar5_core vin vrefp vrefn trk_top trk_in s4 s3 s2 s1 s0 cmp_clk cmp vdda vss
xarr top ref b4 b3 b2 b1 b0 bd rb vss sar5_array
* slices: wt = the bit's weight in unit capacitors, so each input TG's R*C_k is alike
xs4 vin trk_in s4  b4 vrefp vrefn vdda vss sar5_slice wt=16
xs3 vin trk_in s3  b3 vrefp vrefn vdda vss sar5_slice wt=8
xs2 vin trk_in s2  b2 vrefp vrefn vdda vss sar5_slice wt=4
xs1 vin trk_in s1  b1 vrefp vrefn vdda vss sar5_slice wt=2
xs0 vin trk_in s0  b0 vrefp vrefn vdda vss sar5_slice wt=1
* terminating dummy: sampled like the others, then always to vrefn (its s is tied low)
xsd vin trk_in vss bd vrefp vrefn vdda vss sar5_slice wt=1
* replica's bottom plates: six slices of the bits' weights, inputs on vrefn and s low, all on
* rb, hold rb at vrefn through the same driver impedance, slice for slice, as the array's bits
* have, so the comparator's evaluation kick settles on ref with the same time constant as on
* top; drawn as the mirror image of the bits' slices, so rb's wiring mirrors theirs (F1, F5)
xsr4 vrefn trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=16
xsr3 vrefn trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=8
xsr2 vrefn trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=4
xsr1 vrefn trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=2
xsr0 vrefn trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=1
xsrd vrefn trk_in vss rb vrefp vrefn vdda vss sar5_slice wt=1
xtsw top ref vrefn trk_top vdda vss sar5_topsw
xcmp ref top cmp_clk cmp vdda vss sar5_comp
* estimated wire loads to vss
cw_top top vss 50f
cw_ref ref vss 50f
cw_b4 b4 vss 30f
cw_b3 b3 vss 20f
cw_b2 b2 vss 10f
cw_b1 b1 vss 10f
cw_b0 b0 vss 10f
cw_bd bd vss 10f
cw_rb rb vss 90f
cw_trkin trk_in vss 25f
cw_trktop trk_top vss 10f
cw_s4 s4 vss 10f
cw_s3 s3 vss 10f
cw_s2 s2 vss 10f
cw_s1 s1 vss 10f
cw_s0 s0 vss 10f
cw_cclk cmp_clk vss 10f
cw_cmp cmp vss 5f
.ends sar5_core
