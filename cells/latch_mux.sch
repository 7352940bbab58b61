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
C {pfet.sym} 200 100 0 0 {name=NA1 nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ap}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {2 fin: a pull-up, sets xa in time for a 4 GHz edge at ss_hot with doubled wires} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=NA2 nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=xa}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
T {clock, xa then held by its keeper} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=NA3 nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=xa}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=an}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {clock, 1:1 with the data device} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NA4 nfin=2}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=an}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {2 fin: a pull-down, as NA1} 940 145 0 0 0.2 0.2 {}
T {B LATCH, OPEN WHILE CK IS LOW} 140 230 0 0 0.3 0.3 {}
C {nfet.sym} 200 320 0 0 {name=NG1 nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=b}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 220 350 0 0 {name=l19 lab=yb}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vss}
T {2 fin: pass gate, as NA1, yb then held by its keeper} 160 365 0 0 0.2 0.2 {}
C {pfet.sym} 460 320 0 0 {name=NG2 nfin=2}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=b}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vdd}
T {2 fin: p side, full swing on yb} 420 365 0 0 0.2 0.2 {}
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
T {clock, xb then held by its keeper} 420 585 0 0 0.2 0.2 {}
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
T {KEEPERS} 140 1110 0 0 0.3 0.3 {}
T {A keeper is off while its latch is open, so a write never fights it.} 140 1140 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=NKA1 nfin=1}
C {lab_pin.sym} 220 1170 0 0 {name=l73 lab=ka}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=xa}
C {lab_pin.sym} 220 1230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l76 lab=vdd}
T {1 fin: smallest load on xa} 160 1245 0 0 0.2 0.2 {}
C {nfet.sym} 460 1200 0 0 {name=NKA2 nfin=1}
C {lab_pin.sym} 480 1170 0 0 {name=l77 lab=ka}
C {lab_pin.sym} 440 1200 0 0 {name=l78 lab=xa}
C {lab_pin.sym} 480 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l80 lab=vss}
T {1 fin: as NKA1} 420 1245 0 0 0.2 0.2 {}
C {pfet.sym} 720 1200 0 0 {name=NKA3 nfin=1}
C {lab_pin.sym} 740 1170 0 0 {name=l81 lab=kap}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=ka}
C {lab_pin.sym} 740 1230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l84 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is high} 680 1245 0 0 0.2 0.2 {}
C {pfet.sym} 980 1200 0 0 {name=NKA4 nfin=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l85 lab=xa}
C {lab_pin.sym} 960 1200 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1000 1230 0 0 {name=l87 lab=kap}
C {lab_pin.sym} 1000 1200 0 0 {name=l88 lab=vdd}
T {clock, 1 fin as the keeper, next to xa against charge sharing} 940 1245 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1200 0 0 {name=NKA5 nfin=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l89 lab=xa}
C {lab_pin.sym} 1220 1200 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1260 1230 0 0 {name=l91 lab=kan}
C {lab_pin.sym} 1260 1200 0 0 {name=l92 lab=vss}
T {clock, as NKA4} 1200 1245 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=NKA6 nfin=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l93 lab=kan}
C {lab_pin.sym} 1480 1200 0 0 {name=l94 lab=ka}
C {lab_pin.sym} 1520 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l96 lab=vss}
T {1 fin: as NKA3} 1460 1245 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=NKY1 nfin=1}
C {lab_pin.sym} 220 1390 0 0 {name=l97 lab=ky}
C {lab_pin.sym} 180 1420 0 0 {name=l98 lab=yb}
C {lab_pin.sym} 220 1450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=l100 lab=vdd}
T {1 fin: smallest load on yb} 160 1465 0 0 0.2 0.2 {}
C {nfet.sym} 460 1420 0 0 {name=NKY2 nfin=1}
C {lab_pin.sym} 480 1390 0 0 {name=l101 lab=ky}
C {lab_pin.sym} 440 1420 0 0 {name=l102 lab=yb}
C {lab_pin.sym} 480 1450 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 480 1420 0 0 {name=l104 lab=vss}
T {1 fin: as NKY1} 420 1465 0 0 0.2 0.2 {}
C {pfet.sym} 720 1420 0 0 {name=NKY3 nfin=1}
C {lab_pin.sym} 740 1390 0 0 {name=l105 lab=kyp}
C {lab_pin.sym} 700 1420 0 0 {name=l106 lab=ky}
C {lab_pin.sym} 740 1450 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 740 1420 0 0 {name=l108 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is high} 680 1465 0 0 0.2 0.2 {}
C {pfet.sym} 980 1420 0 0 {name=NKY4 nfin=1}
C {lab_pin.sym} 1000 1390 0 0 {name=l109 lab=yb}
C {lab_pin.sym} 960 1420 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 1000 1450 0 0 {name=l111 lab=kyp}
C {lab_pin.sym} 1000 1420 0 0 {name=l112 lab=vdd}
T {clock, 1 fin as the keeper, next to yb against charge sharing} 940 1465 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1420 0 0 {name=NKY5 nfin=1}
C {lab_pin.sym} 1260 1390 0 0 {name=l113 lab=yb}
C {lab_pin.sym} 1220 1420 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1260 1450 0 0 {name=l115 lab=kyn}
C {lab_pin.sym} 1260 1420 0 0 {name=l116 lab=vss}
T {clock, as NKY4} 1200 1465 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1420 0 0 {name=NKY6 nfin=1}
C {lab_pin.sym} 1520 1390 0 0 {name=l117 lab=kyn}
C {lab_pin.sym} 1480 1420 0 0 {name=l118 lab=ky}
C {lab_pin.sym} 1520 1450 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 1420 0 0 {name=l120 lab=vss}
T {1 fin: as NKY3} 1460 1465 0 0 0.2 0.2 {}
C {pfet.sym} 200 1640 0 0 {name=NKB1 nfin=1}
C {lab_pin.sym} 220 1610 0 0 {name=l121 lab=kb}
C {lab_pin.sym} 180 1640 0 0 {name=l122 lab=xb}
C {lab_pin.sym} 220 1670 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 220 1640 0 0 {name=l124 lab=vdd}
T {1 fin: smallest load on xb} 160 1685 0 0 0.2 0.2 {}
C {nfet.sym} 460 1640 0 0 {name=NKB2 nfin=1}
C {lab_pin.sym} 480 1610 0 0 {name=l125 lab=kb}
C {lab_pin.sym} 440 1640 0 0 {name=l126 lab=xb}
C {lab_pin.sym} 480 1670 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 480 1640 0 0 {name=l128 lab=vss}
T {1 fin: as NKB1} 420 1685 0 0 0.2 0.2 {}
C {pfet.sym} 720 1640 0 0 {name=NKB3 nfin=1}
C {lab_pin.sym} 740 1610 0 0 {name=l129 lab=kbp}
C {lab_pin.sym} 700 1640 0 0 {name=l130 lab=kb}
C {lab_pin.sym} 740 1670 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 740 1640 0 0 {name=l132 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is low} 680 1685 0 0 0.2 0.2 {}
C {pfet.sym} 980 1640 0 0 {name=NKB4 nfin=1}
C {lab_pin.sym} 1000 1610 0 0 {name=l133 lab=xb}
C {lab_pin.sym} 960 1640 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 1000 1670 0 0 {name=l135 lab=kbp}
C {lab_pin.sym} 1000 1640 0 0 {name=l136 lab=vdd}
T {clock, 1 fin as the keeper, next to xb against charge sharing} 940 1685 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1640 0 0 {name=NKB5 nfin=1}
C {lab_pin.sym} 1260 1610 0 0 {name=l137 lab=xb}
C {lab_pin.sym} 1220 1640 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 1260 1670 0 0 {name=l139 lab=kbn}
C {lab_pin.sym} 1260 1640 0 0 {name=l140 lab=vss}
T {clock, as NKB4} 1200 1685 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1640 0 0 {name=NKB6 nfin=1}
C {lab_pin.sym} 1520 1610 0 0 {name=l141 lab=kbn}
C {lab_pin.sym} 1480 1640 0 0 {name=l142 lab=kb}
C {lab_pin.sym} 1520 1670 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1640 0 0 {name=l144 lab=vss}
T {1 fin: as NKB3} 1460 1685 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 1870 0 0 0.3 0.3 {}
C {wload.sym} 200 1940 0 0 {name=CW1}
C {lab_pin.sym} 200 1920 0 0 {name=l145 lab=an}
C {wload.sym} 320 1940 0 0 {name=CW2}
C {lab_pin.sym} 320 1920 0 0 {name=l146 lab=ap}
C {wload.sym} 440 1940 0 0 {name=CW3}
C {lab_pin.sym} 440 1920 0 0 {name=l147 lab=bn}
C {wload.sym} 560 1940 0 0 {name=CW4}
C {lab_pin.sym} 560 1920 0 0 {name=l148 lab=bp}
C {wload.sym} 680 1940 0 0 {name=CW5}
C {lab_pin.sym} 680 1920 0 0 {name=l149 lab=ka}
C {wload.sym} 800 1940 0 0 {name=CW6}
C {lab_pin.sym} 800 1920 0 0 {name=l150 lab=kan}
C {wload.sym} 920 1940 0 0 {name=CW7}
C {lab_pin.sym} 920 1920 0 0 {name=l151 lab=kap}
C {wload.sym} 1040 1940 0 0 {name=CW8}
C {lab_pin.sym} 1040 1920 0 0 {name=l152 lab=kb}
C {wload.sym} 1160 1940 0 0 {name=CW9}
C {lab_pin.sym} 1160 1920 0 0 {name=l153 lab=kbn}
C {wload.sym} 1280 1940 0 0 {name=CW10}
C {lab_pin.sym} 1280 1920 0 0 {name=l154 lab=kbp}
C {wload.sym} 1400 1940 0 0 {name=CW11}
C {lab_pin.sym} 1400 1920 0 0 {name=l155 lab=ky}
C {wload.sym} 1520 1940 0 0 {name=CW12}
C {lab_pin.sym} 1520 1920 0 0 {name=l156 lab=kyn}
C {wload.sym} 200 2060 0 0 {name=CW13}
C {lab_pin.sym} 200 2040 0 0 {name=l157 lab=kyp}
C {wload.sym} 320 2060 0 0 {name=CW14}
C {lab_pin.sym} 320 2040 0 0 {name=l158 lab=sn}
C {wload.sym} 440 2060 0 0 {name=CW15}
C {lab_pin.sym} 440 2040 0 0 {name=l159 lab=sp}
C {wload.sym} 560 2060 0 0 {name=CW16}
C {lab_pin.sym} 560 2040 0 0 {name=l160 lab=tn}
C {wload.sym} 680 2060 0 0 {name=CW17}
C {lab_pin.sym} 680 2040 0 0 {name=l161 lab=tp}
C {wload.sym} 800 2060 0 0 {name=CW18}
C {lab_pin.sym} 800 2040 0 0 {name=l162 lab=xa}
C {wload.sym} 920 2060 0 0 {name=CW19}
C {lab_pin.sym} 920 2040 0 0 {name=l163 lab=xb}
C {wload.sym} 1040 2060 0 0 {name=CW20}
C {lab_pin.sym} 1040 2040 0 0 {name=l164 lab=yb}
