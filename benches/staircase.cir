sar5 staircase: 64 half-LSB steps across full scale, one conversion each, after one warm-up
* Whole converter on transistors (src/sar5_adc_cosim.spice), controller through d_cosim.
* Vin_j = Vrefn + (j + 0.5) LSB/2, j = 0..63, ideal code floor(j/2). Conversion m samples
* step m - 1 (conversion 0, the warm-up, samples step 0 too). Writes staircase.txt, the
* record that tools/staircase.py reads (post script), which prints code_error_max,
* missing_codes and nonmonotonic.
*
* Sources: Vin from an ideal staircase through 1 kOhm with 1 ns edges; vrefp, vrefn through
* 50 Ohm; clk, rst_n and the other digital inputs as {vdd} pulses with 0.5 ns edges through
* 50 Ohm; supplies at {vdd}.
* Timing: clk rises at k T; rst_n rises at 1.25 T, so c0 of conversion 0 begins at 4 T
* (the controller starts at the third rising edge after rst_n rises). Vin moves at 3.25 T into
* each conversion, while the input switches are open, to the value the next one samples.
* Each code is read at 7.5 T into its conversion, with eoc high (checked).
.include src/sar5_core.spice
.include src/sar5_adc_cosim.spice
.param T=52.083333n tconv={8*T} tstart={4*T} lsb={0.6/32}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vrp vrp0 0 1.2
rrp vrp0 vrefp 50
vrn vrn0 0 0.6
rrn vrn0 vrefn 50

* the staircase: Vrefn + LSB/4 plus six binary-weighted pulse trains in series, a counter
* that steps once a conversion; all edges 1 ns, so a carry moves linearly from step to step
vst0 st0 0 {0.6 + lsb/4}
vst1 st1 st0 pulse(0 {1*lsb/2}  {tstart + 1*tconv + 3.25*T}  1n 1n {1*tconv - 1n}  {2*tconv})
vst2 st2 st1 pulse(0 {2*lsb/2}  {tstart + 2*tconv + 3.25*T}  1n 1n {2*tconv - 1n}  {4*tconv})
vst3 st3 st2 pulse(0 {4*lsb/2}  {tstart + 4*tconv + 3.25*T}  1n 1n {4*tconv - 1n}  {8*tconv})
vst4 st4 st3 pulse(0 {8*lsb/2}  {tstart + 8*tconv + 3.25*T}  1n 1n {8*tconv - 1n}  {16*tconv})
vst5 st5 st4 pulse(0 {16*lsb/2} {tstart + 16*tconv + 3.25*T} 1n 1n {16*tconv - 1n} {32*tconv})
vst6 st6 st5 pulse(0 {32*lsb/2} {tstart + 32*tconv + 3.25*T} 1n 1n {32*tconv - 1n} {64*tconv})
rsrc st6 vin 1k

vclk clk0 0 pulse(0 {vdd} 0 0.5n 0.5n {T/2 - 0.5n} {T})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {1.25*T} 0 {1.25*T + 0.5n} {vdd})
rrst rst0 rst_n 50
vslp slp0 0 0
rslp slp0 sleep 50
vtm tm0 0 0
rtm tm0 tmode 50
vtc tc0 0 0
rtc4 tc0 tcode4 50
rtc3 tc0 tcode3 50
rtc2 tc0 tcode2 50
rtc1 tc0 tcode1 50
rtc0 tc0 tcode0 50

xdut vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0
+ d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss sar5_adc
* the next stage: each output pin loads 5 fF (a kit gate input and a short wire)
cld4 d4 0 5f
cld3 d3 0 5f
cld2 d2 0 5f
cld1 d1 0 5f
cld0 d0 0 5f
cleoc eoc 0 5f
cltc tcmp 0 5f

.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(vin) v(vdda)
let tt = 52.083333e-9
let t0 = 4*tt
let tc = 8*tt
let tstop = t0 + 65*tc
tran 0.5n $&tstop
meas tran vdd find v(vdda) at=1n
echo "sar5-staircase 1" > staircase.txt
echo "steps 64" >> staircase.txt
echo "vrefn 0.6" >> staircase.txt
echo "vrefp 1.2" >> staircase.txt
echo "vdd $&vdd" >> staircase.txt
echo "# j vin_v d4 d3 d2 d1 d0 (volts at the pins, 7.5 T into the conversion)" >> staircase.txt
let j = 0
let bad = 0
foreach vj 0.6046875 0.6140625 0.6234375 0.6328125 0.6421875 0.6515625 0.6609375 0.6703125 0.6796875 0.6890625 0.6984375 0.7078125 0.7171875 0.7265625 0.7359375 0.7453125 0.7546875 0.7640625 0.7734375 0.7828125 0.7921875 0.8015625 0.8109375 0.8203125 0.8296875 0.8390625 0.8484375 0.8578125 0.8671875 0.8765625 0.8859375 0.8953125 0.9046875 0.9140625 0.9234375 0.9328125 0.9421875 0.9515625 0.9609375 0.9703125 0.9796875 0.9890625 0.9984375 1.0078125 1.0171875 1.0265625 1.0359375 1.0453125 1.0546875 1.0640625 1.0734375 1.0828125 1.0921875 1.1015625 1.1109375 1.1203125 1.1296875 1.1390625 1.1484375 1.1578125 1.1671875 1.1765625 1.1859375 1.1953125
  let tr = t0 + (j + 1)*tc + 7.5*tt
  meas tran veoc find v(eoc) at=$&tr
  meas tran b4 find v(d4) at=$&tr
  meas tran b3 find v(d3) at=$&tr
  meas tran b2 find v(d2) at=$&tr
  meas tran b1 find v(d1) at=$&tr
  meas tran b0 find v(d0) at=$&tr
  if veoc < 0.9
    let bad = bad + 1
  end
  echo "step $&j $vj $&b4 $&b3 $&b2 $&b1 $&b0" >> staircase.txt
  let j = j + 1
end
if bad = 0
  echo "end 64" >> staircase.txt
else
  echo "# eoc was low at $&bad reading times: the record is left without its end line" >> staircase.txt
end
echo "eoc_misaligned = $&bad"
.endc
.end
