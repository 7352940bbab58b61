v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8-bit duty adjuster, out is the complement of in} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=dcc0}
C {ipin.sym} -200 0 0 0 {name=p3 lab=dcc1}
C {ipin.sym} -200 30 0 0 {name=p4 lab=dcc2}
C {ipin.sym} -200 60 0 0 {name=p5 lab=dcc3}
C {ipin.sym} -200 90 0 0 {name=p6 lab=dcc4}
C {ipin.sym} -200 120 0 0 {name=p7 lab=dcc5}
C {ipin.sym} -200 150 0 0 {name=p8 lab=dcc6}
C {ipin.sym} -200 180 0 0 {name=p9 lab=dcc7}
C {opin.sym} -200 210 0 0 {name=p10 lab=out}
C {iopin.sym} -200 240 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p12 lab=vss}
T {SHORTEN HIGH TIME BY HALF RANGE} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NA1 nfin=8}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=inb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {8 fin: drives NB and the NOR} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NA2 nfin=8}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {8 fin: as NA1} 420 145 0 0 0.2 0.2 {}
C {pfet.sym} 720 100 0 0 {name=NB1 nfin=16}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=fixed}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {16 fin: sets the delay of the fixed load, as NE1 does for the coded one} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NB2 nfin=40}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=fixed}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {40 fin: fast fall, so fixed settles inside a short high time} 940 145 0 0 0.2 0.2 {}
C {cap.sym} 1240 100 0 0 {name=CF c=12f}
C {lab_pin.sym} 1240 70 0 0 {name=l17 lab=fixed}
C {lab_pin.sym} 1240 130 0 0 {name=l18 lab=vss}
T {matches code 128 on node coded, so 128 is mid-range} 1255 90 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=NC1 nfin=6}
C {lab_pin.sym} 1520 70 0 0 {name=l19 lab=fixedb}
C {lab_pin.sym} 1480 100 0 0 {name=l20 lab=fixed}
C {lab_pin.sym} 1520 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l22 lab=vdd}
T {6 fin: restores the slow edge of fixed} 1460 145 0 0 0.2 0.2 {}
C {nfet.sym} 200 320 0 0 {name=NC2 nfin=6}
C {lab_pin.sym} 220 290 0 0 {name=l23 lab=fixedb}
C {lab_pin.sym} 180 320 0 0 {name=l24 lab=fixed}
C {lab_pin.sym} 220 350 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l26 lab=vss}
T {6 fin: as NC1} 160 365 0 0 0.2 0.2 {}
C {pfet.sym} 460 320 0 0 {name=ND1 nfin=24}
C {lab_pin.sym} 480 290 0 0 {name=l27 lab=dp}
C {lab_pin.sym} 440 320 0 0 {name=l28 lab=inb}
C {lab_pin.sym} 480 350 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 320 0 0 {name=l30 lab=vdd}
T {24 fin: series pull-up into 56 fins of NE} 420 365 0 0 0.2 0.2 {}
C {pfet.sym} 720 320 0 0 {name=ND2 nfin=24}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=short}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=fixedb}
C {lab_pin.sym} 740 350 0 0 {name=l33 lab=dp}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=vdd}
T {24 fin: as ND1} 680 365 0 0 0.2 0.2 {}
C {nfet.sym} 980 320 0 0 {name=ND3 nfin=12}
C {lab_pin.sym} 1000 290 0 0 {name=l35 lab=short}
C {lab_pin.sym} 960 320 0 0 {name=l36 lab=inb}
C {lab_pin.sym} 1000 350 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l38 lab=vss}
T {12 fin: fast fall of short} 940 365 0 0 0.2 0.2 {}
C {nfet.sym} 1240 320 0 0 {name=ND4 nfin=12}
C {lab_pin.sym} 1260 290 0 0 {name=l39 lab=short}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=fixedb}
C {lab_pin.sym} 1260 350 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1260 320 0 0 {name=l42 lab=vss}
T {12 fin: as ND3} 1200 365 0 0 0.2 0.2 {}
T {LENGTHEN HIGH TIME BY CODE} 140 450 0 0 0.3 0.3 {}
C {pfet.sym} 200 540 0 0 {name=NE1 nfin=16}
C {lab_pin.sym} 220 510 0 0 {name=l43 lab=coded}
C {lab_pin.sym} 180 540 0 0 {name=l44 lab=short}
C {lab_pin.sym} 220 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=l46 lab=vdd}
T {16 fin: about 0.1 ps of delay per 0.15 fF of switched load} 160 585 0 0 0.2 0.2 {}
C {nfet.sym} 460 540 0 0 {name=NE2 nfin=40}
C {lab_pin.sym} 480 510 0 0 {name=l47 lab=coded}
C {lab_pin.sym} 440 540 0 0 {name=l48 lab=short}
C {lab_pin.sym} 480 570 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l50 lab=vss}
T {40 fin: fast fall, so coded settles inside a short low time} 420 585 0 0 0.2 0.2 {}
C {nfet.sym} 720 540 0 0 {name=NS0 nfin=1}
C {lab_pin.sym} 740 510 0 0 {name=l51 lab=coded}
C {lab_pin.sym} 700 540 0 0 {name=l52 lab=gate0}
C {lab_pin.sym} 740 570 0 0 {name=l53 lab=load0}
C {lab_pin.sym} 740 540 0 0 {name=l54 lab=vss}
T {1 fin: switch scaled with its load} 680 585 0 0 0.2 0.2 {}
C {nfet.sym} 1240 540 0 0 {name=NS1 nfin=1}
C {lab_pin.sym} 1260 510 0 0 {name=l57 lab=coded}
C {lab_pin.sym} 1220 540 0 0 {name=l58 lab=gate1}
C {lab_pin.sym} 1260 570 0 0 {name=l59 lab=load1}
C {lab_pin.sym} 1260 540 0 0 {name=l60 lab=vss}
T {1 fin: switch scaled with its load} 1200 585 0 0 0.2 0.2 {}
C {cap.sym} 1500 540 0 0 {name=C1 c=150a}
C {lab_pin.sym} 1500 510 0 0 {name=l61 lab=load1}
C {lab_pin.sym} 1500 570 0 0 {name=l62 lab=vss}
T {0.30 fF with the wire load} 1515 530 0 0 0.2 0.2 {}
C {nfet.sym} 460 760 0 0 {name=NS2 nfin=2}
C {lab_pin.sym} 480 730 0 0 {name=l65 lab=coded}
C {lab_pin.sym} 440 760 0 0 {name=l66 lab=gate2}
C {lab_pin.sym} 480 790 0 0 {name=l67 lab=load2}
C {lab_pin.sym} 480 760 0 0 {name=l68 lab=vss}
T {2 fin: switch scaled with its load} 420 805 0 0 0.2 0.2 {}
C {cap.sym} 720 760 0 0 {name=C2 c=450a}
C {lab_pin.sym} 720 730 0 0 {name=l69 lab=load2}
C {lab_pin.sym} 720 790 0 0 {name=l70 lab=vss}
T {0.60 fF with the wire load} 735 750 0 0 0.2 0.2 {}
C {nfet.sym} 1240 760 0 0 {name=NS3 nfin=4}
C {lab_pin.sym} 1260 730 0 0 {name=l73 lab=coded}
C {lab_pin.sym} 1220 760 0 0 {name=l74 lab=gate3}
C {lab_pin.sym} 1260 790 0 0 {name=l75 lab=load3}
C {lab_pin.sym} 1260 760 0 0 {name=l76 lab=vss}
T {4 fin: switch scaled with its load} 1200 805 0 0 0.2 0.2 {}
C {cap.sym} 1500 760 0 0 {name=C3 c=1050a}
C {lab_pin.sym} 1500 730 0 0 {name=l77 lab=load3}
C {lab_pin.sym} 1500 790 0 0 {name=l78 lab=vss}
T {1.20 fF with the wire load} 1515 750 0 0 0.2 0.2 {}
C {nfet.sym} 460 980 0 0 {name=NS4 nfin=8}
C {lab_pin.sym} 480 950 0 0 {name=l81 lab=coded}
C {lab_pin.sym} 440 980 0 0 {name=l82 lab=gate4}
C {lab_pin.sym} 480 1010 0 0 {name=l83 lab=load4}
C {lab_pin.sym} 480 980 0 0 {name=l84 lab=vss}
T {8 fin: switch scaled with its load} 420 1025 0 0 0.2 0.2 {}
C {cap.sym} 720 980 0 0 {name=C4 c=2250a}
C {lab_pin.sym} 720 950 0 0 {name=l85 lab=load4}
C {lab_pin.sym} 720 1010 0 0 {name=l86 lab=vss}
T {2.40 fF with the wire load} 735 970 0 0 0.2 0.2 {}
C {nfet.sym} 1240 980 0 0 {name=NS5 nfin=16}
C {lab_pin.sym} 1260 950 0 0 {name=l89 lab=coded}
C {lab_pin.sym} 1220 980 0 0 {name=l90 lab=gate5}
C {lab_pin.sym} 1260 1010 0 0 {name=l91 lab=load5}
C {lab_pin.sym} 1260 980 0 0 {name=l92 lab=vss}
T {16 fin: switch scaled with its load} 1200 1025 0 0 0.2 0.2 {}
C {cap.sym} 1500 980 0 0 {name=C5 c=4650a}
C {lab_pin.sym} 1500 950 0 0 {name=l93 lab=load5}
C {lab_pin.sym} 1500 1010 0 0 {name=l94 lab=vss}
T {4.80 fF with the wire load} 1515 970 0 0 0.2 0.2 {}
C {nfet.sym} 460 1200 0 0 {name=NS6 nfin=32}
C {lab_pin.sym} 480 1170 0 0 {name=l97 lab=coded}
C {lab_pin.sym} 440 1200 0 0 {name=l98 lab=gate6}
C {lab_pin.sym} 480 1230 0 0 {name=l99 lab=load6}
C {lab_pin.sym} 480 1200 0 0 {name=l100 lab=vss}
T {32 fin: switch scaled with its load} 420 1245 0 0 0.2 0.2 {}
C {cap.sym} 720 1200 0 0 {name=C6 c=9450a}
C {lab_pin.sym} 720 1170 0 0 {name=l101 lab=load6}
C {lab_pin.sym} 720 1230 0 0 {name=l102 lab=vss}
T {9.60 fF with the wire load} 735 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1200 0 0 {name=NS7 nfin=64}
C {lab_pin.sym} 1260 1170 0 0 {name=l105 lab=coded}
C {lab_pin.sym} 1220 1200 0 0 {name=l106 lab=gate7}
C {lab_pin.sym} 1260 1230 0 0 {name=l107 lab=load7}
C {lab_pin.sym} 1260 1200 0 0 {name=l108 lab=vss}
T {64 fin: switch scaled with its load} 1200 1245 0 0 0.2 0.2 {}
C {cap.sym} 1500 1200 0 0 {name=C7 c=18954a}
C {lab_pin.sym} 1500 1170 0 0 {name=l109 lab=load7}
C {lab_pin.sym} 1500 1230 0 0 {name=l110 lab=vss}
T {19.10 fF with the wire load, 0.5 % under binary, which keeps code 128 above 127} 1515 1190 0 0 0.2 0.2 {}
C {pfet.sym} 460 1420 0 0 {name=NG1 nfin=6}
C {lab_pin.sym} 480 1390 0 0 {name=l113 lab=late}
C {lab_pin.sym} 440 1420 0 0 {name=l114 lab=coded}
C {lab_pin.sym} 480 1450 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 480 1420 0 0 {name=l116 lab=vdd}
T {6 fin: restores the slow edge of coded, as NC1} 420 1465 0 0 0.2 0.2 {}
C {nfet.sym} 720 1420 0 0 {name=NG2 nfin=6}
C {lab_pin.sym} 740 1390 0 0 {name=l117 lab=late}
C {lab_pin.sym} 700 1420 0 0 {name=l118 lab=coded}
C {lab_pin.sym} 740 1450 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 740 1420 0 0 {name=l120 lab=vss}
T {6 fin: as NG1} 680 1465 0 0 0.2 0.2 {}
C {pfet.sym} 980 1420 0 0 {name=NH1 nfin=8}
C {lab_pin.sym} 1000 1390 0 0 {name=l121 lab=hp}
C {lab_pin.sym} 960 1420 0 0 {name=l122 lab=short}
C {lab_pin.sym} 1000 1450 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1000 1420 0 0 {name=l124 lab=vdd}
T {8 fin: series pull-up into the clock buffer} 940 1465 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1420 0 0 {name=NH2 nfin=8}
C {lab_pin.sym} 1260 1390 0 0 {name=l125 lab=out}
C {lab_pin.sym} 1220 1420 0 0 {name=l126 lab=late}
C {lab_pin.sym} 1260 1450 0 0 {name=l127 lab=hp}
C {lab_pin.sym} 1260 1420 0 0 {name=l128 lab=vdd}
T {8 fin: as NH1} 1200 1465 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1420 0 0 {name=NH3 nfin=4}
C {lab_pin.sym} 1520 1390 0 0 {name=l129 lab=out}
C {lab_pin.sym} 1480 1420 0 0 {name=l130 lab=short}
C {lab_pin.sym} 1520 1450 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1520 1420 0 0 {name=l132 lab=vss}
T {4 fin: half of NH1, as in a balanced NOR} 1460 1465 0 0 0.2 0.2 {}
C {nfet.sym} 200 1640 0 0 {name=NH4 nfin=4}
C {lab_pin.sym} 220 1610 0 0 {name=l133 lab=out}
C {lab_pin.sym} 180 1640 0 0 {name=l134 lab=late}
C {lab_pin.sym} 220 1670 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 1640 0 0 {name=l136 lab=vss}
T {4 fin: as NH3} 160 1685 0 0 0.2 0.2 {}
T {CODE LINE DRIVERS} 140 2350 0 0 0.3 0.3 {}
C {pfet.sym} 200 2440 0 0 {name=NI01 nfin=1}
C {lab_pin.sym} 220 2410 0 0 {name=l200 lab=dcc0b}
C {lab_pin.sym} 180 2440 0 0 {name=l201 lab=dcc0}
C {lab_pin.sym} 220 2470 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 220 2440 0 0 {name=l203 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 2485 0 0 0.2 0.2 {}
C {nfet.sym} 460 2440 0 0 {name=NI02 nfin=1}
C {lab_pin.sym} 480 2410 0 0 {name=l204 lab=dcc0b}
C {lab_pin.sym} 440 2440 0 0 {name=l205 lab=dcc0}
C {lab_pin.sym} 480 2470 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 480 2440 0 0 {name=l207 lab=vss}
T {1 fin: as NI01} 420 2485 0 0 0.2 0.2 {}
C {pfet.sym} 720 2440 0 0 {name=NJ01 nfin=1}
C {lab_pin.sym} 740 2410 0 0 {name=l208 lab=gate0}
C {lab_pin.sym} 700 2440 0 0 {name=l209 lab=dcc0b}
C {lab_pin.sym} 740 2470 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 740 2440 0 0 {name=l211 lab=vdd}
T {1 fin: smallest driver, stiffer than a quarter of NS0} 680 2485 0 0 0.2 0.2 {}
C {nfet.sym} 980 2440 0 0 {name=NJ02 nfin=1}
C {lab_pin.sym} 1000 2410 0 0 {name=l212 lab=gate0}
C {lab_pin.sym} 960 2440 0 0 {name=l213 lab=dcc0b}
C {lab_pin.sym} 1000 2470 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1000 2440 0 0 {name=l215 lab=vss}
T {1 fin: as NJ01} 940 2485 0 0 0.2 0.2 {}
C {cap.sym} 1240 2440 0 0 {name=CG0 c=100a}
C {lab_pin.sym} 1240 2410 0 0 {name=l216 lab=gate0}
C {lab_pin.sym} 1240 2470 0 0 {name=l217 lab=vss}
T {0.1 fF a switch fin, holds gate0 through the edges of coded} 1255 2430 0 0 0.2 0.2 {}
C {pfet.sym} 200 2660 0 0 {name=NI11 nfin=1}
C {lab_pin.sym} 220 2630 0 0 {name=l218 lab=dcc1b}
C {lab_pin.sym} 180 2660 0 0 {name=l219 lab=dcc1}
C {lab_pin.sym} 220 2690 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 220 2660 0 0 {name=l221 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 2705 0 0 0.2 0.2 {}
C {nfet.sym} 460 2660 0 0 {name=NI12 nfin=1}
C {lab_pin.sym} 480 2630 0 0 {name=l222 lab=dcc1b}
C {lab_pin.sym} 440 2660 0 0 {name=l223 lab=dcc1}
C {lab_pin.sym} 480 2690 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 480 2660 0 0 {name=l225 lab=vss}
T {1 fin: as NI11} 420 2705 0 0 0.2 0.2 {}
C {pfet.sym} 720 2660 0 0 {name=NJ11 nfin=1}
C {lab_pin.sym} 740 2630 0 0 {name=l226 lab=gate1}
C {lab_pin.sym} 700 2660 0 0 {name=l227 lab=dcc1b}
C {lab_pin.sym} 740 2690 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 740 2660 0 0 {name=l229 lab=vdd}
T {1 fin: smallest driver, stiffer than a quarter of NS1} 680 2705 0 0 0.2 0.2 {}
C {nfet.sym} 980 2660 0 0 {name=NJ12 nfin=1}
C {lab_pin.sym} 1000 2630 0 0 {name=l230 lab=gate1}
C {lab_pin.sym} 960 2660 0 0 {name=l231 lab=dcc1b}
C {lab_pin.sym} 1000 2690 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1000 2660 0 0 {name=l233 lab=vss}
T {1 fin: as NJ11} 940 2705 0 0 0.2 0.2 {}
C {cap.sym} 1240 2660 0 0 {name=CG1 c=100a}
C {lab_pin.sym} 1240 2630 0 0 {name=l234 lab=gate1}
C {lab_pin.sym} 1240 2690 0 0 {name=l235 lab=vss}
T {0.1 fF a switch fin, holds gate1 through the edges of coded} 1255 2650 0 0 0.2 0.2 {}
C {pfet.sym} 200 2880 0 0 {name=NI21 nfin=1}
C {lab_pin.sym} 220 2850 0 0 {name=l236 lab=dcc2b}
C {lab_pin.sym} 180 2880 0 0 {name=l237 lab=dcc2}
C {lab_pin.sym} 220 2910 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 220 2880 0 0 {name=l239 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 2925 0 0 0.2 0.2 {}
C {nfet.sym} 460 2880 0 0 {name=NI22 nfin=1}
C {lab_pin.sym} 480 2850 0 0 {name=l240 lab=dcc2b}
C {lab_pin.sym} 440 2880 0 0 {name=l241 lab=dcc2}
C {lab_pin.sym} 480 2910 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 480 2880 0 0 {name=l243 lab=vss}
T {1 fin: as NI21} 420 2925 0 0 0.2 0.2 {}
C {pfet.sym} 720 2880 0 0 {name=NJ21 nfin=1}
C {lab_pin.sym} 740 2850 0 0 {name=l244 lab=gate2}
C {lab_pin.sym} 700 2880 0 0 {name=l245 lab=dcc2b}
C {lab_pin.sym} 740 2910 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 740 2880 0 0 {name=l247 lab=vdd}
T {1 fin: smallest driver, stiffer than a quarter of NS2} 680 2925 0 0 0.2 0.2 {}
C {nfet.sym} 980 2880 0 0 {name=NJ22 nfin=1}
C {lab_pin.sym} 1000 2850 0 0 {name=l248 lab=gate2}
C {lab_pin.sym} 960 2880 0 0 {name=l249 lab=dcc2b}
C {lab_pin.sym} 1000 2910 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1000 2880 0 0 {name=l251 lab=vss}
T {1 fin: as NJ21} 940 2925 0 0 0.2 0.2 {}
C {cap.sym} 1240 2880 0 0 {name=CG2 c=200a}
C {lab_pin.sym} 1240 2850 0 0 {name=l252 lab=gate2}
C {lab_pin.sym} 1240 2910 0 0 {name=l253 lab=vss}
T {0.1 fF a switch fin, holds gate2 through the edges of coded} 1255 2870 0 0 0.2 0.2 {}
C {pfet.sym} 200 3100 0 0 {name=NI31 nfin=1}
C {lab_pin.sym} 220 3070 0 0 {name=l254 lab=dcc3b}
C {lab_pin.sym} 180 3100 0 0 {name=l255 lab=dcc3}
C {lab_pin.sym} 220 3130 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 220 3100 0 0 {name=l257 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 3145 0 0 0.2 0.2 {}
C {nfet.sym} 460 3100 0 0 {name=NI32 nfin=1}
C {lab_pin.sym} 480 3070 0 0 {name=l258 lab=dcc3b}
C {lab_pin.sym} 440 3100 0 0 {name=l259 lab=dcc3}
C {lab_pin.sym} 480 3130 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 480 3100 0 0 {name=l261 lab=vss}
T {1 fin: as NI31} 420 3145 0 0 0.2 0.2 {}
C {pfet.sym} 720 3100 0 0 {name=NJ31 nfin=1}
C {lab_pin.sym} 740 3070 0 0 {name=l262 lab=gate3}
C {lab_pin.sym} 700 3100 0 0 {name=l263 lab=dcc3b}
C {lab_pin.sym} 740 3130 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 740 3100 0 0 {name=l265 lab=vdd}
T {1 fin: a quarter of NS3, so every gate line sees the same kick} 680 3145 0 0 0.2 0.2 {}
C {nfet.sym} 980 3100 0 0 {name=NJ32 nfin=1}
C {lab_pin.sym} 1000 3070 0 0 {name=l266 lab=gate3}
C {lab_pin.sym} 960 3100 0 0 {name=l267 lab=dcc3b}
C {lab_pin.sym} 1000 3130 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1000 3100 0 0 {name=l269 lab=vss}
T {1 fin: as NJ31} 940 3145 0 0 0.2 0.2 {}
C {cap.sym} 1240 3100 0 0 {name=CG3 c=400a}
C {lab_pin.sym} 1240 3070 0 0 {name=l270 lab=gate3}
C {lab_pin.sym} 1240 3130 0 0 {name=l271 lab=vss}
T {0.1 fF a switch fin, holds gate3 through the edges of coded} 1255 3090 0 0 0.2 0.2 {}
C {pfet.sym} 200 3320 0 0 {name=NI41 nfin=1}
C {lab_pin.sym} 220 3290 0 0 {name=l272 lab=dcc4b}
C {lab_pin.sym} 180 3320 0 0 {name=l273 lab=dcc4}
C {lab_pin.sym} 220 3350 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 220 3320 0 0 {name=l275 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 3365 0 0 0.2 0.2 {}
C {nfet.sym} 460 3320 0 0 {name=NI42 nfin=1}
C {lab_pin.sym} 480 3290 0 0 {name=l276 lab=dcc4b}
C {lab_pin.sym} 440 3320 0 0 {name=l277 lab=dcc4}
C {lab_pin.sym} 480 3350 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 480 3320 0 0 {name=l279 lab=vss}
T {1 fin: as NI41} 420 3365 0 0 0.2 0.2 {}
C {pfet.sym} 720 3320 0 0 {name=NJ41 nfin=2}
C {lab_pin.sym} 740 3290 0 0 {name=l280 lab=gate4}
C {lab_pin.sym} 700 3320 0 0 {name=l281 lab=dcc4b}
C {lab_pin.sym} 740 3350 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 740 3320 0 0 {name=l283 lab=vdd}
T {2 fin: a quarter of NS4, so every gate line sees the same kick} 680 3365 0 0 0.2 0.2 {}
C {nfet.sym} 980 3320 0 0 {name=NJ42 nfin=2}
C {lab_pin.sym} 1000 3290 0 0 {name=l284 lab=gate4}
C {lab_pin.sym} 960 3320 0 0 {name=l285 lab=dcc4b}
C {lab_pin.sym} 1000 3350 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 1000 3320 0 0 {name=l287 lab=vss}
T {2 fin: as NJ41} 940 3365 0 0 0.2 0.2 {}
C {cap.sym} 1240 3320 0 0 {name=CG4 c=800a}
C {lab_pin.sym} 1240 3290 0 0 {name=l288 lab=gate4}
C {lab_pin.sym} 1240 3350 0 0 {name=l289 lab=vss}
T {0.1 fF a switch fin, holds gate4 through the edges of coded} 1255 3310 0 0 0.2 0.2 {}
C {pfet.sym} 200 3540 0 0 {name=NI51 nfin=1}
C {lab_pin.sym} 220 3510 0 0 {name=l290 lab=dcc5b}
C {lab_pin.sym} 180 3540 0 0 {name=l291 lab=dcc5}
C {lab_pin.sym} 220 3570 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 220 3540 0 0 {name=l293 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 3585 0 0 0.2 0.2 {}
C {nfet.sym} 460 3540 0 0 {name=NI52 nfin=1}
C {lab_pin.sym} 480 3510 0 0 {name=l294 lab=dcc5b}
C {lab_pin.sym} 440 3540 0 0 {name=l295 lab=dcc5}
C {lab_pin.sym} 480 3570 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 480 3540 0 0 {name=l297 lab=vss}
T {1 fin: as NI51} 420 3585 0 0 0.2 0.2 {}
C {pfet.sym} 720 3540 0 0 {name=NJ51 nfin=4}
C {lab_pin.sym} 740 3510 0 0 {name=l298 lab=gate5}
C {lab_pin.sym} 700 3540 0 0 {name=l299 lab=dcc5b}
C {lab_pin.sym} 740 3570 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 740 3540 0 0 {name=l301 lab=vdd}
T {4 fin: a quarter of NS5, so every gate line sees the same kick} 680 3585 0 0 0.2 0.2 {}
C {nfet.sym} 980 3540 0 0 {name=NJ52 nfin=4}
C {lab_pin.sym} 1000 3510 0 0 {name=l302 lab=gate5}
C {lab_pin.sym} 960 3540 0 0 {name=l303 lab=dcc5b}
C {lab_pin.sym} 1000 3570 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 1000 3540 0 0 {name=l305 lab=vss}
T {4 fin: as NJ51} 940 3585 0 0 0.2 0.2 {}
C {cap.sym} 1240 3540 0 0 {name=CG5 c=1600a}
C {lab_pin.sym} 1240 3510 0 0 {name=l306 lab=gate5}
C {lab_pin.sym} 1240 3570 0 0 {name=l307 lab=vss}
T {0.1 fF a switch fin, holds gate5 through the edges of coded} 1255 3530 0 0 0.2 0.2 {}
C {pfet.sym} 200 3760 0 0 {name=NI61 nfin=1}
C {lab_pin.sym} 220 3730 0 0 {name=l308 lab=dcc6b}
C {lab_pin.sym} 180 3760 0 0 {name=l309 lab=dcc6}
C {lab_pin.sym} 220 3790 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 220 3760 0 0 {name=l311 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 3805 0 0 0.2 0.2 {}
C {nfet.sym} 460 3760 0 0 {name=NI62 nfin=1}
C {lab_pin.sym} 480 3730 0 0 {name=l312 lab=dcc6b}
C {lab_pin.sym} 440 3760 0 0 {name=l313 lab=dcc6}
C {lab_pin.sym} 480 3790 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 480 3760 0 0 {name=l315 lab=vss}
T {1 fin: as NI61} 420 3805 0 0 0.2 0.2 {}
C {pfet.sym} 720 3760 0 0 {name=NJ61 nfin=8}
C {lab_pin.sym} 740 3730 0 0 {name=l316 lab=gate6}
C {lab_pin.sym} 700 3760 0 0 {name=l317 lab=dcc6b}
C {lab_pin.sym} 740 3790 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 740 3760 0 0 {name=l319 lab=vdd}
T {8 fin: a quarter of NS6, so every gate line sees the same kick} 680 3805 0 0 0.2 0.2 {}
C {nfet.sym} 980 3760 0 0 {name=NJ62 nfin=8}
C {lab_pin.sym} 1000 3730 0 0 {name=l320 lab=gate6}
C {lab_pin.sym} 960 3760 0 0 {name=l321 lab=dcc6b}
C {lab_pin.sym} 1000 3790 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 1000 3760 0 0 {name=l323 lab=vss}
T {8 fin: as NJ61} 940 3805 0 0 0.2 0.2 {}
C {cap.sym} 1240 3760 0 0 {name=CG6 c=3200a}
C {lab_pin.sym} 1240 3730 0 0 {name=l324 lab=gate6}
C {lab_pin.sym} 1240 3790 0 0 {name=l325 lab=vss}
T {0.1 fF a switch fin, holds gate6 through the edges of coded} 1255 3750 0 0 0.2 0.2 {}
C {pfet.sym} 200 3980 0 0 {name=NI71 nfin=1}
C {lab_pin.sym} 220 3950 0 0 {name=l326 lab=dcc7b}
C {lab_pin.sym} 180 3980 0 0 {name=l327 lab=dcc7}
C {lab_pin.sym} 220 4010 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 220 3980 0 0 {name=l329 lab=vdd}
T {1 fin: the code pin sees only a logic input} 160 4025 0 0 0.2 0.2 {}
C {nfet.sym} 460 3980 0 0 {name=NI72 nfin=1}
C {lab_pin.sym} 480 3950 0 0 {name=l330 lab=dcc7b}
C {lab_pin.sym} 440 3980 0 0 {name=l331 lab=dcc7}
C {lab_pin.sym} 480 4010 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 480 3980 0 0 {name=l333 lab=vss}
T {1 fin: as NI71} 420 4025 0 0 0.2 0.2 {}
C {pfet.sym} 720 3980 0 0 {name=NJ71 nfin=16}
C {lab_pin.sym} 740 3950 0 0 {name=l334 lab=gate7}
C {lab_pin.sym} 700 3980 0 0 {name=l335 lab=dcc7b}
C {lab_pin.sym} 740 4010 0 0 {name=l336 lab=vdd}
C {lab_pin.sym} 740 3980 0 0 {name=l337 lab=vdd}
T {16 fin: a quarter of NS7, so every gate line sees the same kick} 680 4025 0 0 0.2 0.2 {}
C {nfet.sym} 980 3980 0 0 {name=NJ72 nfin=16}
C {lab_pin.sym} 1000 3950 0 0 {name=l338 lab=gate7}
C {lab_pin.sym} 960 3980 0 0 {name=l339 lab=dcc7b}
C {lab_pin.sym} 1000 4010 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1000 3980 0 0 {name=l341 lab=vss}
T {16 fin: as NJ71} 940 4025 0 0 0.2 0.2 {}
C {cap.sym} 1240 3980 0 0 {name=CG7 c=6400a}
C {lab_pin.sym} 1240 3950 0 0 {name=l342 lab=gate7}
C {lab_pin.sym} 1240 4010 0 0 {name=l343 lab=vss}
T {0.1 fF a switch fin, holds gate7 through the edges of coded} 1255 3970 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 1850 0 0 0.3 0.3 {}
C {wload.sym} 200 1920 0 0 {name=CW1}
C {lab_pin.sym} 200 1900 0 0 {name=l137 lab=coded}
C {wload.sym} 320 1920 0 0 {name=CW2}
C {lab_pin.sym} 320 1900 0 0 {name=l138 lab=dp}
C {wload.sym} 440 1920 0 0 {name=CW3}
C {lab_pin.sym} 440 1900 0 0 {name=l139 lab=fixed}
C {wload.sym} 560 1920 0 0 {name=CW4}
C {lab_pin.sym} 560 1900 0 0 {name=l140 lab=fixedb}
C {wload.sym} 680 1920 0 0 {name=CW5}
C {lab_pin.sym} 680 1900 0 0 {name=l141 lab=hp}
C {wload.sym} 800 1920 0 0 {name=CW6}
C {lab_pin.sym} 800 1900 0 0 {name=l142 lab=inb}
C {wload.sym} 920 1920 0 0 {name=CW7}
C {lab_pin.sym} 920 1900 0 0 {name=l143 lab=late}
C {wload.sym} 1040 1920 0 0 {name=CW8}
C {lab_pin.sym} 1040 1900 0 0 {name=l144 lab=load0}
C {wload.sym} 1160 1920 0 0 {name=CW9}
C {lab_pin.sym} 1160 1900 0 0 {name=l145 lab=load1}
C {wload.sym} 1280 1920 0 0 {name=CW10}
C {lab_pin.sym} 1280 1900 0 0 {name=l146 lab=load2}
C {wload.sym} 1400 1920 0 0 {name=CW11}
C {lab_pin.sym} 1400 1900 0 0 {name=l147 lab=load3}
C {wload.sym} 1520 1920 0 0 {name=CW12}
C {lab_pin.sym} 1520 1900 0 0 {name=l148 lab=load4}
C {wload.sym} 200 2040 0 0 {name=CW13}
C {lab_pin.sym} 200 2020 0 0 {name=l149 lab=load5}
C {wload.sym} 320 2040 0 0 {name=CW14}
C {lab_pin.sym} 320 2020 0 0 {name=l150 lab=load6}
C {wload.sym} 440 2040 0 0 {name=CW15}
C {lab_pin.sym} 440 2020 0 0 {name=l151 lab=load7}
C {wload.sym} 560 2040 0 0 {name=CW16}
C {lab_pin.sym} 560 2020 0 0 {name=l152 lab=short}
C {wload.sym} 680 2060 0 0 {name=CW17}
C {lab_pin.sym} 680 2040 0 0 {name=l344 lab=dcc0b}
C {wload.sym} 800 2060 0 0 {name=CW18}
C {lab_pin.sym} 800 2040 0 0 {name=l345 lab=dcc1b}
C {wload.sym} 920 2060 0 0 {name=CW19}
C {lab_pin.sym} 920 2040 0 0 {name=l346 lab=dcc2b}
C {wload.sym} 1040 2060 0 0 {name=CW20}
C {lab_pin.sym} 1040 2040 0 0 {name=l347 lab=dcc3b}
C {wload.sym} 1160 2060 0 0 {name=CW21}
C {lab_pin.sym} 1160 2040 0 0 {name=l348 lab=dcc4b}
C {wload.sym} 1280 2060 0 0 {name=CW22}
C {lab_pin.sym} 1280 2040 0 0 {name=l349 lab=dcc5b}
C {wload.sym} 1400 2060 0 0 {name=CW23}
C {lab_pin.sym} 1400 2040 0 0 {name=l350 lab=dcc6b}
C {wload.sym} 1520 2060 0 0 {name=CW24}
C {lab_pin.sym} 1520 2040 0 0 {name=l351 lab=dcc7b}
C {wload.sym} 680 2180 0 0 {name=CW25}
C {lab_pin.sym} 680 2160 0 0 {name=l352 lab=gate0}
C {wload.sym} 800 2180 0 0 {name=CW26}
C {lab_pin.sym} 800 2160 0 0 {name=l353 lab=gate1}
C {wload.sym} 920 2180 0 0 {name=CW27}
C {lab_pin.sym} 920 2160 0 0 {name=l354 lab=gate2}
C {wload.sym} 1040 2180 0 0 {name=CW28}
C {lab_pin.sym} 1040 2160 0 0 {name=l355 lab=gate3}
C {wload.sym} 1160 2180 0 0 {name=CW29}
C {lab_pin.sym} 1160 2160 0 0 {name=l356 lab=gate4}
C {wload.sym} 1280 2180 0 0 {name=CW30}
C {lab_pin.sym} 1280 2160 0 0 {name=l357 lab=gate5}
C {wload.sym} 1400 2180 0 0 {name=CW31}
C {lab_pin.sym} 1400 2160 0 0 {name=l358 lab=gate6}
C {wload.sym} 1520 2180 0 0 {name=CW32}
C {lab_pin.sym} 1520 2160 0 0 {name=l359 lab=gate7}
