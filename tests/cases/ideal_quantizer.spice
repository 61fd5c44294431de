* ideal_quantizer: a bench-side stand-in for sar5_adc, for the tests of the transition search
* alone (tests/test_search.py). It is no model of the converter and no part of the macro: it
* has the macro's pins and puts out d[4:0], eoc and tcmp at the converter's times, from v(vin)
* and two known offsets, so that a search run through it must find exactly those offsets.
*
* Global parameters that the test's header sets:
*   vdd   the supply (levels of the outputs)
*   qoffn normal-mode offset in LSB: code = floor((Vin - Vrefn)/LSB - qoffn), clipped to 0..31,
*         so transition k lies at Vrefn + (k + qoffn) LSB
*   qofft test-mode offset in LSB: tcmp = 1 when tmode is high and
*         (Vin - Vrefn)/LSB - qofft >= tcode, so the trip point lies at Vrefn + (tcode + qofft) LSB
* Timing, as the converter's (architecture section 2): clk rises at k T, c0 of conversion 0 at
* 4 T; Vin is sampled at 1.5 T into each conversion (trk_top falls), the result is on d and
* tcmp by 7 T, with eoc high from 7 T to 8 T. Two switched 1 pF holds keep the sample and the
* result: each switch (1 kOhm, 1 ns with its hold) closes for 1 T before its instant (the
* sample) or 0.5 T (the result); a shorter time constant against the 0.5 ns step rings in
* the trapezoidal rule and leaves a hold off its input.
.subckt ideal_quantizer vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0
+ d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss
.param lsbq = {(1.2 - 0.6)/32}
* sample Vin into hs from 0.5 T to 1.5 T into each conversion (4 T + m 8 T + ...)
vsmp smp 0 pulse(0 1 {4.5*T} 0.1n 0.1n {T - 0.2n} {8*T})
ssmp vin hs smp 0 qsw
chs hs 0 1p
* pass the sample on to hr from 6.5 T to 7 T into the same conversion
ebuf hb 0 hs 0 1
vupd upd 0 pulse(0 1 {10.5*T} 0.1n 0.1n {0.5*T - 0.2n} {8*T})
supd hb hr upd 0 qsw
chr hr 0 1p
.model qsw sw vt=0.5 vh=0.1 ron=1k roff=1e15
* the input in LSB above Vrefn, held from 7 T
bx qx 0 v = (v(hr) - v(vrefn))/lsbq
* the normal-mode code and its bits, the test-mode decision
bq q 0 v = max(0, min(31, floor(v(qx) - qoffn + 1e-9)))
bd4 d4i 0 v = {vdd}*(floor(v(q)/16 + 1e-6) - 2*floor(v(q)/32 + 1e-6))
bd3 d3i 0 v = {vdd}*(floor(v(q)/8 + 1e-6) - 2*floor(v(q)/16 + 1e-6))
bd2 d2i 0 v = {vdd}*(floor(v(q)/4 + 1e-6) - 2*floor(v(q)/8 + 1e-6))
bd1 d1i 0 v = {vdd}*(floor(v(q)/2 + 1e-6) - 2*floor(v(q)/4 + 1e-6))
bd0 d0i 0 v = {vdd}*(floor(v(q) + 1e-6) - 2*floor(v(q)/2 + 1e-6))
btc tc 0 v = 16*u(v(tcode4) - {vdd}/2) + 8*u(v(tcode3) - {vdd}/2) + 4*u(v(tcode2) - {vdd}/2)
+ + 2*u(v(tcode1) - {vdd}/2) + u(v(tcode0) - {vdd}/2)
btcmp tcmpi 0 v = {vdd}*u(v(tmode) - {vdd}/2)*(1 - u(v(tc) - (v(qx) - qofft)))
* eoc from 7 T to 8 T of each conversion
veoc eoci 0 pulse(0 {vdd} {11*T} 0.5n 0.5n {T - 1n} {8*T})
* each output through 100 Ohm onto its pin (and the bench's 5 fF load)
rd4 d4i d4 100
rd3 d3i d3 100
rd2 d2i d2 100
rd1 d1i d1 100
rd0 d0i d0 100
reoc eoci eoc 100
rtcmp tcmpi tcmp 100
.ends ideal_quantizer
