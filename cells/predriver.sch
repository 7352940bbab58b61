v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predriver for one tap group, true and complement} -60 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {opin.sym} -300 -70 0 0 {name=p2 lab=outp}
C {opin.sym} -300 -40 0 0 {name=p3 lab=outn}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}
T {INPUT INVERTER} 0 -420 0 0 0.3 0.3 {}
C {nfet.sym} 0 -340 0 0 {name=NBUFN nfin=6}
C {lab_pin.sym} 20 -370 0 0 {name=l53 lab=inb}
C {lab_pin.sym} -20 -340 0 0 {name=l54 lab=in}
C {lab_pin.sym} 20 -310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 -340 0 0 {name=l56 lab=vss}
T {6 fins: isolates the mux from the split's cross-coupled pair} 110 -360 0 0 0.2 0.2 {}
C {pfet.sym} 520 -340 0 0 {name=NBUFP nfin=7}
C {lab_pin.sym} 540 -370 0 0 {name=l57 lab=inb}
C {lab_pin.sym} 500 -340 0 0 {name=l58 lab=in}
C {lab_pin.sym} 540 -310 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 -340 0 0 {name=l60 lab=vdd}
T {7 fins: rise matched to fall} 630 -360 0 0 0.2 0.2 {}
T {PHASE SPLIT} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=NINVN nfin=7}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=early}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=inb}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {inverting branch} 110 -120 0 0 0.2 0.2 {}
C {pfet.sym} 520 -100 0 0 {name=NINVP nfin=7}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=early}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=inb}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=vdd}
T {inverting branch} 630 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 70 0 0 {name=NPASSN nfin=5}
C {lab_pin.sym} 20 40 0 0 {name=l9 lab=late}
C {lab_pin.sym} -20 70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 20 70 0 0 {name=l12 lab=vss}
T {always-on pass gate, delay matched to the inverter} 110 50 0 0 0.2 0.2 {}
C {pfet.sym} 520 70 0 0 {name=NPASSP nfin=5}
C {lab_pin.sym} 540 40 0 0 {name=l13 lab=late}
C {lab_pin.sym} 500 70 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 540 70 0 0 {name=l16 lab=vdd}
T {always-on pass gate, delay matched to the inverter} 630 50 0 0 0.2 0.2 {}
T {CROSS-COUPLED ALIGNMENT} 0 280 0 0 0.3 0.3 {}
C {nfet.sym} 0 360 0 0 {name=NHOLDN nfin=2}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=early}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=late}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
T {pulls the two crossings together} 110 340 0 0 0.2 0.2 {}
C {pfet.sym} 520 360 0 0 {name=NHOLDP nfin=2}
C {lab_pin.sym} 540 330 0 0 {name=l21 lab=early}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=late}
C {lab_pin.sym} 540 390 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 360 0 0 {name=l24 lab=vdd}
T {pulls the two crossings together} 630 340 0 0 0.2 0.2 {}
C {nfet.sym} 0 530 0 0 {name=NPUSHN nfin=2}
C {lab_pin.sym} 20 500 0 0 {name=l25 lab=late}
C {lab_pin.sym} -20 530 0 0 {name=l26 lab=early}
C {lab_pin.sym} 20 560 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 530 0 0 {name=l28 lab=vss}
T {pulls the two crossings together} 110 510 0 0 0.2 0.2 {}
C {pfet.sym} 520 530 0 0 {name=NPUSHP nfin=2}
C {lab_pin.sym} 540 500 0 0 {name=l29 lab=late}
C {lab_pin.sym} 500 530 0 0 {name=l30 lab=early}
C {lab_pin.sym} 540 560 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 530 0 0 {name=l32 lab=vdd}
T {pulls the two crossings together} 630 510 0 0 0.2 0.2 {}
T {OUTPUT STAGES} 0 740 0 0 0.3 0.3 {}
C {nfet.sym} 0 820 0 0 {name=NOUTPN nfin=20}
C {lab_pin.sym} 20 790 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 820 0 0 {name=l34 lab=late}
C {lab_pin.sym} 20 850 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 820 0 0 {name=l36 lab=vss}
T {20 fins: 8 units of switch gates, fed by the late phase} 110 800 0 0 0.2 0.2 {}
C {pfet.sym} 520 820 0 0 {name=NOUTPP nfin=22}
C {lab_pin.sym} 540 790 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 500 820 0 0 {name=l38 lab=late}
C {lab_pin.sym} 540 850 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 820 0 0 {name=l40 lab=vdd}
T {22 fins: rise matched to fall} 630 800 0 0 0.2 0.2 {}
C {nfet.sym} 0 990 0 0 {name=NOUTNN nfin=20}
C {lab_pin.sym} 20 960 0 0 {name=l41 lab=outn}
C {lab_pin.sym} -20 990 0 0 {name=l42 lab=early}
C {lab_pin.sym} 20 1020 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 990 0 0 {name=l44 lab=vss}
T {20 fins: same as the outp stage, fed by the early phase} 110 970 0 0 0.2 0.2 {}
C {pfet.sym} 520 990 0 0 {name=NOUTNP nfin=22}
C {lab_pin.sym} 540 960 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 500 990 0 0 {name=l46 lab=early}
C {lab_pin.sym} 540 1020 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 540 990 0 0 {name=l48 lab=vdd}
T {22 fins: same as the outp stage} 630 970 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1200 0 0 0.3 0.3 {}
C {wload.sym} 0 1280 0 0 {name=CW1}
C {lab_pin.sym} 0 1260 0 0 {name=l49 lab=early}
C {wload.sym} 120 1280 0 0 {name=CW2}
C {lab_pin.sym} 120 1260 0 0 {name=l50 lab=late}
C {wload.sym} 240 1280 0 0 {name=CW3}
C {lab_pin.sym} 240 1260 0 0 {name=l61 lab=inb}
