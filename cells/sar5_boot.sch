v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar5_boot: the input switches' bootstrap. While trk is low the capacitor CB charges to vdda
(ct to vdda through MC2, cb to vss through MC1) and the switches' gate g is pulled to vss
through the split pull-down MNC over MND. While trk is high MP puts ct on g and MS puts the
input on cb, so g = in + vdda * CB / (CB + C_g), about in + 0.91 vdda: the gate-source voltage
of every NMOS switch on g no longer follows the input (architecture section 8, item 6).
Device voltages (design review R16): no device has more than its supply across two of gate,
source and drain when settled (ct, cb and g swing together); the n-well of MC2, MP and MXU is
on ct, the highest node, and the boosted nodes reach the bulk only through reverse junctions.
One instance on vin drives the bits' six slices; an identical one on vrefn drives the
replica's six, so that ref keeps top's impedance behind its plates (design review R12).
Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29).} -200 -900 0 0 0.3 0.3 {}
C {iopin.sym} -160 -500 0 0 {name=p1 lab=in}
C {iopin.sym} -160 -470 0 0 {name=p2 lab=g}
C {ipin.sym} -160 -440 0 0 {name=p3 lab=trk}
C {iopin.sym} -160 -410 0 0 {name=p4 lab=vdda}
C {iopin.sym} -160 -380 0 0 {name=p5 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=lMIPs lab=vdda}
C {lab_pin.sym} 80 -400 0 0 {name=lMIPg lab=trk}
C {lab_pin.sym} 120 -370 0 0 {name=lMIPd lab=trkb}
C {lab_pin.sym} 120 -400 0 0 {name=lMIPb lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 0 {name=lMINd lab=trkb}
C {lab_pin.sym} 80 -280 0 0 {name=lMINg lab=trk}
C {lab_pin.sym} 120 -250 0 0 {name=lMINs lab=vss}
C {lab_pin.sym} 120 -280 0 0 {name=lMINb lab=vss}
T {local inverter at the minimum: trkb drives MC1 and MND, 4 um of gate} 160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=lcbt lab=ct}
C {lab_pin.sym} 400 -570 0 0 {name=lcbb lab=cb}
T {CB: cap_mim_m3_1 16 x 16 um, about 0.53 pF, nine times g's load (the six slices'
switches, 16 um of low-Vt gate, and this cell's own devices, about 60 fF), so that
g - in settles at 0.91 vdda (1.52 V at ss_cold, 1.80 V at ff_hot in its first block
runs); its bottom plate cb is the side that swings with the input} 460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -620 0 0 {name=MC1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -650 0 0 {name=lMC1d lab=cb}
C {lab_pin.sym} 680 -620 0 0 {name=lMC1g lab=trkb}
C {lab_pin.sym} 720 -590 0 0 {name=lMC1s lab=vss}
C {lab_pin.sym} 720 -620 0 0 {name=lMC1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -620 0 0 {name=MC2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -650 0 0 {name=lMC2s lab=vdda}
C {lab_pin.sym} 830 -620 0 0 {name=lMC2g lab=g}
C {lab_pin.sym} 870 -590 0 0 {name=lMC2d lab=ct}
C {lab_pin.sym} 870 -620 0 0 {name=lMC2b lab=ct}
T {recharge in hold: MC1 takes cb to vss, MC2 (gate g, low in hold) takes ct to vdda; 2 um
each restore the charge that g took (about 0.1 pC) well within the six clocks of hold.
MC2's n-well is on ct: ct rises to in + vdda while tracking, above vdda} 700 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=MS W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=lMSd lab=in}
C {lab_pin.sym} 680 -400 0 0 {name=lMSg lab=g}
C {lab_pin.sym} 720 -370 0 0 {name=lMSs lab=cb}
C {lab_pin.sym} 720 -400 0 0 {name=lMSb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -400 0 0 {name=MP W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -430 0 0 {name=lMPs lab=ct}
C {lab_pin.sym} 830 -400 0 0 {name=lMPg lab=x}
C {lab_pin.sym} 870 -370 0 0 {name=lMPd lab=g}
C {lab_pin.sym} 870 -400 0 0 {name=lMPb lab=ct}
T {track: MS (low-Vt, on g like the switches) puts the input on cb; MP puts ct on g.
2 um each: g and cb follow a tracking start in about 1 ns at ss_cold} 700 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -620 0 0 {name=MXU W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -650 0 0 {name=lMXUs lab=ct}
C {lab_pin.sym} 1080 -620 0 0 {name=lMXUg lab=g}
C {lab_pin.sym} 1120 -590 0 0 {name=lMXUd lab=x}
C {lab_pin.sym} 1120 -620 0 0 {name=lMXUb lab=ct}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MXD W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=lMXDd lab=x}
C {lab_pin.sym} 1080 -500 0 0 {name=lMXDg lab=g}
C {lab_pin.sym} 1120 -470 0 0 {name=lMXDs lab=cb}
C {lab_pin.sym} 1120 -500 0 0 {name=lMXDb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -500 0 0 {name=MXK W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -530 0 0 {name=lMXKd lab=x}
C {lab_pin.sym} 1230 -500 0 0 {name=lMXKg lab=trk}
C {lab_pin.sym} 1270 -470 0 0 {name=lMXKs lab=cb}
C {lab_pin.sym} 1270 -500 0 0 {name=lMXKb lab=vss}
T {x, MP's gate: in hold MXU (gate g low) holds it at ct, so MP is off with no voltage
across its gate; at trk's rise MXK pulls it to cb (then at vss), MP turns on, g rises
and MXD holds x at cb while tracking: MP's Vgs is then -(ct - cb), the capacitor's
voltage, never in + vdda. MXK and MXD twice MXU's width so that they win the short
fight at trk's rise; all near the minimum, since x is only MP's gate} 1100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=MNC W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -250 0 0 {name=lMNCd lab=g}
C {lab_pin.sym} 680 -220 0 0 {name=lMNCg lab=vdda}
C {lab_pin.sym} 720 -190 0 0 {name=lMNCs lab=y}
C {lab_pin.sym} 720 -220 0 0 {name=lMNCb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -220 0 0 {name=MND W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -250 0 0 {name=lMNDd lab=y}
C {lab_pin.sym} 830 -220 0 0 {name=lMNDg lab=trkb}
C {lab_pin.sym} 870 -190 0 0 {name=lMNDs lab=vss}
C {lab_pin.sym} 870 -220 0 0 {name=lMNDb lab=vss}
T {split pull-down of g: the cascode MNC (gate vdda) over the switch MND (gate trkb). While
tracking g reaches in + 0.91 vdda; MNC's source y stays near vdda less a threshold, so
MNC has g - y (about in + 0.5 V) and MND has y across it, and neither device takes the
boosted voltage. 2 um each take g (about 60 fF) from 3 V to vss in about 1 ns at
ss_cold, before the drivers turn on} 700 -160 0 0 0.2 0.2 {}
