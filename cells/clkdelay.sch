v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {differential clock delay, four inverters a side} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=inn}
C {opin.sym} -200 0 0 0 {name=p3 lab=outp}
C {opin.sym} -200 30 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vss}
T {Minimum inverters and no capacitors: a stage slowed by a capacitor lost swing at 8 GHz and} 140 -100 0 0 0.2 0.2 {}
T {delayed the 8 GHz clock less than the 4 GHz one.} 140 -80 0 0 0.2 0.2 {}
T {TRUE SIDE} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NA1 nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ap}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {1 fin: least drive, so the most delay for each stage} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NA2 nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {1 fin: as NA1} 420 145 0 0 0.2 0.2 {}
C {pfet.sym} 720 100 0 0 {name=NB1 nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {1 fin: as NA1} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NB2 nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {1 fin: as NA1} 940 145 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=NC1 nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=cp}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 220 350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vdd}
T {1 fin: as NA1} 160 365 0 0 0.2 0.2 {}
C {nfet.sym} 460 320 0 0 {name=NC2 nfin=1}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=cp}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vss}
T {1 fin: as NA1} 420 365 0 0 0.2 0.2 {}
C {pfet.sym} 720 320 0 0 {name=ND1 nfin=2}
C {lab_pin.sym} 740 290 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 700 320 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 740 350 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 740 320 0 0 {name=l28 lab=vdd}
T {2 fin: drives the receiver's 6-fin inputs} 680 365 0 0 0.2 0.2 {}
C {nfet.sym} 980 320 0 0 {name=ND2 nfin=2}
C {lab_pin.sym} 1000 290 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 960 320 0 0 {name=l30 lab=cp}
C {lab_pin.sym} 1000 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l32 lab=vss}
T {2 fin: as ND1} 940 365 0 0 0.2 0.2 {}
T {COMPLEMENT SIDE} 140 470 0 0 0.3 0.3 {}
C {pfet.sym} 200 560 0 0 {name=NA3 nfin=1}
C {lab_pin.sym} 220 530 0 0 {name=l33 lab=an}
C {lab_pin.sym} 180 560 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 220 590 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 560 0 0 {name=l36 lab=vdd}
T {1 fin: as NA1} 160 605 0 0 0.2 0.2 {}
C {nfet.sym} 460 560 0 0 {name=NA4 nfin=1}
C {lab_pin.sym} 480 530 0 0 {name=l37 lab=an}
C {lab_pin.sym} 440 560 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 480 590 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 480 560 0 0 {name=l40 lab=vss}
T {1 fin: as NA1} 420 605 0 0 0.2 0.2 {}
C {pfet.sym} 720 560 0 0 {name=NB3 nfin=1}
C {lab_pin.sym} 740 530 0 0 {name=l41 lab=bn}
C {lab_pin.sym} 700 560 0 0 {name=l42 lab=an}
C {lab_pin.sym} 740 590 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 740 560 0 0 {name=l44 lab=vdd}
T {1 fin: as NA1} 680 605 0 0 0.2 0.2 {}
C {nfet.sym} 980 560 0 0 {name=NB4 nfin=1}
C {lab_pin.sym} 1000 530 0 0 {name=l45 lab=bn}
C {lab_pin.sym} 960 560 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1000 590 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1000 560 0 0 {name=l48 lab=vss}
T {1 fin: as NA1} 940 605 0 0 0.2 0.2 {}
C {pfet.sym} 200 780 0 0 {name=NC3 nfin=1}
C {lab_pin.sym} 220 750 0 0 {name=l49 lab=cn}
C {lab_pin.sym} 180 780 0 0 {name=l50 lab=bn}
C {lab_pin.sym} 220 810 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l52 lab=vdd}
T {1 fin: as NA1} 160 825 0 0 0.2 0.2 {}
C {nfet.sym} 460 780 0 0 {name=NC4 nfin=1}
C {lab_pin.sym} 480 750 0 0 {name=l53 lab=cn}
C {lab_pin.sym} 440 780 0 0 {name=l54 lab=bn}
C {lab_pin.sym} 480 810 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 480 780 0 0 {name=l56 lab=vss}
T {1 fin: as NA1} 420 825 0 0 0.2 0.2 {}
C {pfet.sym} 720 780 0 0 {name=ND3 nfin=2}
C {lab_pin.sym} 740 750 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 700 780 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 740 810 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 740 780 0 0 {name=l60 lab=vdd}
T {2 fin: as ND1} 680 825 0 0 0.2 0.2 {}
C {nfet.sym} 980 780 0 0 {name=ND4 nfin=2}
C {lab_pin.sym} 1000 750 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 960 780 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 1000 810 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1000 780 0 0 {name=l64 lab=vss}
T {2 fin: as ND1} 940 825 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 930 0 0 0.3 0.3 {}
C {wload.sym} 200 1000 0 0 {name=CW1}
C {lab_pin.sym} 200 980 0 0 {name=l65 lab=ap}
C {wload.sym} 320 1000 0 0 {name=CW2}
C {lab_pin.sym} 320 980 0 0 {name=l66 lab=bp}
C {wload.sym} 440 1000 0 0 {name=CW3}
C {lab_pin.sym} 440 980 0 0 {name=l67 lab=cp}
C {wload.sym} 560 1000 0 0 {name=CW4}
C {lab_pin.sym} 560 980 0 0 {name=l68 lab=an}
C {wload.sym} 680 1000 0 0 {name=CW5}
C {lab_pin.sym} 680 980 0 0 {name=l69 lab=bn}
C {wload.sym} 800 1000 0 0 {name=CW6}
C {lab_pin.sym} 800 980 0 0 {name=l70 lab=cn}
