v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 GHz 2:1 latch mux, a and b both taken at the rising edge of ck} 140 -140 0 0 0.4 0.4 {}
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
T {2 fin: a pull-up, 125 ps bits} 160 145 0 0 0.2 0.2 {}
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
T {2 fin: pass gate for 125 ps bits, yb then held by its keeper} 160 365 0 0 0.2 0.2 {}
C {pfet.sym} 460 320 0 0 {name=NG2 nfin=2}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=b}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vdd}
T {2 fin: p side, full swing on yb} 420 365 0 0 0.2 0.2 {}
T {B RETIMING LATCH, OPEN WHILE CK IS HIGH} 140 450 0 0 0.3 0.3 {}
C {pfet.sym} 200 540 0 0 {name=NB1 nfin=2}
C {lab_pin.sym} 220 510 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 180 540 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 220 570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=l28 lab=vdd}
T {2 fin: yb pull-up, 125 ps bits} 160 585 0 0 0.2 0.2 {}
C {pfet.sym} 460 540 0 0 {name=NB2 nfin=2}
C {lab_pin.sym} 480 510 0 0 {name=l29 lab=xb}
C {lab_pin.sym} 440 540 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 480 570 0 0 {name=l31 lab=bp}
C {lab_pin.sym} 480 540 0 0 {name=l32 lab=vdd}
T {clock, xb then held by its keeper} 420 585 0 0 0.2 0.2 {}
C {nfet.sym} 720 540 0 0 {name=NB3 nfin=2}
C {lab_pin.sym} 740 510 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 700 540 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 740 570 0 0 {name=l35 lab=bn}
C {lab_pin.sym} 740 540 0 0 {name=l36 lab=vss}
T {clock, 1:1 with the data device} 680 585 0 0 0.2 0.2 {}
C {nfet.sym} 980 540 0 0 {name=NB4 nfin=2}
C {lab_pin.sym} 1000 510 0 0 {name=l37 lab=bn}
C {lab_pin.sym} 960 540 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 1000 570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1000 540 0 0 {name=l40 lab=vss}
T {2 fin: yb pull-down, as NB1} 940 585 0 0 0.2 0.2 {}
T {OUTPUT MUX} 140 670 0 0 0.3 0.3 {}
C {pfet.sym} 200 760 0 0 {name=NS1 nfin=3}
C {lab_pin.sym} 220 730 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 180 760 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 220 790 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=l44 lab=vdd}
T {clock at the rail, as wide as the data device} 160 805 0 0 0.2 0.2 {}
C {pfet.sym} 460 760 0 0 {name=NS2 nfin=3}
C {lab_pin.sym} 480 730 0 0 {name=l45 lab=m}
C {lab_pin.sym} 440 760 0 0 {name=l46 lab=xa}
C {lab_pin.sym} 480 790 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 480 760 0 0 {name=l48 lab=vdd}
T {3 fin: drives a onto m while ck is high, beside m so that its inner node holds the last bit on m, not an older a} 420 805 0 0 0.2 0.2 {}
C {nfet.sym} 720 760 0 0 {name=NS3 nfin=3}
C {lab_pin.sym} 740 730 0 0 {name=l49 lab=m}
C {lab_pin.sym} 700 760 0 0 {name=l50 lab=xa}
C {lab_pin.sym} 740 790 0 0 {name=l51 lab=sn}
C {lab_pin.sym} 740 760 0 0 {name=l52 lab=vss}
T {3 fin: drives a onto m while ck is high, beside m as NS2} 680 805 0 0 0.2 0.2 {}
C {nfet.sym} 980 760 0 0 {name=NS4 nfin=3}
C {lab_pin.sym} 1000 730 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 960 760 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1000 790 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l56 lab=vss}
T {clock at the rail, as wide as the data device} 940 805 0 0 0.2 0.2 {}
C {pfet.sym} 1240 760 0 0 {name=NT1 nfin=3}
C {lab_pin.sym} 1260 730 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 1220 760 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 1260 790 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 760 0 0 {name=l60 lab=vdd}
T {clock at the rail, as wide as the data device} 1200 805 0 0 0.2 0.2 {}
C {pfet.sym} 1500 760 0 0 {name=NT2 nfin=3}
C {lab_pin.sym} 1520 730 0 0 {name=l61 lab=m}
C {lab_pin.sym} 1480 760 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 1520 790 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 1520 760 0 0 {name=l64 lab=vdd}
T {3 fin: drives b onto m while ck is low, beside m as NS2} 1460 805 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=NT3 nfin=3}
C {lab_pin.sym} 220 950 0 0 {name=l65 lab=m}
C {lab_pin.sym} 180 980 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 220 1010 0 0 {name=l67 lab=tn}
C {lab_pin.sym} 220 980 0 0 {name=l68 lab=vss}
T {3 fin: drives b onto m while ck is low, beside m as NS2} 160 1025 0 0 0.2 0.2 {}
C {nfet.sym} 460 980 0 0 {name=NT4 nfin=3}
C {lab_pin.sym} 480 950 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 440 980 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 480 1010 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 480 980 0 0 {name=l72 lab=vss}
T {clock at the rail, as wide as the data device} 420 1025 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 140 1110 0 0 0.3 0.3 {}
C {pfet.sym} 200 1200 0 0 {name=NU1 nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=l73 lab=mb}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=m}
C {lab_pin.sym} 220 1230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l76 lab=vdd}
T {2 fin: isolates m from the predriver load} 160 1245 0 0 0.2 0.2 {}
C {nfet.sym} 460 1200 0 0 {name=NU2 nfin=2}
C {lab_pin.sym} 480 1170 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 440 1200 0 0 {name=l78 lab=m}
C {lab_pin.sym} 480 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l80 lab=vss}
T {2 fin: as NU1} 420 1245 0 0 0.2 0.2 {}
C {pfet.sym} 720 1200 0 0 {name=NV1 nfin=8}
C {lab_pin.sym} 740 1170 0 0 {name=l81 lab=out}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=mb}
C {lab_pin.sym} 740 1230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l84 lab=vdd}
T {8 fin: rise matched to NV2 fall into four predrivers} 680 1245 0 0 0.2 0.2 {}
C {nfet.sym} 980 1200 0 0 {name=NV2 nfin=6}
C {lab_pin.sym} 1000 1170 0 0 {name=l85 lab=out}
C {lab_pin.sym} 960 1200 0 0 {name=l86 lab=mb}
C {lab_pin.sym} 1000 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1000 1200 0 0 {name=l88 lab=vss}
T {6 fin: drives the four predrivers of a tap} 940 1245 0 0 0.2 0.2 {}
T {KEEPERS} 140 1330 0 0 0.3 0.3 {}
T {A keeper is off while its latch is open, so a write never fights it.} 140 1360 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=NKA1 nfin=1}
C {lab_pin.sym} 220 1390 0 0 {name=l89 lab=ka}
C {lab_pin.sym} 180 1420 0 0 {name=l90 lab=xa}
C {lab_pin.sym} 220 1450 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=l92 lab=vdd}
T {1 fin: smallest load on xa} 160 1465 0 0 0.2 0.2 {}
C {nfet.sym} 460 1420 0 0 {name=NKA2 nfin=1}
C {lab_pin.sym} 480 1390 0 0 {name=l93 lab=ka}
C {lab_pin.sym} 440 1420 0 0 {name=l94 lab=xa}
C {lab_pin.sym} 480 1450 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 480 1420 0 0 {name=l96 lab=vss}
T {1 fin: as NKA1} 420 1465 0 0 0.2 0.2 {}
C {pfet.sym} 720 1420 0 0 {name=NKA3 nfin=1}
C {lab_pin.sym} 740 1390 0 0 {name=l97 lab=kap}
C {lab_pin.sym} 700 1420 0 0 {name=l98 lab=ka}
C {lab_pin.sym} 740 1450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 740 1420 0 0 {name=l100 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is high} 680 1465 0 0 0.2 0.2 {}
C {pfet.sym} 980 1420 0 0 {name=NKA4 nfin=1}
C {lab_pin.sym} 1000 1390 0 0 {name=l101 lab=xa}
C {lab_pin.sym} 960 1420 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 1000 1450 0 0 {name=l103 lab=kap}
C {lab_pin.sym} 1000 1420 0 0 {name=l104 lab=vdd}
T {clock, 1 fin as the keeper, next to xa against charge sharing} 940 1465 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1420 0 0 {name=NKA5 nfin=1}
C {lab_pin.sym} 1260 1390 0 0 {name=l105 lab=xa}
C {lab_pin.sym} 1220 1420 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 1260 1450 0 0 {name=l107 lab=kan}
C {lab_pin.sym} 1260 1420 0 0 {name=l108 lab=vss}
T {clock, as NKA4} 1200 1465 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1420 0 0 {name=NKA6 nfin=1}
C {lab_pin.sym} 1520 1390 0 0 {name=l109 lab=kan}
C {lab_pin.sym} 1480 1420 0 0 {name=l110 lab=ka}
C {lab_pin.sym} 1520 1450 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 1420 0 0 {name=l112 lab=vss}
T {1 fin: as NKA3} 1460 1465 0 0 0.2 0.2 {}
C {pfet.sym} 200 1640 0 0 {name=NKY1 nfin=1}
C {lab_pin.sym} 220 1610 0 0 {name=l113 lab=ky}
C {lab_pin.sym} 180 1640 0 0 {name=l114 lab=yb}
C {lab_pin.sym} 220 1670 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 220 1640 0 0 {name=l116 lab=vdd}
T {1 fin: smallest load on yb} 160 1685 0 0 0.2 0.2 {}
C {nfet.sym} 460 1640 0 0 {name=NKY2 nfin=1}
C {lab_pin.sym} 480 1610 0 0 {name=l117 lab=ky}
C {lab_pin.sym} 440 1640 0 0 {name=l118 lab=yb}
C {lab_pin.sym} 480 1670 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 480 1640 0 0 {name=l120 lab=vss}
T {1 fin: as NKY1} 420 1685 0 0 0.2 0.2 {}
C {pfet.sym} 720 1640 0 0 {name=NKY3 nfin=1}
C {lab_pin.sym} 740 1610 0 0 {name=l121 lab=kyp}
C {lab_pin.sym} 700 1640 0 0 {name=l122 lab=ky}
C {lab_pin.sym} 740 1670 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 740 1640 0 0 {name=l124 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is high} 680 1685 0 0 0.2 0.2 {}
C {pfet.sym} 980 1640 0 0 {name=NKY4 nfin=1}
C {lab_pin.sym} 1000 1610 0 0 {name=l125 lab=yb}
C {lab_pin.sym} 960 1640 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 1000 1670 0 0 {name=l127 lab=kyp}
C {lab_pin.sym} 1000 1640 0 0 {name=l128 lab=vdd}
T {clock, 1 fin as the keeper, next to yb against charge sharing} 940 1685 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1640 0 0 {name=NKY5 nfin=1}
C {lab_pin.sym} 1260 1610 0 0 {name=l129 lab=yb}
C {lab_pin.sym} 1220 1640 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 1260 1670 0 0 {name=l131 lab=kyn}
C {lab_pin.sym} 1260 1640 0 0 {name=l132 lab=vss}
T {clock, as NKY4} 1200 1685 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1640 0 0 {name=NKY6 nfin=1}
C {lab_pin.sym} 1520 1610 0 0 {name=l133 lab=kyn}
C {lab_pin.sym} 1480 1640 0 0 {name=l134 lab=ky}
C {lab_pin.sym} 1520 1670 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1520 1640 0 0 {name=l136 lab=vss}
T {1 fin: as NKY3} 1460 1685 0 0 0.2 0.2 {}
C {pfet.sym} 200 1860 0 0 {name=NKB1 nfin=1}
C {lab_pin.sym} 220 1830 0 0 {name=l137 lab=kb}
C {lab_pin.sym} 180 1860 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 220 1890 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 220 1860 0 0 {name=l140 lab=vdd}
T {1 fin: smallest load on xb} 160 1905 0 0 0.2 0.2 {}
C {nfet.sym} 460 1860 0 0 {name=NKB2 nfin=1}
C {lab_pin.sym} 480 1830 0 0 {name=l141 lab=kb}
C {lab_pin.sym} 440 1860 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 480 1890 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 480 1860 0 0 {name=l144 lab=vss}
T {1 fin: as NKB1} 420 1905 0 0 0.2 0.2 {}
C {pfet.sym} 720 1860 0 0 {name=NKB3 nfin=1}
C {lab_pin.sym} 740 1830 0 0 {name=l145 lab=kbp}
C {lab_pin.sym} 700 1860 0 0 {name=l146 lab=kb}
C {lab_pin.sym} 740 1890 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 740 1860 0 0 {name=l148 lab=vdd}
T {1 fin: holds against leakage only, enabled while ck is low} 680 1905 0 0 0.2 0.2 {}
C {pfet.sym} 980 1860 0 0 {name=NKB4 nfin=1}
C {lab_pin.sym} 1000 1830 0 0 {name=l149 lab=xb}
C {lab_pin.sym} 960 1860 0 0 {name=l150 lab=ck}
C {lab_pin.sym} 1000 1890 0 0 {name=l151 lab=kbp}
C {lab_pin.sym} 1000 1860 0 0 {name=l152 lab=vdd}
T {clock, 1 fin as the keeper, next to xb against charge sharing} 940 1905 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1860 0 0 {name=NKB5 nfin=1}
C {lab_pin.sym} 1260 1830 0 0 {name=l153 lab=xb}
C {lab_pin.sym} 1220 1860 0 0 {name=l154 lab=ckb}
C {lab_pin.sym} 1260 1890 0 0 {name=l155 lab=kbn}
C {lab_pin.sym} 1260 1860 0 0 {name=l156 lab=vss}
T {clock, as NKB4} 1200 1905 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1860 0 0 {name=NKB6 nfin=1}
C {lab_pin.sym} 1520 1830 0 0 {name=l157 lab=kbn}
C {lab_pin.sym} 1480 1860 0 0 {name=l158 lab=kb}
C {lab_pin.sym} 1520 1890 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1860 0 0 {name=l160 lab=vss}
T {1 fin: as NKB3} 1460 1905 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 2090 0 0 0.3 0.3 {}
C {wload.sym} 200 2160 0 0 {name=CW1}
C {lab_pin.sym} 200 2140 0 0 {name=l161 lab=an}
C {wload.sym} 320 2160 0 0 {name=CW2}
C {lab_pin.sym} 320 2140 0 0 {name=l162 lab=ap}
C {wload.sym} 440 2160 0 0 {name=CW3}
C {lab_pin.sym} 440 2140 0 0 {name=l163 lab=bn}
C {wload.sym} 560 2160 0 0 {name=CW4}
C {lab_pin.sym} 560 2140 0 0 {name=l164 lab=bp}
C {wload.sym} 680 2160 0 0 {name=CW5}
C {lab_pin.sym} 680 2140 0 0 {name=l165 lab=ka}
C {wload.sym} 800 2160 0 0 {name=CW6}
C {lab_pin.sym} 800 2140 0 0 {name=l166 lab=kan}
C {wload.sym} 920 2160 0 0 {name=CW7}
C {lab_pin.sym} 920 2140 0 0 {name=l167 lab=kap}
C {wload.sym} 1040 2160 0 0 {name=CW8}
C {lab_pin.sym} 1040 2140 0 0 {name=l168 lab=kb}
C {wload.sym} 1160 2160 0 0 {name=CW9}
C {lab_pin.sym} 1160 2140 0 0 {name=l169 lab=kbn}
C {wload.sym} 1280 2160 0 0 {name=CW10}
C {lab_pin.sym} 1280 2140 0 0 {name=l170 lab=kbp}
C {wload.sym} 1400 2160 0 0 {name=CW11}
C {lab_pin.sym} 1400 2140 0 0 {name=l171 lab=ky}
C {wload.sym} 1520 2160 0 0 {name=CW12}
C {lab_pin.sym} 1520 2140 0 0 {name=l172 lab=kyn}
C {wload.sym} 200 2280 0 0 {name=CW13}
C {lab_pin.sym} 200 2260 0 0 {name=l173 lab=kyp}
C {wload.sym} 320 2280 0 0 {name=CW14}
C {lab_pin.sym} 320 2260 0 0 {name=l174 lab=m}
C {wload.sym} 440 2280 0 0 {name=CW15}
C {lab_pin.sym} 440 2260 0 0 {name=l175 lab=mb}
C {wload.sym} 560 2280 0 0 {name=CW16}
C {lab_pin.sym} 560 2260 0 0 {name=l176 lab=sn}
C {wload.sym} 680 2280 0 0 {name=CW17}
C {lab_pin.sym} 680 2260 0 0 {name=l177 lab=sp}
C {wload.sym} 800 2280 0 0 {name=CW18}
C {lab_pin.sym} 800 2260 0 0 {name=l178 lab=tn}
C {wload.sym} 920 2280 0 0 {name=CW19}
C {lab_pin.sym} 920 2260 0 0 {name=l179 lab=tp}
C {wload.sym} 1040 2280 0 0 {name=CW20}
C {lab_pin.sym} 1040 2260 0 0 {name=l180 lab=xa}
C {wload.sym} 1160 2280 0 0 {name=CW21}
C {lab_pin.sym} 1160 2260 0 0 {name=l181 lab=xb}
C {wload.sym} 1280 2280 0 0 {name=CW22}
C {lab_pin.sym} 1280 2260 0 0 {name=l182 lab=yb}
