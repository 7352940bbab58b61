v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 0 0 0 {name=p3 lab=strobe}
C {opin.sym} -200 30 0 0 {name=p4 lab=decision}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vss}
T {INPUT PAIR AND CLOCK} 140 10 0 0 0.3 0.3 {}
C {nfet.sym} 200 100 0 0 {name=NCLOCK nfin=8}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {8 fin: decision in 35 to 71 ps over the corners} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NINP[9:0] nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=stackn}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {10 x 2 fin: 4.5 mV sigma, divided by the detector gain} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=NINN[9:0] nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=stackp}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {matched to NINP} 680 145 0 0 0.2 0.2 {}
T {LATCH} 140 320 0 0 0.3 0.3 {}
C {nfet.sym} 200 410 0 0 {name=NLATCHN[5:0] nfin=2}
C {lab_pin.sym} 220 380 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 180 410 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 220 440 0 0 {name=l15 lab=stackn}
C {lab_pin.sym} 220 410 0 0 {name=l16 lab=vss}
T {6 x 2 fin: its offset enters less than the pair} 160 455 0 0 0.2 0.2 {}
C {nfet.sym} 460 410 0 0 {name=NLATCHP[5:0] nfin=2}
C {lab_pin.sym} 480 380 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 440 410 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 480 440 0 0 {name=l19 lab=stackp}
C {lab_pin.sym} 480 410 0 0 {name=l20 lab=vss}
T {matched to NLATCHN} 420 455 0 0 0.2 0.2 {}
C {pfet.sym} 720 410 0 0 {name=NLOADN[3:0] nfin=1}
C {lab_pin.sym} 740 380 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 700 410 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 740 440 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 740 410 0 0 {name=l24 lab=vdd}
T {4 x 1 fin: acts late in the decision} 680 455 0 0 0.2 0.2 {}
C {pfet.sym} 980 410 0 0 {name=NLOADP[3:0] nfin=1}
C {lab_pin.sym} 1000 380 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 960 410 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1000 440 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1000 410 0 0 {name=l28 lab=vdd}
T {matched to NLOADN} 940 455 0 0 0.2 0.2 {}
T {PRECHARGE WHILE STROBE IS LOW} 140 630 0 0 0.3 0.3 {}
C {pfet.sym} 200 720 0 0 {name=NRESETN nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 180 720 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 220 750 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l32 lab=vdd}
T {2 fin: outputs high within 0.5 ns} 160 765 0 0 0.2 0.2 {}
C {pfet.sym} 460 720 0 0 {name=NRESETP nfin=2}
C {lab_pin.sym} 480 690 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 440 720 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 480 750 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 480 720 0 0 {name=l36 lab=vdd}
T {as NRESETN} 420 765 0 0 0.2 0.2 {}
C {pfet.sym} 720 720 0 0 {name=NRESETSN nfin=1}
C {lab_pin.sym} 740 690 0 0 {name=l37 lab=stackn}
C {lab_pin.sym} 700 720 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 740 750 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l40 lab=vdd}
T {1 fin: clears the stack, no memory} 680 765 0 0 0.2 0.2 {}
C {pfet.sym} 980 720 0 0 {name=NRESETSP nfin=1}
C {lab_pin.sym} 1000 690 0 0 {name=l41 lab=stackp}
C {lab_pin.sym} 960 720 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 1000 750 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1000 720 0 0 {name=l44 lab=vdd}
T {as NRESETSN} 940 765 0 0 0.2 0.2 {}
T {BUFFERS} 140 940 0 0 0.3 0.3 {}
C {pfet.sym} 200 1030 0 0 {name=NBUFP1 nfin=1}
C {lab_pin.sym} 220 1000 0 0 {name=l45 lab=bufp}
C {lab_pin.sym} 180 1030 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 220 1060 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l48 lab=vdd}
T {1 fin: equal loads on outp and outn} 160 1075 0 0 0.2 0.2 {}
C {nfet.sym} 460 1030 0 0 {name=NBUFP2 nfin=1}
C {lab_pin.sym} 480 1000 0 0 {name=l49 lab=bufp}
C {lab_pin.sym} 440 1030 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 480 1060 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 480 1030 0 0 {name=l52 lab=vss}
T {as NBUFP1} 420 1075 0 0 0.2 0.2 {}
C {pfet.sym} 720 1030 0 0 {name=NBUFN1 nfin=1}
C {lab_pin.sym} 740 1000 0 0 {name=l53 lab=bufn}
C {lab_pin.sym} 700 1030 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 740 1060 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 740 1030 0 0 {name=l56 lab=vdd}
T {as NBUFP1} 680 1075 0 0 0.2 0.2 {}
C {nfet.sym} 980 1030 0 0 {name=NBUFN2 nfin=1}
C {lab_pin.sym} 1000 1000 0 0 {name=l57 lab=bufn}
C {lab_pin.sym} 960 1030 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1000 1060 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1000 1030 0 0 {name=l60 lab=vss}
T {as NBUFP1} 940 1075 0 0 0.2 0.2 {}
T {SR LATCH, HOLDS THE DECISION WHILE STROBE IS LOW} 140 1250 0 0 0.3 0.3 {}
C {pfet.sym} 200 1340 0 0 {name=NSETP1 nfin=2}
C {lab_pin.sym} 220 1310 0 0 {name=l61 lab=norq}
C {lab_pin.sym} 180 1340 0 0 {name=l62 lab=bufp}
C {lab_pin.sym} 220 1370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 1340 0 0 {name=l64 lab=vdd}
T {2 fin: stacked pull-up of the NOR} 160 1385 0 0 0.2 0.2 {}
C {pfet.sym} 460 1340 0 0 {name=NSETP2 nfin=2}
C {lab_pin.sym} 480 1310 0 0 {name=l65 lab=q}
C {lab_pin.sym} 440 1340 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 480 1370 0 0 {name=l67 lab=norq}
C {lab_pin.sym} 480 1340 0 0 {name=l68 lab=vdd}
T {as NSETP1} 420 1385 0 0 0.2 0.2 {}
C {nfet.sym} 720 1340 0 0 {name=NSETN1 nfin=1}
C {lab_pin.sym} 740 1310 0 0 {name=l69 lab=q}
C {lab_pin.sym} 700 1340 0 0 {name=l70 lab=bufp}
C {lab_pin.sym} 740 1370 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 740 1340 0 0 {name=l72 lab=vss}
T {1 fin: minimum} 680 1385 0 0 0.2 0.2 {}
C {nfet.sym} 980 1340 0 0 {name=NSETN2 nfin=1}
C {lab_pin.sym} 1000 1310 0 0 {name=l73 lab=q}
C {lab_pin.sym} 960 1340 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1000 1370 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1000 1340 0 0 {name=l76 lab=vss}
T {as NSETN1} 940 1385 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1340 0 0 {name=NRSTP1 nfin=2}
C {lab_pin.sym} 1260 1310 0 0 {name=l77 lab=norqb}
C {lab_pin.sym} 1220 1340 0 0 {name=l78 lab=bufn}
C {lab_pin.sym} 1260 1370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1260 1340 0 0 {name=l80 lab=vdd}
T {as NSETP1} 1200 1385 0 0 0.2 0.2 {}
C {pfet.sym} 200 1560 0 0 {name=NRSTP2 nfin=2}
C {lab_pin.sym} 220 1530 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 180 1560 0 0 {name=l82 lab=q}
C {lab_pin.sym} 220 1590 0 0 {name=l83 lab=norqb}
C {lab_pin.sym} 220 1560 0 0 {name=l84 lab=vdd}
T {as NSETP1} 160 1605 0 0 0.2 0.2 {}
C {nfet.sym} 460 1560 0 0 {name=NRSTN1 nfin=1}
C {lab_pin.sym} 480 1530 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 440 1560 0 0 {name=l86 lab=bufn}
C {lab_pin.sym} 480 1590 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 480 1560 0 0 {name=l88 lab=vss}
T {as NSETN1} 420 1605 0 0 0.2 0.2 {}
C {nfet.sym} 720 1560 0 0 {name=NRSTN2 nfin=1}
C {lab_pin.sym} 740 1530 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 700 1560 0 0 {name=l90 lab=q}
C {lab_pin.sym} 740 1590 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=l92 lab=vss}
T {as NSETN1} 680 1605 0 0 0.2 0.2 {}
T {OUTPUT} 140 1780 0 0 0.3 0.3 {}
C {pfet.sym} 200 1870 0 0 {name=NOUT1 nfin=2}
C {lab_pin.sym} 220 1840 0 0 {name=l93 lab=decision}
C {lab_pin.sym} 180 1870 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 220 1900 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 220 1870 0 0 {name=l96 lab=vdd}
T {2 fin: drives the wire to the logic} 160 1915 0 0 0.2 0.2 {}
C {nfet.sym} 460 1870 0 0 {name=NOUT2 nfin=2}
C {lab_pin.sym} 480 1840 0 0 {name=l97 lab=decision}
C {lab_pin.sym} 440 1870 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 480 1900 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 480 1870 0 0 {name=l100 lab=vss}
T {as NOUT1} 420 1915 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 2090 0 0 0.3 0.3 {}
C {wload.sym} 200 2200 0 0 {name=CW1}
C {lab_pin.sym} 200 2180 0 0 {name=l101 lab=tail}
C {wload.sym} 320 2200 0 0 {name=CW2}
C {lab_pin.sym} 320 2180 0 0 {name=l102 lab=stackn}
C {wload.sym} 440 2200 0 0 {name=CW3}
C {lab_pin.sym} 440 2180 0 0 {name=l103 lab=stackp}
C {wload.sym} 560 2200 0 0 {name=CW4}
C {lab_pin.sym} 560 2180 0 0 {name=l104 lab=outn}
C {wload.sym} 680 2200 0 0 {name=CW5}
C {lab_pin.sym} 680 2180 0 0 {name=l105 lab=outp}
C {wload.sym} 800 2200 0 0 {name=CW6}
C {lab_pin.sym} 800 2180 0 0 {name=l106 lab=bufp}
C {wload.sym} 920 2200 0 0 {name=CW7}
C {lab_pin.sym} 920 2180 0 0 {name=l107 lab=bufn}
C {wload.sym} 1040 2200 0 0 {name=CW8}
C {lab_pin.sym} 1040 2180 0 0 {name=l108 lab=norq}
C {wload.sym} 1160 2200 0 0 {name=CW9}
C {lab_pin.sym} 1160 2180 0 0 {name=l109 lab=norqb}
C {wload.sym} 1280 2200 0 0 {name=CW10}
C {lab_pin.sym} 1280 2180 0 0 {name=l110 lab=q}
C {wload.sym} 200 2420 0 0 {name=CW11}
C {lab_pin.sym} 200 2400 0 0 {name=l111 lab=qb}
