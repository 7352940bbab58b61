v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 GHz clock buffer, true and complement} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=in}
C {opin.sym} -200 -30 0 0 {name=p2 lab=ck}
C {opin.sym} -200 0 0 0 {name=p3 lab=ckb}
C {iopin.sym} -200 30 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vss}
T {MATCHING DELAY} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NP1 nfin=3}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=delay1}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {3 fin: 3 to 2 keeps the pair from skewing the duty} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NP2 nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=delay1}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {2 fin: see NP1} 420 145 0 0 0.2 0.2 {}
C {cap.sym} 720 100 0 0 {name=C1 c=0.5f}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=delay1}
C {lab_pin.sym} 720 130 0 0 {name=l10 lab=vss}
T {with C2 centres the 8 GHz sampling point} 735 90 0 0 0.2 0.2 {}
C {pfet.sym} 980 100 0 0 {name=NQ1 nfin=3}
C {lab_pin.sym} 1000 70 0 0 {name=l11 lab=delay2}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=delay1}
C {lab_pin.sym} 1000 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l14 lab=vdd}
T {3 fin: as NP1} 940 145 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=NQ2 nfin=2}
C {lab_pin.sym} 1260 70 0 0 {name=l15 lab=delay2}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=delay1}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l18 lab=vss}
T {2 fin: as NP2} 1200 145 0 0 0.2 0.2 {}
C {cap.sym} 1500 100 0 0 {name=C2 c=0.5f}
C {lab_pin.sym} 1500 70 0 0 {name=l19 lab=delay2}
C {lab_pin.sym} 1500 130 0 0 {name=l20 lab=vss}
T {as C1} 1515 90 0 0 0.2 0.2 {}
T {PHASE SPLITTER} 140 230 0 0 0.3 0.3 {}
C {pfet.sym} 200 320 0 0 {name=NA1 nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 180 320 0 0 {name=l22 lab=delay2}
C {lab_pin.sym} 220 350 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l24 lab=vdd}
T {2 fin: same delay as the pass gate into s2} 160 365 0 0 0.2 0.2 {}
C {nfet.sym} 460 320 0 0 {name=NA2 nfin=2}
C {lab_pin.sym} 480 290 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 440 320 0 0 {name=l26 lab=delay2}
C {lab_pin.sym} 480 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l28 lab=vss}
T {2 fin: as NA1} 420 365 0 0 0.2 0.2 {}
C {nfet.sym} 720 320 0 0 {name=NG1 nfin=2}
C {lab_pin.sym} 740 290 0 0 {name=l29 lab=delay2}
C {lab_pin.sym} 700 320 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 740 350 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 740 320 0 0 {name=l32 lab=vss}
T {2 fin: pass gate matches the delay of NA1 and NA2} 680 365 0 0 0.2 0.2 {}
C {pfet.sym} 980 320 0 0 {name=NG2 nfin=2}
C {lab_pin.sym} 1000 290 0 0 {name=l33 lab=delay2}
C {lab_pin.sym} 960 320 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1000 350 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 1000 320 0 0 {name=l36 lab=vdd}
T {2 fin: pass gate p side} 940 365 0 0 0.2 0.2 {}
C {pfet.sym} 1240 320 0 0 {name=NC1 nfin=1}
C {lab_pin.sym} 1260 290 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 1220 320 0 0 {name=l38 lab=s1}
C {lab_pin.sym} 1260 350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1260 320 0 0 {name=l40 lab=vdd}
T {1 fin: aligns s1 and s2 without taking over} 1200 365 0 0 0.2 0.2 {}
C {nfet.sym} 1500 320 0 0 {name=NC2 nfin=1}
C {lab_pin.sym} 1520 290 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 1480 320 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 1520 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l44 lab=vss}
T {1 fin: as NC1} 1460 365 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=ND1 nfin=1}
C {lab_pin.sym} 220 510 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 180 540 0 0 {name=l46 lab=s2}
C {lab_pin.sym} 220 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=l48 lab=vdd}
T {1 fin: aligns s1 and s2 without taking over} 160 585 0 0 0.2 0.2 {}
C {nfet.sym} 460 540 0 0 {name=ND2 nfin=1}
C {lab_pin.sym} 480 510 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 440 540 0 0 {name=l50 lab=s2}
C {lab_pin.sym} 480 570 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l52 lab=vss}
T {1 fin: as ND1} 420 585 0 0 0.2 0.2 {}
T {OUTPUT DRIVERS} 140 670 0 0 0.3 0.3 {}
C {pfet.sym} 200 760 0 0 {name=NE1 nfin=6}
C {lab_pin.sym} 220 730 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 180 760 0 0 {name=l54 lab=s2}
C {lab_pin.sym} 220 790 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=l56 lab=vdd}
T {6 fin: 6 ps edge into two 8 GHz muxes and the latch pair} 160 805 0 0 0.2 0.2 {}
C {nfet.sym} 460 760 0 0 {name=NE2 nfin=6}
C {lab_pin.sym} 480 730 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 440 760 0 0 {name=l58 lab=s2}
C {lab_pin.sym} 480 790 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 480 760 0 0 {name=l60 lab=vss}
T {6 fin: as NE1} 420 805 0 0 0.2 0.2 {}
C {pfet.sym} 720 760 0 0 {name=NF1 nfin=6}
C {lab_pin.sym} 740 730 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 700 760 0 0 {name=l62 lab=s1}
C {lab_pin.sym} 740 790 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 740 760 0 0 {name=l64 lab=vdd}
T {6 fin: 6 ps edge into two 8 GHz muxes and the latch pair} 680 805 0 0 0.2 0.2 {}
C {nfet.sym} 980 760 0 0 {name=NF2 nfin=6}
C {lab_pin.sym} 1000 730 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} 960 760 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 1000 790 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l68 lab=vss}
T {6 fin: as NF1} 940 805 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 970 0 0 0.3 0.3 {}
C {wload.sym} 200 1040 0 0 {name=CW1}
C {lab_pin.sym} 200 1020 0 0 {name=l69 lab=delay1}
C {wload.sym} 320 1040 0 0 {name=CW2}
C {lab_pin.sym} 320 1020 0 0 {name=l70 lab=delay2}
C {wload.sym} 440 1040 0 0 {name=CW3}
C {lab_pin.sym} 440 1020 0 0 {name=l71 lab=s1}
C {wload.sym} 560 1040 0 0 {name=CW4}
C {lab_pin.sym} 560 1020 0 0 {name=l72 lab=s2}
