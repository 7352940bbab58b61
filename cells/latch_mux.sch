v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 latch mux, a and b both taken at the rising edge of ck} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=b}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 30 0 0 {name=p4 lab=ckb}
C {opin.sym} -200 60 0 0 {name=p5 lab=out}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
T {A LATCH, OPEN WHILE CK IS LOW} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NA1 nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ap}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {1 fin: a pull-up, bits of 250 ps or longer} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=NA2 nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=xa}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
T {clock, leaves xa as a dynamic C2MOS node for up to 250 ps} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=NA3 nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=xa}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=an}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {clock, 1:1 with the data device} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NA4 nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=an}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {1 fin: a pull-down, as NA1} 940 145 0 0 0.2 0.2 {}
T {B LATCH, OPEN WHILE CK IS LOW} 140 230 0 0 0.3 0.3 {}
C {nfet.sym} 200 320 0 0 {name=NG1 nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=b}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 220 350 0 0 {name=l19 lab=yb}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vss}
T {1 fin: pass gate for bits of 250 ps or longer, yb then held dynamically on NB1 and NB4} 160 365 0 0 0.2 0.2 {}
C {pfet.sym} 460 320 0 0 {name=NG2 nfin=1}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=b}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vdd}
T {1 fin: p side, full swing on yb} 420 365 0 0 0.2 0.2 {}
T {B RETIMING LATCH, OPEN WHILE CK IS HIGH} 140 450 0 0 0.3 0.3 {}
C {pfet.sym} 200 540 0 0 {name=NB1 nfin=1}
C {lab_pin.sym} 220 510 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 180 540 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 220 570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=l28 lab=vdd}
T {1 fin: yb pull-up, bits of 250 ps or longer} 160 585 0 0 0.2 0.2 {}
C {pfet.sym} 460 540 0 0 {name=NB2 nfin=1}
C {lab_pin.sym} 480 510 0 0 {name=l29 lab=xb}
C {lab_pin.sym} 440 540 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 480 570 0 0 {name=l31 lab=bp}
C {lab_pin.sym} 480 540 0 0 {name=l32 lab=vdd}
T {clock, leaves xb as a dynamic C2MOS node for up to 250 ps} 420 585 0 0 0.2 0.2 {}
C {nfet.sym} 720 540 0 0 {name=NB3 nfin=1}
C {lab_pin.sym} 740 510 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 700 540 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 740 570 0 0 {name=l35 lab=bn}
C {lab_pin.sym} 740 540 0 0 {name=l36 lab=vss}
T {clock, 1:1 with the data device} 680 585 0 0 0.2 0.2 {}
C {nfet.sym} 980 540 0 0 {name=NB4 nfin=1}
C {lab_pin.sym} 1000 510 0 0 {name=l37 lab=bn}
C {lab_pin.sym} 960 540 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 1000 570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1000 540 0 0 {name=l40 lab=vss}
T {1 fin: yb pull-down, as NB1} 940 585 0 0 0.2 0.2 {}
T {OUTPUT MUX} 140 670 0 0 0.3 0.3 {}
C {pfet.sym} 200 760 0 0 {name=NS1 nfin=2}
C {lab_pin.sym} 220 730 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 180 760 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 220 790 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=l44 lab=vdd}
T {2 fin: drives a into the next stage while ck is high} 160 805 0 0 0.2 0.2 {}
C {pfet.sym} 460 760 0 0 {name=NS2 nfin=2}
C {lab_pin.sym} 480 730 0 0 {name=l45 lab=out}
C {lab_pin.sym} 440 760 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 480 790 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 480 760 0 0 {name=l48 lab=vdd}
T {clock, as wide as the data device} 420 805 0 0 0.2 0.2 {}
C {nfet.sym} 720 760 0 0 {name=NS3 nfin=2}
C {lab_pin.sym} 740 730 0 0 {name=l49 lab=out}
C {lab_pin.sym} 700 760 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 740 790 0 0 {name=l51 lab=sn}
C {lab_pin.sym} 740 760 0 0 {name=l52 lab=vss}
T {clock, as wide as the data device} 680 805 0 0 0.2 0.2 {}
C {nfet.sym} 980 760 0 0 {name=NS4 nfin=2}
C {lab_pin.sym} 1000 730 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 960 760 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 1000 790 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l56 lab=vss}
T {2 fin: drives a into the next stage while ck is high} 940 805 0 0 0.2 0.2 {}
C {pfet.sym} 1240 760 0 0 {name=NT1 nfin=2}
C {lab_pin.sym} 1260 730 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 1220 760 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 1260 790 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 760 0 0 {name=l60 lab=vdd}
T {2 fin: drives b into the next stage while ck is low} 1200 805 0 0 0.2 0.2 {}
C {pfet.sym} 1500 760 0 0 {name=NT2 nfin=2}
C {lab_pin.sym} 1520 730 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1480 760 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1520 790 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 1520 760 0 0 {name=l64 lab=vdd}
T {clock, as wide as the data device} 1460 805 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=NT3 nfin=2}
C {lab_pin.sym} 220 950 0 0 {name=l65 lab=out}
C {lab_pin.sym} 180 980 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 220 1010 0 0 {name=l67 lab=tn}
C {lab_pin.sym} 220 980 0 0 {name=l68 lab=vss}
T {clock, as wide as the data device} 160 1025 0 0 0.2 0.2 {}
C {nfet.sym} 460 980 0 0 {name=NT4 nfin=2}
C {lab_pin.sym} 480 950 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 440 980 0 0 {name=l70 lab=xb}
C {lab_pin.sym} 480 1010 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 480 980 0 0 {name=l72 lab=vss}
T {2 fin: drives b into the next stage while ck is low} 420 1025 0 0 0.2 0.2 {}
T {BLEED RESISTORS} 140 1110 0 0 0.3 0.3 {}
C {res.sym} 200 1200 0 0 {name=R1 r=100meg}
C {lab_pin.sym} 200 1170 0 0 {name=l73 lab=an}
C {lab_pin.sym} 200 1230 0 0 {name=l74 lab=vss}
T {DC path for the operating point at every node that can float. A held level droops about 6 mV in 250 ps.} 215 1190 0 0 0.2 0.2 {}
C {res.sym} 460 1200 0 0 {name=R2 r=100meg}
C {lab_pin.sym} 460 1170 0 0 {name=l75 lab=ap}
C {lab_pin.sym} 460 1230 0 0 {name=l76 lab=vss}
T {as R1} 475 1190 0 0 0.2 0.2 {}
C {res.sym} 720 1200 0 0 {name=R3 r=100meg}
C {lab_pin.sym} 720 1170 0 0 {name=l77 lab=bn}
C {lab_pin.sym} 720 1230 0 0 {name=l78 lab=vss}
T {as R1} 735 1190 0 0 0.2 0.2 {}
C {res.sym} 980 1200 0 0 {name=R4 r=100meg}
C {lab_pin.sym} 980 1170 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 980 1230 0 0 {name=l80 lab=vss}
T {as R1} 995 1190 0 0 0.2 0.2 {}
C {res.sym} 1240 1200 0 0 {name=R5 r=100meg}
C {lab_pin.sym} 1240 1170 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 1240 1230 0 0 {name=l82 lab=vss}
T {as R1} 1255 1190 0 0 0.2 0.2 {}
C {res.sym} 1500 1200 0 0 {name=R6 r=100meg}
C {lab_pin.sym} 1500 1170 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 1500 1230 0 0 {name=l84 lab=vss}
T {as R1} 1515 1190 0 0 0.2 0.2 {}
C {res.sym} 200 1420 0 0 {name=R7 r=100meg}
C {lab_pin.sym} 200 1390 0 0 {name=l85 lab=tn}
C {lab_pin.sym} 200 1450 0 0 {name=l86 lab=vss}
T {as R1} 215 1410 0 0 0.2 0.2 {}
C {res.sym} 460 1420 0 0 {name=R8 r=100meg}
C {lab_pin.sym} 460 1390 0 0 {name=l87 lab=tp}
C {lab_pin.sym} 460 1450 0 0 {name=l88 lab=vss}
T {as R1} 475 1410 0 0 0.2 0.2 {}
C {res.sym} 720 1420 0 0 {name=R9 r=100meg}
C {lab_pin.sym} 720 1390 0 0 {name=l89 lab=xa}
C {lab_pin.sym} 720 1450 0 0 {name=l90 lab=vss}
T {as R1} 735 1410 0 0 0.2 0.2 {}
C {res.sym} 980 1420 0 0 {name=R10 r=100meg}
C {lab_pin.sym} 980 1390 0 0 {name=l91 lab=xb}
C {lab_pin.sym} 980 1450 0 0 {name=l92 lab=vss}
T {as R1} 995 1410 0 0 0.2 0.2 {}
C {res.sym} 1240 1420 0 0 {name=R11 r=100meg}
C {lab_pin.sym} 1240 1390 0 0 {name=l93 lab=yb}
C {lab_pin.sym} 1240 1450 0 0 {name=l94 lab=vss}
T {as R1} 1255 1410 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 1630 0 0 0.3 0.3 {}
C {wload.sym} 200 1700 0 0 {name=CW1}
C {lab_pin.sym} 200 1680 0 0 {name=l95 lab=an}
C {wload.sym} 320 1700 0 0 {name=CW2}
C {lab_pin.sym} 320 1680 0 0 {name=l96 lab=ap}
C {wload.sym} 440 1700 0 0 {name=CW3}
C {lab_pin.sym} 440 1680 0 0 {name=l97 lab=bn}
C {wload.sym} 560 1700 0 0 {name=CW4}
C {lab_pin.sym} 560 1680 0 0 {name=l98 lab=bp}
C {wload.sym} 680 1700 0 0 {name=CW5}
C {lab_pin.sym} 680 1680 0 0 {name=l99 lab=sn}
C {wload.sym} 800 1700 0 0 {name=CW6}
C {lab_pin.sym} 800 1680 0 0 {name=l100 lab=sp}
C {wload.sym} 920 1700 0 0 {name=CW7}
C {lab_pin.sym} 920 1680 0 0 {name=l101 lab=tn}
C {wload.sym} 1040 1700 0 0 {name=CW8}
C {lab_pin.sym} 1040 1680 0 0 {name=l102 lab=tp}
C {wload.sym} 1160 1700 0 0 {name=CW9}
C {lab_pin.sym} 1160 1680 0 0 {name=l103 lab=xa}
C {wload.sym} 1280 1700 0 0 {name=CW10}
C {lab_pin.sym} 1280 1680 0 0 {name=l104 lab=xb}
C {wload.sym} 1400 1700 0 0 {name=CW11}
C {lab_pin.sym} 1400 1680 0 0 {name=l105 lab=yb}
