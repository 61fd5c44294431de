v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar5_slice: one bit's bottom-plate switch. While trk is high the input NMOS, its gate g held
at vin plus about vdda by the bootstrap (sar5_boot), puts vin on the bottom plate bp and both
drivers are off; while trk is low g is at vss and the split-gate driver takes bp to vrefp
(s = 1) or vrefn (s = 0). Parameter wt is the bit's weight in unit capacitors: the input
switch and the drivers scale with it, so R*C_k is alike for every bit.
Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29).} -200 -760 0 0 0.3 0.3 {}
C {code_shown.sym} -200 -560 0 0 {name=PARAMS only_toplevel=false value=".param wt=1"}
C {iopin.sym} -160 -460 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -490 0 0 {name=p9 lab=g}
C {ipin.sym} -160 -430 0 0 {name=p2 lab=trk}
C {ipin.sym} -160 -400 0 0 {name=p3 lab=s}
C {iopin.sym} -160 -370 0 0 {name=p4 lab=bp}
C {iopin.sym} -160 -340 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -160 -310 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -160 -280 0 0 {name=p7 lab=vdda}
C {iopin.sym} -160 -250 0 0 {name=p8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 120 -370 0 0 {name=l3 lab=trkb}
C {lab_pin.sym} 120 -400 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 0 {name=l5 lab=trkb}
C {lab_pin.sym} 80 -280 0 0 {name=l6 lab=trk}
C {lab_pin.sym} 120 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 -280 0 0 {name=l8 lab=vss}
T {local trkb: it drives only the NAND's two gates now that the input switch is one NMOS on
the bootstrap's g, so the inverter is at the minimum} 160 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MSN W="'max(0.5, 0.5*wt)'" L=0.15 nf=1 mult=1
ad="'max(0.5, 0.5*wt)*0.29'" as="'max(0.5, 0.5*wt)*0.29'"
pd="'2*(max(0.5, 0.5*wt)+0.29)'" ps="'2*(max(0.5, 0.5*wt)+0.29)'"
nrd="'0.29/max(0.5, 0.5*wt)'" nrs="'0.29/max(0.5, 0.5*wt)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=g}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=bp}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vss}
T {input switch: one low-Vt NMOS, 0.5 um per unit capacitor (8 um for the MSB's 16 units), its
gate at vin + 0.91 vdda while tracking (sar5_boot), so Vgs no longer follows vin: on the
array's loads the effective input lag spread 0.001 ns over 0.6 .. 1.2 V at ss_cold in the
bootstrap's first block runs, against 0.76 ns for the transmission gate that it replaces
(doc/failures.md F11, F33). 1 um per unit gave the same spread with twice the bootstrap's
load. The same width per unit for every bit keeps R*C_k alike; the weight-1 slices keep
0.5 um, near the kit's least width for the device (0.42 um)} 460 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -620 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -650 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 680 -620 0 0 {name=l18 lab=s}
C {lab_pin.sym} 720 -590 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 720 -620 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 850 -620 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -650 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 830 -620 0 0 {name=l22 lab=trkb}
C {lab_pin.sym} 870 -590 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 870 -620 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MAN1 W=0.84 L=0.15 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l25 lab=na}
C {lab_pin.sym} 680 -500 0 0 {name=l26 lab=s}
C {lab_pin.sym} 720 -470 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 -500 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -500 0 0 {name=MAN2 W=0.84 L=0.15 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -530 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 830 -500 0 0 {name=l30 lab=trkb}
C {lab_pin.sym} 870 -470 0 0 {name=l31 lab=na}
C {lab_pin.sym} 870 -500 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MAN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l57 lab=na}
C {lab_pin.sym} 980 -500 0 0 {name=l58 lab=trk}
C {lab_pin.sym} 1020 -470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 -500 0 0 {name=l60 lab=vss}
T {pg = NAND(s, trkb): the PMOS driver's gate, high (off) while trk is high;
stacked NMOS 0.84 um so that pg falls in about 0.2 ns on the driver's gate. The trkb device
is on top and MAN3 (gate trk, at the minimum) holds the stack node na at vss while tracking:
with s and trkb both low it floated, trkb's fall pulled it 0.19 V below vss and the upper
device held 2.17 V at ff_hot (doc/failures.md F28). In hold MAN3 is off and pg = NOT s.} 700 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -620 0 0 {name=MOP1 W=0.84 L=0.15 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -650 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1080 -620 0 0 {name=l34 lab=s}
C {lab_pin.sym} 1120 -590 0 0 {name=l35 lab=no}
C {lab_pin.sym} 1120 -620 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -520 0 0 {name=MOP2 W=0.84 L=0.15 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 0 {name=l37 lab=no}
C {lab_pin.sym} 1080 -520 0 0 {name=l38 lab=trk}
C {lab_pin.sym} 1120 -490 0 0 {name=l39 lab=ng}
C {lab_pin.sym} 1120 -520 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MON1 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 1080 -400 0 0 {name=l42 lab=s}
C {lab_pin.sym} 1120 -370 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 -400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MON2 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 1230 -400 0 0 {name=l46 lab=trk}
C {lab_pin.sym} 1270 -370 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1270 -400 0 0 {name=l48 lab=vss}
T {ng = NOR(s, trk): the NMOS driver's gate, low (off) while trk is high;
series PMOS 0.84 um, parallel NMOS at minimum} 1100 -700 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -520 0 0 {name=MDP W="'1.0*wt'" L=0.15 nf=1 mult=1
ad="'1.0*wt*0.29'" as="'1.0*wt*0.29'"
pd="'2*(1.0*wt+0.29)'" ps="'2*(1.0*wt+0.29)'"
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -550 0 0 {name=l49 lab=vrefp}
C {lab_pin.sym} 1480 -520 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1520 -490 0 0 {name=l51 lab=bp}
C {lab_pin.sym} 1520 -520 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MDN W="'0.5*wt'" L=0.15 nf=1 mult=1
ad="'0.5*wt*0.29'" as="'0.5*wt*0.29'"
pd="'2*(0.5*wt+0.29)'" ps="'2*(0.5*wt+0.29)'"
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l53 lab=bp}
C {lab_pin.sym} 1480 -400 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 1520 -370 0 0 {name=l55 lab=vrefn}
C {lab_pin.sym} 1520 -400 0 0 {name=l56 lab=vss}
T {drivers: PMOS 1 um per unit from vrefp (Vsg = 1.2 V, body 0.4 V reverse), NMOS 0.5 um per
unit to vrefn (Vgs = vdd - 0.6 V with 0.6 V of back bias): bp must settle to 0.02 LSB (7.4 tau)
in 20 ns at ss, -40 C, 1.62 V. A quarter of these widths left the MSB 9.9 mV short after 20 ns
(F6); half of them, with the input TG's junctions four times as wide, left a plate rising
0.6 V 1.2 mV short (blk_settle, F11); these leave 0.012 mV} 1500 -340 0 0 0.2 0.2 {}
