v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip-flop on the 8 GHz clock, odd stream one cycle late} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=ck}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ckb}
C {opin.sym} -200 30 0 0 {name=p4 lab=q}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vss}
T {MASTER, OPEN WHILE CK IS LOW} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NM1 nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=mp}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {2 fin: d pull-up, sets up as fast as the main mux b latch} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=NM2 nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=xm}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=mp}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
T {clock, xm then held by its keeper} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=NM3 nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=xm}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=mn}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {clock, 1:1 with the data device} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NM4 nfin=2}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=mn}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=d}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {2 fin: d pull-down, as NM1} 940 145 0 0 0.2 0.2 {}
T {SLAVE, OPEN WHILE CK IS HIGH} 140 230 0 0 0.3 0.3 {}
C {pfet.sym} 200 320 0 0 {name=NL1 nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=lp}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=xm}
C {lab_pin.sym} 220 350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vdd}
T {2 fin: xs edge set by fins more than by its wire} 160 365 0 0 0.2 0.2 {}
C {pfet.sym} 460 320 0 0 {name=NL2 nfin=2}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=xs}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=lp}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vdd}
T {clock, xs then held by its keeper} 420 365 0 0 0.2 0.2 {}
C {nfet.sym} 720 320 0 0 {name=NL3 nfin=2}
C {lab_pin.sym} 740 290 0 0 {name=l25 lab=xs}
C {lab_pin.sym} 700 320 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 740 350 0 0 {name=l27 lab=ln}
C {lab_pin.sym} 740 320 0 0 {name=l28 lab=vss}
T {clock, 1:1 with the data device} 680 365 0 0 0.2 0.2 {}
C {nfet.sym} 980 320 0 0 {name=NL4 nfin=2}
C {lab_pin.sym} 1000 290 0 0 {name=l29 lab=ln}
C {lab_pin.sym} 960 320 0 0 {name=l30 lab=xm}
C {lab_pin.sym} 1000 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l32 lab=vss}
T {2 fin: as NL1} 940 365 0 0 0.2 0.2 {}
T {RC DELAY TO THE POST MUX} 140 450 0 0 0.3 0.3 {}
C {pfet.sym} 200 540 0 0 {name=NU1 nfin=4}
C {lab_pin.sym} 220 510 0 0 {name=l33 lab=qd}
C {lab_pin.sym} 180 540 0 0 {name=l34 lab=xs}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=l36 lab=vdd}
T {4 fin: drives RQ CQ with little wire dependence} 160 585 0 0 0.2 0.2 {}
C {nfet.sym} 460 540 0 0 {name=NU2 nfin=4}
C {lab_pin.sym} 480 510 0 0 {name=l37 lab=qd}
C {lab_pin.sym} 440 540 0 0 {name=l38 lab=xs}
C {lab_pin.sym} 480 570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l40 lab=vss}
T {4 fin: as NU1} 420 585 0 0 0.2 0.2 {}
C {cap.sym} 720 540 0 0 {name=CQ c=1f}
C {lab_pin.sym} 720 510 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 720 570 0 0 {name=l42 lab=vss}
T {The post mux samples q at the same edge that moves it, so q must wait out the mux hold and still meet its setup. RQ CQ holds q back at the fast corners, and its spread (rfac cfac, 0.72 to 1.32) is smaller than a gate delay spread.} 735 530 0 0 0.2 0.2 {}
C {pfet.sym} 980 540 0 0 {name=NV1 nfin=4}
C {lab_pin.sym} 1000 510 0 0 {name=l43 lab=q}
C {lab_pin.sym} 960 540 0 0 {name=l44 lab=qb}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 540 0 0 {name=l46 lab=vdd}
T {4 fin: restores the slow RC edge into the post mux} 940 585 0 0 0.2 0.2 {}
C {nfet.sym} 1240 540 0 0 {name=NV2 nfin=4}
C {lab_pin.sym} 1260 510 0 0 {name=l47 lab=q}
C {lab_pin.sym} 1220 540 0 0 {name=l48 lab=qb}
C {lab_pin.sym} 1260 570 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1260 540 0 0 {name=l50 lab=vss}
T {4 fin: as NV1} 1200 585 0 0 0.2 0.2 {}
C {res.sym} 1500 540 0 0 {name=RQ r=8k}
C {lab_pin.sym} 1500 510 0 0 {name=l112 lab=qd}
C {lab_pin.sym} 1500 570 0 0 {name=l113 lab=qb}
T {8k with 1 fF: q moves 23 to 55 ps after ck over the corners and wire loads} 1460 585 0 0 0.2 0.2 {}
T {KEEPERS} 140 670 0 0 0.3 0.3 {}
T {A keeper is off while its latch is open, so a write never fights it.} 140 700 0 0 0.2 0.2 {}
C {pfet.sym} 200 760 0 0 {name=NKM1 nfin=1}
C {lab_pin.sym} 220 730 0 0 {name=l51 lab=km}
C {lab_pin.sym} 180 760 0 0 {name=l52 lab=xm}
C {lab_pin.sym} 220 790 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=l54 lab=vdd}
T {1 fin: smallest load on xm} 160 805 0 0 0.2 0.2 {}
C {nfet.sym} 460 760 0 0 {name=NKM2 nfin=1}
C {lab_pin.sym} 480 730 0 0 {name=l55 lab=km}
C {lab_pin.sym} 440 760 0 0 {name=l56 lab=xm}
C {lab_pin.sym} 480 790 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 480 760 0 0 {name=l58 lab=vss}
T {1 fin: as NKM1} 420 805 0 0 0.2 0.2 {}
C {pfet.sym} 720 760 0 0 {name=NKM3 nfin=1}
C {lab_pin.sym} 740 730 0 0 {name=l59 lab=kmp}
C {lab_pin.sym} 700 760 0 0 {name=l60 lab=km}
C {lab_pin.sym} 740 790 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 740 760 0 0 {name=l62 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is high} 680 805 0 0 0.2 0.2 {}
C {pfet.sym} 980 760 0 0 {name=NKM4 nfin=1}
C {lab_pin.sym} 1000 730 0 0 {name=l63 lab=xm}
C {lab_pin.sym} 960 760 0 0 {name=l64 lab=ckb}
C {lab_pin.sym} 1000 790 0 0 {name=l65 lab=kmp}
C {lab_pin.sym} 1000 760 0 0 {name=l66 lab=vdd}
T {clock, 1 fin as the keeper, next to xm against charge sharing} 940 805 0 0 0.2 0.2 {}
C {nfet.sym} 1240 760 0 0 {name=NKM5 nfin=1}
C {lab_pin.sym} 1260 730 0 0 {name=l67 lab=xm}
C {lab_pin.sym} 1220 760 0 0 {name=l68 lab=ck}
C {lab_pin.sym} 1260 790 0 0 {name=l69 lab=kmn}
C {lab_pin.sym} 1260 760 0 0 {name=l70 lab=vss}
T {clock, as NKM4} 1200 805 0 0 0.2 0.2 {}
C {nfet.sym} 1500 760 0 0 {name=NKM6 nfin=1}
C {lab_pin.sym} 1520 730 0 0 {name=l71 lab=kmn}
C {lab_pin.sym} 1480 760 0 0 {name=l72 lab=km}
C {lab_pin.sym} 1520 790 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 760 0 0 {name=l74 lab=vss}
T {1 fin: as NKM3} 1460 805 0 0 0.2 0.2 {}
C {pfet.sym} 200 980 0 0 {name=NKS1 nfin=1}
C {lab_pin.sym} 220 950 0 0 {name=l75 lab=ks}
C {lab_pin.sym} 180 980 0 0 {name=l76 lab=xs}
C {lab_pin.sym} 220 1010 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l78 lab=vdd}
T {1 fin: smallest load on xs} 160 1025 0 0 0.2 0.2 {}
C {nfet.sym} 460 980 0 0 {name=NKS2 nfin=1}
C {lab_pin.sym} 480 950 0 0 {name=l79 lab=ks}
C {lab_pin.sym} 440 980 0 0 {name=l80 lab=xs}
C {lab_pin.sym} 480 1010 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 480 980 0 0 {name=l82 lab=vss}
T {1 fin: as NKS1} 420 1025 0 0 0.2 0.2 {}
C {pfet.sym} 720 980 0 0 {name=NKS3 nfin=1}
C {lab_pin.sym} 740 950 0 0 {name=l83 lab=ksp}
C {lab_pin.sym} 700 980 0 0 {name=l84 lab=ks}
C {lab_pin.sym} 740 1010 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 740 980 0 0 {name=l86 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is low} 680 1025 0 0 0.2 0.2 {}
C {pfet.sym} 980 980 0 0 {name=NKS4 nfin=1}
C {lab_pin.sym} 1000 950 0 0 {name=l87 lab=xs}
C {lab_pin.sym} 960 980 0 0 {name=l88 lab=ck}
C {lab_pin.sym} 1000 1010 0 0 {name=l89 lab=ksp}
C {lab_pin.sym} 1000 980 0 0 {name=l90 lab=vdd}
T {clock, 1 fin as the keeper, next to xs against charge sharing} 940 1025 0 0 0.2 0.2 {}
C {nfet.sym} 1240 980 0 0 {name=NKS5 nfin=1}
C {lab_pin.sym} 1260 950 0 0 {name=l91 lab=xs}
C {lab_pin.sym} 1220 980 0 0 {name=l92 lab=ckb}
C {lab_pin.sym} 1260 1010 0 0 {name=l93 lab=ksn}
C {lab_pin.sym} 1260 980 0 0 {name=l94 lab=vss}
T {clock, as NKS4} 1200 1025 0 0 0.2 0.2 {}
C {nfet.sym} 1500 980 0 0 {name=NKS6 nfin=1}
C {lab_pin.sym} 1520 950 0 0 {name=l95 lab=ksn}
C {lab_pin.sym} 1480 980 0 0 {name=l96 lab=ks}
C {lab_pin.sym} 1520 1010 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1520 980 0 0 {name=l98 lab=vss}
T {1 fin: as NKS3} 1460 1025 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 1210 0 0 0.3 0.3 {}
C {wload.sym} 200 1280 0 0 {name=CW1}
C {lab_pin.sym} 200 1260 0 0 {name=l99 lab=km}
C {wload.sym} 320 1280 0 0 {name=CW2}
C {lab_pin.sym} 320 1260 0 0 {name=l100 lab=kmn}
C {wload.sym} 440 1280 0 0 {name=CW3}
C {lab_pin.sym} 440 1260 0 0 {name=l101 lab=kmp}
C {wload.sym} 560 1280 0 0 {name=CW4}
C {lab_pin.sym} 560 1260 0 0 {name=l102 lab=ks}
C {wload.sym} 680 1280 0 0 {name=CW5}
C {lab_pin.sym} 680 1260 0 0 {name=l103 lab=ksn}
C {wload.sym} 800 1280 0 0 {name=CW6}
C {lab_pin.sym} 800 1260 0 0 {name=l104 lab=ksp}
C {wload.sym} 920 1280 0 0 {name=CW7}
C {lab_pin.sym} 920 1260 0 0 {name=l105 lab=ln}
C {wload.sym} 1040 1280 0 0 {name=CW8}
C {lab_pin.sym} 1040 1260 0 0 {name=l106 lab=lp}
C {wload.sym} 1160 1280 0 0 {name=CW9}
C {lab_pin.sym} 1160 1260 0 0 {name=l107 lab=mn}
C {wload.sym} 1280 1280 0 0 {name=CW10}
C {lab_pin.sym} 1280 1260 0 0 {name=l108 lab=mp}
C {wload.sym} 1400 1280 0 0 {name=CW11}
C {lab_pin.sym} 1400 1260 0 0 {name=l109 lab=qb}
C {wload.sym} 1520 1280 0 0 {name=CW12}
C {lab_pin.sym} 1520 1260 0 0 {name=l110 lab=xm}
C {wload.sym} 200 1400 0 0 {name=CW13}
C {lab_pin.sym} 200 1380 0 0 {name=l111 lab=xs}
C {wload.sym} 320 1400 0 0 {name=CW14}
C {lab_pin.sym} 320 1380 0 0 {name=l114 lab=qd}
