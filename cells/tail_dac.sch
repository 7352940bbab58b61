v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail current DAC and bias lines} -60 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=tail0}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=tail1}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=tail2}
C {ipin.sym} -300 20 0 0 {name=p5 lab=en}
C {ipin.sym} -300 50 0 0 {name=p6 lab=post0}
C {ipin.sym} -300 80 0 0 {name=p7 lab=post1}
C {ipin.sym} -300 110 0 0 {name=p8 lab=post2}
C {ipin.sym} -300 140 0 0 {name=p9 lab=post3}
C {opin.sym} -300 170 0 0 {name=p10 lab=nmain}
C {opin.sym} -300 200 0 0 {name=p11 lab=npost0}
C {opin.sym} -300 230 0 0 {name=p12 lab=npost1}
C {opin.sym} -300 260 0 0 {name=p13 lab=npost2}
C {opin.sym} -300 290 0 0 {name=p14 lab=npost3}
C {opin.sym} -300 320 0 0 {name=p15 lab=post0_n}
C {opin.sym} -300 350 0 0 {name=p16 lab=post1_n}
C {opin.sym} -300 380 0 0 {name=p17 lab=post2_n}
C {opin.sym} -300 410 0 0 {name=p18 lab=post3_n}
C {iopin.sym} -300 440 0 0 {name=p19 lab=vdd}
C {iopin.sym} -300 470 0 0 {name=p20 lab=vss}
T {REFERENCE} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=NREF[9:0] nfin=8}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {10 x 8 fins: 50 uA at 0.6 uA per fin} 110 -120 0 0 0.2 0.2 {}
C {nfet.sym} 520 -100 0 0 {name=NREFOFF nfin=2}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=vss}
T {disabled: sinks iref, every mirror off} 630 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 70 0 0 {name=NENN nfin=1}
C {lab_pin.sym} 20 40 0 0 {name=l9 lab=en_n}
C {lab_pin.sym} -20 70 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l12 lab=vss}
T {enable complement} 110 50 0 0 0.2 0.2 {}
C {pfet.sym} 520 70 0 0 {name=NENP nfin=1}
C {lab_pin.sym} 540 40 0 0 {name=l13 lab=en_n}
C {lab_pin.sym} 500 70 0 0 {name=l14 lab=en}
C {lab_pin.sym} 540 100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 540 70 0 0 {name=l16 lab=vdd}
T {enable complement} 630 50 0 0 0.2 0.2 {}
T {CODE BRANCHES} 0 280 0 0 0.3 0.3 {}
C {nfet.sym} 0 360 0 0 {name=NFIXED nfin=28}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=pcode}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
T {28 fins: the fixed 2.0 mA, trimmed for mirror compression} 110 340 0 0 0.2 0.2 {}
C {nfet.sym} 520 360 0 0 {name=NBIT0 nfin=9}
C {lab_pin.sym} 540 330 0 0 {name=l21 lab=branch0}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 540 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 360 0 0 {name=l24 lab=vss}
T {9 fins: 0.5 mA step} 630 340 0 0 0.2 0.2 {}
C {nfet.sym} 0 530 0 0 {name=NSEL0 nfin=9}
C {lab_pin.sym} 20 500 0 0 {name=l25 lab=pcode}
C {lab_pin.sym} -20 530 0 0 {name=l26 lab=tail0}
C {lab_pin.sym} 20 560 0 0 {name=l27 lab=branch0}
C {lab_pin.sym} 20 530 0 0 {name=l28 lab=vss}
T {code switch} 110 510 0 0 0.2 0.2 {}
C {nfet.sym} 520 530 0 0 {name=NBIT1 nfin=18}
C {lab_pin.sym} 540 500 0 0 {name=l29 lab=branch1}
C {lab_pin.sym} 500 530 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 540 560 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 530 0 0 {name=l32 lab=vss}
T {18 fins: 1.0 mA step} 630 510 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=NSEL1 nfin=18}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=pcode}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=tail1}
C {lab_pin.sym} 20 730 0 0 {name=l35 lab=branch1}
C {lab_pin.sym} 20 700 0 0 {name=l36 lab=vss}
T {code switch} 110 680 0 0 0.2 0.2 {}
C {nfet.sym} 520 700 0 0 {name=NBIT2 nfin=36}
C {lab_pin.sym} 540 670 0 0 {name=l37 lab=branch2}
C {lab_pin.sym} 500 700 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 540 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l40 lab=vss}
T {36 fins: 2.0 mA step} 630 680 0 0 0.2 0.2 {}
C {nfet.sym} 0 870 0 0 {name=NSEL2 nfin=36}
C {lab_pin.sym} 20 840 0 0 {name=l41 lab=pcode}
C {lab_pin.sym} -20 870 0 0 {name=l42 lab=tail2}
C {lab_pin.sym} 20 900 0 0 {name=l43 lab=branch2}
C {lab_pin.sym} 20 870 0 0 {name=l44 lab=vss}
T {code switch} 110 850 0 0 0.2 0.2 {}
T {FOLD TO THE BOTTOM-SOURCE DIODE} 0 1080 0 0 0.3 0.3 {}
C {pfet.sym} 0 1160 0 0 {name=NPDIODE nfin=32}
C {lab_pin.sym} 20 1130 0 0 {name=l45 lab=pcode}
C {lab_pin.sym} -20 1160 0 0 {name=l46 lab=pcode}
C {lab_pin.sym} 20 1190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1160 0 0 {name=l48 lab=vdd}
T {32 fins: 44 uA at code 4} 110 1140 0 0 0.2 0.2 {}
C {pfet.sym} 520 1160 0 0 {name=NPMIRROR nfin=44}
C {lab_pin.sym} 540 1130 0 0 {name=l49 lab=nmain}
C {lab_pin.sym} 500 1160 0 0 {name=l50 lab=pcode}
C {lab_pin.sym} 540 1190 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 1160 0 0 {name=l52 lab=vdd}
T {44 fins: 66 uA at code 4} 630 1140 0 0 0.2 0.2 {}
C {nfet.sym} 0 1330 0 0 {name=NMAIN nfin=32}
C {lab_pin.sym} 20 1300 0 0 {name=l53 lab=nmain}
C {lab_pin.sym} -20 1330 0 0 {name=l54 lab=nmain}
C {lab_pin.sym} 20 1360 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1330 0 0 {name=l56 lab=vss}
T {32 fins: half a bottom source, trimmed for its higher Vds} 110 1310 0 0 0.2 0.2 {}
C {nfet.sym} 520 1330 0 0 {name=NMAINOFF nfin=2}
C {lab_pin.sym} 540 1300 0 0 {name=l57 lab=nmain}
C {lab_pin.sym} 500 1330 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 540 1360 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 1330 0 0 {name=l60 lab=vss}
T {disabled: bottom gates low} 630 1310 0 0 0.2 0.2 {}
T {POST GROUP SELECT} 0 1540 0 0 0.3 0.3 {}
C {nfet.sym} 0 1620 0 0 {name=NINV0N nfin=1}
C {lab_pin.sym} 20 1590 0 0 {name=l61 lab=post0_n}
C {lab_pin.sym} -20 1620 0 0 {name=l62 lab=post0}
C {lab_pin.sym} 20 1650 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1620 0 0 {name=l64 lab=vss}
T {select complement} 110 1600 0 0 0.2 0.2 {}
C {pfet.sym} 520 1620 0 0 {name=NINV0P nfin=1}
C {lab_pin.sym} 540 1590 0 0 {name=l65 lab=post0_n}
C {lab_pin.sym} 500 1620 0 0 {name=l66 lab=post0}
C {lab_pin.sym} 540 1650 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 540 1620 0 0 {name=l68 lab=vdd}
T {select complement} 630 1600 0 0 0.2 0.2 {}
C {nfet.sym} 0 1790 0 0 {name=NPASS0 nfin=8}
C {lab_pin.sym} 20 1760 0 0 {name=l69 lab=hold0}
C {lab_pin.sym} -20 1790 0 0 {name=l70 lab=post0}
C {lab_pin.sym} 20 1820 0 0 {name=l71 lab=npost0}
C {lab_pin.sym} 20 1790 0 0 {name=l72 lab=vss}
T {8 fins, 8 per unit: gate line onto its hold cap in about 5 ps} 110 1770 0 0 0.2 0.2 {}
C {nfet.sym} 520 1790 0 0 {name=NOFF0 nfin=1}
C {lab_pin.sym} 540 1760 0 0 {name=l73 lab=npost0}
C {lab_pin.sym} 500 1790 0 0 {name=l74 lab=post0_n}
C {lab_pin.sym} 540 1820 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 1790 0 0 {name=l76 lab=vss}
T {group off, bottom gates low} 630 1770 0 0 0.2 0.2 {}
C {nfet.sym} 0 1960 0 0 {name=NINV1N nfin=1}
C {lab_pin.sym} 20 1930 0 0 {name=l77 lab=post1_n}
C {lab_pin.sym} -20 1960 0 0 {name=l78 lab=post1}
C {lab_pin.sym} 20 1990 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l80 lab=vss}
T {select complement} 110 1940 0 0 0.2 0.2 {}
C {pfet.sym} 520 1960 0 0 {name=NINV1P nfin=1}
C {lab_pin.sym} 540 1930 0 0 {name=l81 lab=post1_n}
C {lab_pin.sym} 500 1960 0 0 {name=l82 lab=post1}
C {lab_pin.sym} 540 1990 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 1960 0 0 {name=l84 lab=vdd}
T {select complement} 630 1940 0 0 0.2 0.2 {}
C {nfet.sym} 0 2130 0 0 {name=NPASS1 nfin=16}
C {lab_pin.sym} 20 2100 0 0 {name=l85 lab=hold1}
C {lab_pin.sym} -20 2130 0 0 {name=l86 lab=post1}
C {lab_pin.sym} 20 2160 0 0 {name=l87 lab=npost1}
C {lab_pin.sym} 20 2130 0 0 {name=l88 lab=vss}
T {16 fins, 8 per unit: gate line onto its hold cap in about 5 ps} 110 2110 0 0 0.2 0.2 {}
C {nfet.sym} 520 2130 0 0 {name=NOFF1 nfin=1}
C {lab_pin.sym} 540 2100 0 0 {name=l89 lab=npost1}
C {lab_pin.sym} 500 2130 0 0 {name=l90 lab=post1_n}
C {lab_pin.sym} 540 2160 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 540 2130 0 0 {name=l92 lab=vss}
T {group off, bottom gates low} 630 2110 0 0 0.2 0.2 {}
C {nfet.sym} 0 2300 0 0 {name=NINV2N nfin=1}
C {lab_pin.sym} 20 2270 0 0 {name=l93 lab=post2_n}
C {lab_pin.sym} -20 2300 0 0 {name=l94 lab=post2}
C {lab_pin.sym} 20 2330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l96 lab=vss}
T {select complement} 110 2280 0 0 0.2 0.2 {}
C {pfet.sym} 520 2300 0 0 {name=NINV2P nfin=1}
C {lab_pin.sym} 540 2270 0 0 {name=l97 lab=post2_n}
C {lab_pin.sym} 500 2300 0 0 {name=l98 lab=post2}
C {lab_pin.sym} 540 2330 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 540 2300 0 0 {name=l100 lab=vdd}
T {select complement} 630 2280 0 0 0.2 0.2 {}
C {nfet.sym} 0 2470 0 0 {name=NPASS2 nfin=32}
C {lab_pin.sym} 20 2440 0 0 {name=l101 lab=hold2}
C {lab_pin.sym} -20 2470 0 0 {name=l102 lab=post2}
C {lab_pin.sym} 20 2500 0 0 {name=l103 lab=npost2}
C {lab_pin.sym} 20 2470 0 0 {name=l104 lab=vss}
T {32 fins, 8 per unit: gate line onto its hold cap in about 5 ps} 110 2450 0 0 0.2 0.2 {}
C {nfet.sym} 520 2470 0 0 {name=NOFF2 nfin=1}
C {lab_pin.sym} 540 2440 0 0 {name=l105 lab=npost2}
C {lab_pin.sym} 500 2470 0 0 {name=l106 lab=post2_n}
C {lab_pin.sym} 540 2500 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 540 2470 0 0 {name=l108 lab=vss}
T {group off, bottom gates low} 630 2450 0 0 0.2 0.2 {}
C {nfet.sym} 0 2640 0 0 {name=NINV3N nfin=1}
C {lab_pin.sym} 20 2610 0 0 {name=l109 lab=post3_n}
C {lab_pin.sym} -20 2640 0 0 {name=l110 lab=post3}
C {lab_pin.sym} 20 2670 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l112 lab=vss}
T {select complement} 110 2620 0 0 0.2 0.2 {}
C {pfet.sym} 520 2640 0 0 {name=NINV3P nfin=1}
C {lab_pin.sym} 540 2610 0 0 {name=l113 lab=post3_n}
C {lab_pin.sym} 500 2640 0 0 {name=l114 lab=post3}
C {lab_pin.sym} 540 2670 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 540 2640 0 0 {name=l116 lab=vdd}
T {select complement} 630 2620 0 0 0.2 0.2 {}
C {nfet.sym} 0 2810 0 0 {name=NPASS3 nfin=64}
C {lab_pin.sym} 20 2780 0 0 {name=l117 lab=hold3}
C {lab_pin.sym} -20 2810 0 0 {name=l118 lab=post3}
C {lab_pin.sym} 20 2840 0 0 {name=l119 lab=npost3}
C {lab_pin.sym} 20 2810 0 0 {name=l120 lab=vss}
T {64 fins, 8 per unit: gate line onto its hold cap in about 5 ps} 110 2790 0 0 0.2 0.2 {}
C {nfet.sym} 520 2810 0 0 {name=NOFF3 nfin=1}
C {lab_pin.sym} 540 2780 0 0 {name=l121 lab=npost3}
C {lab_pin.sym} 500 2810 0 0 {name=l122 lab=post3_n}
C {lab_pin.sym} 540 2840 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 540 2810 0 0 {name=l124 lab=vss}
T {group off, bottom gates low} 630 2790 0 0 0.2 0.2 {}
T {BIAS LINE DECOUPLING} 0 3020 0 0 0.3 0.3 {}
T {Each post group's hold cap stays on nmain through its own resistor while the group is off, so enabling the group moves only
its gate line. Per unit it is 0.8 of the top-side cap, which makes the top and bottom currents sag alike at enable.} 0 2980 0 0 0.2 0.2 {}
C {cap.sym} 0 3100 0 0 {name=CMAIN c=0.5p}
C {lab_pin.sym} 0 3070 0 0 {name=l125 lab=nmain}
C {lab_pin.sym} 0 3130 0 0 {name=l126 lab=vss}
T {holds the bottom gates against drain kicks} 110 3080 0 0 0.2 0.2 {}
C {cap.sym} 520 3100 0 0 {name=CPOST0 c=0.1p}
C {lab_pin.sym} 520 3070 0 0 {name=l127 lab=hold0}
C {lab_pin.sym} 520 3130 0 0 {name=l128 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 630 3080 0 0 0.2 0.2 {}
C {cap.sym} 0 3270 0 0 {name=CPOST1 c=0.2p}
C {lab_pin.sym} 0 3240 0 0 {name=l129 lab=hold1}
C {lab_pin.sym} 0 3300 0 0 {name=l130 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 110 3250 0 0 0.2 0.2 {}
C {cap.sym} 520 3270 0 0 {name=CPOST2 c=0.4p}
C {lab_pin.sym} 520 3240 0 0 {name=l131 lab=hold2}
C {lab_pin.sym} 520 3300 0 0 {name=l132 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 630 3250 0 0 0.2 0.2 {}
C {cap.sym} 0 3440 0 0 {name=CPOST3 c=0.8p}
C {lab_pin.sym} 0 3410 0 0 {name=l133 lab=hold3}
C {lab_pin.sym} 0 3470 0 0 {name=l134 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 110 3420 0 0 0.2 0.2 {}
C {res.sym} 520 3440 0 0 {name=RHOLD0 r=80k}
C {lab_pin.sym} 520 3410 0 0 {name=l140 lab=nmain}
C {lab_pin.sym} 520 3470 0 0 {name=l141 lab=hold0}
T {80k: 8 ns with CPOST0} 630 3420 0 0 0.2 0.2 {}
C {res.sym} 0 3610 0 0 {name=RHOLD1 r=40k}
C {lab_pin.sym} 0 3580 0 0 {name=l142 lab=nmain}
C {lab_pin.sym} 0 3640 0 0 {name=l143 lab=hold1}
T {40k: 8 ns with CPOST1} 110 3590 0 0 0.2 0.2 {}
C {res.sym} 520 3610 0 0 {name=RHOLD2 r=20k}
C {lab_pin.sym} 520 3580 0 0 {name=l144 lab=nmain}
C {lab_pin.sym} 520 3640 0 0 {name=l145 lab=hold2}
T {20k: 8 ns with CPOST2} 630 3590 0 0 0.2 0.2 {}
C {res.sym} 0 3780 0 0 {name=RHOLD3 r=10k}
C {lab_pin.sym} 0 3750 0 0 {name=l146 lab=nmain}
C {lab_pin.sym} 0 3810 0 0 {name=l147 lab=hold3}
T {10k: 8 ns with CPOST3} 110 3760 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 4000 0 0 0.3 0.3 {}
C {wload.sym} 0 4080 0 0 {name=CW1}
C {lab_pin.sym} 0 4060 0 0 {name=l135 lab=branch0}
C {wload.sym} 120 4080 0 0 {name=CW2}
C {lab_pin.sym} 120 4060 0 0 {name=l136 lab=branch1}
C {wload.sym} 240 4080 0 0 {name=CW3}
C {lab_pin.sym} 240 4060 0 0 {name=l137 lab=branch2}
C {wload.sym} 360 4080 0 0 {name=CW4}
C {lab_pin.sym} 360 4060 0 0 {name=l138 lab=en_n}
C {wload.sym} 480 4080 0 0 {name=CW5}
C {lab_pin.sym} 480 4060 0 0 {name=l139 lab=pcode}
C {wload.sym} 600 4080 0 0 {name=CW6}
C {lab_pin.sym} 600 4060 0 0 {name=l148 lab=hold0}
C {wload.sym} 720 4080 0 0 {name=CW7}
C {lab_pin.sym} 720 4060 0 0 {name=l149 lab=hold1}
C {wload.sym} 840 4080 0 0 {name=CW8}
C {lab_pin.sym} 840 4060 0 0 {name=l150 lab=hold2}
C {wload.sym} 960 4080 0 0 {name=CW9}
C {lab_pin.sym} 960 4060 0 0 {name=l151 lab=hold3}
