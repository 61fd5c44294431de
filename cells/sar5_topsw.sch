v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar5_topsw: two matched transmission gates that hold the array's top plate and the
comparator's replica node at vrefn while trk is high. Both open on the same edge of trk,
so their charge injection lands on top and ref alike and is common mode at the comparator.
Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29).} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -160 -400 0 0 {name=p1 lab=top}
C {iopin.sym} -160 -370 0 0 {name=p2 lab=ref}
C {iopin.sym} -160 -340 0 0 {name=p3 lab=vrefn}
C {ipin.sym} -160 -310 0 0 {name=p4 lab=trk}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=vdda}
C {iopin.sym} -160 -250 0 0 {name=p6 lab=vss}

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
T {local inverter for the PMOS gates: both TGs take the same trkb, so they open together} 160 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MTN W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=top}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=trk}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=vrefn}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -280 0 0 {name=MTP W=2 L=0.35 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l13 lab=vrefn}
C {lab_pin.sym} 380 -280 0 0 {name=l14 lab=trkb}
C {lab_pin.sym} 420 -250 0 0 {name=l15 lab=top}
C {lab_pin.sym} 420 -280 0 0 {name=l16 lab=vdda}
T {top TG: it carries the whole sampling charge C dVin (up to 1 pC). Pushed above vrefn the
NMOS's source is vrefn: Vgs = vdd - 0.6 V with 0.6 V of back bias, which left a standard-Vt
W=1 NMOS near threshold at ss 1.62 V -40 C (top slewed at about 10 uA and an upward
full-scale step read 27 for 31: doc/failures.md F10). Low-Vt NMOS W=4 L=0.15: several
hundred uA at that corner, about 0.5 kOhm near vrefn. Low-Vt PMOS W=2 L=0.35 (its minimum L):
strong while top is well above vrefn (its source is then top), off at ss_cold near vrefn.
Both are off in hold with both terminals 0.3 V or more inside their gate levels.} 460 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MRN W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=trk}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=vrefn}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -280 0 0 {name=MRP W=2 L=0.35 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l21 lab=vrefn}
C {lab_pin.sym} 780 -280 0 0 {name=l22 lab=trkb}
C {lab_pin.sym} 820 -250 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 820 -280 0 0 {name=l24 lab=vdda}
T {ref TG: a copy of the top TG, device for device, so that its injection and its
load on ref match top} 860 -420 0 0 0.2 0.2 {}
