v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar5_comp: StrongARM latch comparator, clocked PMOS tail, PMOS input pair.
inp = ref (replica node), inn = top (array top plate). clk high evaluates.
Outputs reset low; the inn side rising first (top below ref) sets the NOR latch: out = 1.
Junction areas: nf=1 diffusion 0.29 um long, ad=as=W*0.29, pd=ps=2*(W+0.29);
nf=2: the drain is shared, ad=W/2*0.29, as=W*0.29, pd=W+0.58, ps=2*W+1.16.} -200 -760 0 0 0.3 0.3 {}
C {iopin.sym} -160 -560 0 0 {name=p1 lab=inp}
C {iopin.sym} -160 -530 0 0 {name=p2 lab=inn}
C {ipin.sym} -160 -500 0 0 {name=p3 lab=clk}
C {opin.sym} -160 -470 0 0 {name=p4 lab=out}
C {iopin.sym} -160 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -160 -410 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MT W=1 L=0.5 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 180 -560 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 220 -530 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 -560 0 0 {name=l4 lab=vdda}
T {tail: W=1 L=0.5, a slow switch on purpose: the pair's kick then rises over a few ns, slower
than the bit drivers' time constants, so top and ref follow it alike. With W=4 L=0.15 the
first comparison's trip moved -0.40 LSB at ff_hot; with this tail -0.06 LSB. Decision in
3.6 ns at 0.05 LSB overdrive at ss, -40 C, 1.62 V (budget 10 ns)} 250 -600 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -420 0 0 {name=M1 W=12 L=1 nf=2 mult=1
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -450 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 80 -420 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 120 -390 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 120 -420 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=M2 W=12 L=1 nf=2 mult=1
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -450 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -420 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -390 0 0 {name=l11 lab=x2}
C {lab_pin.sym} 420 -420 0 0 {name=l12 lab=vdda}
T {input pair, low-Vt, two fingers of 6 um, L=1: W*L = 12 um2 a side. It sets the offset: the
comparator alone read 7.2 mV sigma at Vx with 3 um2 (12 seeds) and 2.9 mV with this pair and
tail. Gate about 100 fF a side, matched on ref. Standard-Vt devices had too little overdrive
at ss, -40 C, 1.62 V (Vsg 1.0 V at a 0.6 V input) and the latch never regenerated} 450 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 80 -280 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 120 -250 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 120 -280 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 380 -280 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 420 -250 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 420 -280 0 0 {name=l20 lab=vdda}
T {cross-coupled PMOS: W=2, short, for fast regeneration} 450 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 80 -160 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 120 -130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 -160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 380 -160 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 420 -130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 -160 0 0 {name=l28 lab=vss}
T {cross-coupled NMOS: W=1, completes the latch to vss} 450 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 680 -160 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 720 -130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -160 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -160 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -190 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 830 -160 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 870 -130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 870 -160 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 980 -160 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 1020 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -160 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -160 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -190 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 1130 -160 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1170 -130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1170 -160 0 0 {name=l44 lab=vss}
T {reset: W=0.5, clears outp, outn, x1, x2 to vss in under 2 ns while clk is low;
small so that they add little load to the regenerating nodes} 700 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=MCP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -590 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 680 -560 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 720 -530 0 0 {name=l47 lab=clkb}
C {lab_pin.sym} 720 -560 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MCN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 680 -440 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 720 -410 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 -440 0 0 {name=l52 lab=vss}
T {local clock inverter: drives the tail gate and four reset gates, about 15 fF} 760 -500 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -620 0 0 {name=MLP1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -650 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 980 -620 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1020 -590 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 1020 -620 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -520 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -550 0 0 {name=l57 lab=m1}
C {lab_pin.sym} 980 -520 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1020 -490 0 0 {name=l59 lab=q}
C {lab_pin.sym} 1020 -520 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MLN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l61 lab=q}
C {lab_pin.sym} 980 -400 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1020 -370 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MLN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1080 -400 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1120 -370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1120 -400 0 0 {name=l68 lab=vss}
T {NOR SR latch, q = NOR(outp, qb): minimum NMOS, series PMOS W=1;
it loads outp and outn with one gate each, so the StrongARM sees equal loads} 1000 -700 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -620 0 0 {name=MLP3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -650 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1280 -620 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 1320 -590 0 0 {name=l71 lab=m2}
C {lab_pin.sym} 1320 -620 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -520 0 0 {name=MLP4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -550 0 0 {name=l73 lab=m2}
C {lab_pin.sym} 1280 -520 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1320 -490 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 1320 -520 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MLN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 1280 -400 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1320 -370 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1320 -400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MLN4 W=0.42 L=0.15 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1380 -400 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1420 -370 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1420 -400 0 0 {name=l84 lab=vss}
T {qb = NOR(outn, q): the mirror of the gate above} 1300 -700 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -620 0 0 {name=MB1P W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -650 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 1580 -620 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1620 -590 0 0 {name=l87 lab=ob}
C {lab_pin.sym} 1620 -620 0 0 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MB1N W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l89 lab=ob}
C {lab_pin.sym} 1580 -500 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1620 -470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 -500 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -620 0 0 {name=MB2P W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -650 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 1730 -620 0 0 {name=l94 lab=ob}
C {lab_pin.sym} 1770 -590 0 0 {name=l95 lab=out}
C {lab_pin.sym} 1770 -620 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -500 0 0 {name=MB2N W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -530 0 0 {name=l97 lab=out}
C {lab_pin.sym} 1730 -500 0 0 {name=l98 lab=ob}
C {lab_pin.sym} 1770 -470 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1770 -500 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -620 0 0 {name=MB3P W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -650 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 1880 -620 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1920 -590 0 0 {name=l103 lab=obd}
C {lab_pin.sym} 1920 -620 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=MB3N W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 0 {name=l105 lab=obd}
C {lab_pin.sym} 1880 -500 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1920 -470 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1920 -500 0 0 {name=l108 lab=vss}
T {output buffer: two inverters, the second W=2/1 to drive a kit gate input and
about 20 fF of wire in a few hundred ps; MB3 is a dummy load that keeps q and qb equal} 1600 -720 0 0 0.2 0.2 {}
