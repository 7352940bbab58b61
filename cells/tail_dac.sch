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
C {ipin.sym} -300 20 0 0 {name=p5 lab=pre0}
C {ipin.sym} -300 50 0 0 {name=p6 lab=pre1}
C {ipin.sym} -300 80 0 0 {name=p7 lab=pre2}
C {ipin.sym} -300 110 0 0 {name=p8 lab=post0}
C {ipin.sym} -300 140 0 0 {name=p9 lab=post1}
C {ipin.sym} -300 170 0 0 {name=p10 lab=post2}
C {ipin.sym} -300 200 0 0 {name=p11 lab=post3}
C {ipin.sym} -300 230 0 0 {name=p12 lab=post4}
C {opin.sym} -300 260 0 0 {name=p13 lab=nmain}
C {opin.sym} -300 290 0 0 {name=p14 lab=npre0}
C {opin.sym} -300 320 0 0 {name=p15 lab=npre1}
C {opin.sym} -300 350 0 0 {name=p16 lab=npre2}
C {opin.sym} -300 380 0 0 {name=p17 lab=npost0}
C {opin.sym} -300 410 0 0 {name=p18 lab=npost1}
C {opin.sym} -300 440 0 0 {name=p19 lab=npost2}
C {opin.sym} -300 470 0 0 {name=p20 lab=npost3}
C {opin.sym} -300 500 0 0 {name=p21 lab=npost4}
C {opin.sym} -300 530 0 0 {name=p22 lab=pre0_n}
C {opin.sym} -300 560 0 0 {name=p23 lab=pre1_n}
C {opin.sym} -300 590 0 0 {name=p24 lab=pre2_n}
C {opin.sym} -300 620 0 0 {name=p25 lab=post0_n}
C {opin.sym} -300 650 0 0 {name=p26 lab=post1_n}
C {opin.sym} -300 680 0 0 {name=p27 lab=post2_n}
C {opin.sym} -300 710 0 0 {name=p28 lab=post3_n}
C {opin.sym} -300 740 0 0 {name=p29 lab=post4_n}
C {opin.sym} -300 770 0 0 {name=p30 lab=pcode}
C {iopin.sym} -300 800 0 0 {name=p31 lab=vdd}
C {iopin.sym} -300 830 0 0 {name=p32 lab=vss}
T {Mismatch is a 10 mV threshold offset on each device. Every mirror of the chain from iref to nmain is an array of one-fin devices, each with its own offset, and the reference and code branches run above threshold, where an offset moves less current.} 0 -260 0 0 0.2 0.2 {}
T {REFERENCE} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=NREF[3:0] nfin=1}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {4 x 1 fin: 50 uA at 12.5 uA per fin, above threshold, where 10 mV of offset moves a device by about 7 % at ss_cold (30 % at 0.6 uA per fin)} 110 -120 0 0 0.2 0.2 {}
T {Each post group's hold cap stays on nmain through its own resistor while the group is off, so enabling the group moves only
its gate line. Per unit it is 0.8 of the top-side cap, which makes the top and bottom currents sag alike at enable.} 0 110 0 0 0.2 0.2 {}
T {CODE BRANCHES} 0 150 0 0 0.3 0.3 {}
C {nfet.sym} 0 230 0 0 {name=NFIXED[3:0] nfin=1}
C {lab_pin.sym} 20 200 0 0 {name=l5 lab=pcode}
C {lab_pin.sym} -20 230 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 260 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=vss}
T {4 x 1 fin at the reference's density: the fixed 2.0 mA} 110 210 0 0 0.2 0.2 {}
C {nfet.sym} 520 230 0 0 {name=NBIT0 nfin=1}
C {lab_pin.sym} 540 200 0 0 {name=l9 lab=branch0}
C {lab_pin.sym} 500 230 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 540 260 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 230 0 0 {name=l12 lab=vss}
T {1 fin: 0.5 mA step} 630 210 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NSEL0 nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=pcode}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=tail0}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=branch0}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {code switch, 8 fins per 12.5 uA: its drop leaves the bit's drain within about 20 mV of the fixed branch's} 110 380 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=NBIT1[1:0] nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l17 lab=branch1}
C {lab_pin.sym} 500 400 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 540 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l20 lab=vss}
T {2 x 1 fin: 1.0 mA step} 630 380 0 0 0.2 0.2 {}
C {nfet.sym} 0 570 0 0 {name=NSEL1 nfin=16}
C {lab_pin.sym} 20 540 0 0 {name=l21 lab=pcode}
C {lab_pin.sym} -20 570 0 0 {name=l22 lab=tail1}
C {lab_pin.sym} 20 600 0 0 {name=l23 lab=branch1}
C {lab_pin.sym} 20 570 0 0 {name=l24 lab=vss}
T {code switch, 8 fins per 12.5 uA: its drop leaves the bit's drain within about 20 mV of the fixed branch's} 110 550 0 0 0.2 0.2 {}
C {nfet.sym} 520 570 0 0 {name=NBIT2[3:0] nfin=1}
C {lab_pin.sym} 540 540 0 0 {name=l25 lab=branch2}
C {lab_pin.sym} 500 570 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 540 600 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 570 0 0 {name=l28 lab=vss}
T {4 x 1 fin: 2.0 mA step} 630 550 0 0 0.2 0.2 {}
C {nfet.sym} 0 740 0 0 {name=NSEL2 nfin=32}
C {lab_pin.sym} 20 710 0 0 {name=l29 lab=pcode}
C {lab_pin.sym} -20 740 0 0 {name=l30 lab=tail2}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=branch2}
C {lab_pin.sym} 20 740 0 0 {name=l32 lab=vss}
T {code switch, 8 fins per 12.5 uA: its drop leaves the bit's drain within about 20 mV of the fixed branch's} 110 720 0 0 0.2 0.2 {}
T {FOLD TO THE BOTTOM-SOURCE DIODE} 0 990 0 0 0.3 0.3 {}
C {pfet.sym} 0 1070 0 0 {name=NPDIODE[24:0] nfin=1}
C {lab_pin.sym} 20 1040 0 0 {name=l33 lab=pcode}
C {lab_pin.sym} -20 1070 0 0 {name=l34 lab=pcode}
C {lab_pin.sym} 20 1100 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1070 0 0 {name=l36 lab=vdd}
T {25 x 1 fin: 100 uA at code 4, 4 uA per fin, which leaves the branches 0.29 V at ss_cold} 110 1050 0 0 0.2 0.2 {}
C {pfet.sym} 520 1070 0 0 {name=NPMIRROR[31:0] nfin=1}
C {lab_pin.sym} 540 1040 0 0 {name=l37 lab=nmain}
C {lab_pin.sym} 500 1070 0 0 {name=l38 lab=pcode}
C {lab_pin.sym} 540 1100 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 1070 0 0 {name=l40 lab=vdd}
T {32 x 1 fin: about 130 uA at code 4 into NMAIN (tt)} 630 1050 0 0 0.2 0.2 {}
C {nfet.sym} 0 1240 0 0 {name=NMAIN[62:0] nfin=1}
C {lab_pin.sym} 20 1210 0 0 {name=l41 lab=nmain}
C {lab_pin.sym} -20 1240 0 0 {name=l42 lab=nmain}
C {lab_pin.sym} 20 1270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1240 0 0 {name=l44 lab=vss}
T {63 x 1 fin at the bottom sources' 2 uA per fin; one fin under the ratio's 64 adds 1.6 % of tail current, part of what the branches' lower drain voltage takes} 110 1220 0 0 0.2 0.2 {}
T {NKICK charges nmain from vdd until nmain is within about 25 mV of its level, so the lines come up in a few ns after a supply ramp. The detector trips where its fins carry the current of NKLOAD, which tracks the tail code.} 0 1450 0 0 0.2 0.2 {}
T {POST GROUP SELECT} 0 1490 0 0 0.3 0.3 {}
C {nfet.sym} 0 1570 0 0 {name=NINV0N nfin=1}
C {lab_pin.sym} 20 1540 0 0 {name=l45 lab=post0_n}
C {lab_pin.sym} -20 1570 0 0 {name=l46 lab=post0}
C {lab_pin.sym} 20 1600 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 1570 0 0 {name=l48 lab=vss}
T {select complement} 110 1550 0 0 0.2 0.2 {}
C {pfet.sym} 520 1570 0 0 {name=NINV0P nfin=1}
C {lab_pin.sym} 540 1540 0 0 {name=l49 lab=post0_n}
C {lab_pin.sym} 500 1570 0 0 {name=l50 lab=post0}
C {lab_pin.sym} 540 1600 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 1570 0 0 {name=l52 lab=vdd}
T {select complement} 630 1550 0 0 0.2 0.2 {}
C {nfet.sym} 0 1740 0 0 {name=NPASS0 nfin=24}
C {lab_pin.sym} 20 1710 0 0 {name=l53 lab=hold0}
C {lab_pin.sym} -20 1740 0 0 {name=l54 lab=post0}
C {lab_pin.sym} 20 1770 0 0 {name=l55 lab=npost0}
C {lab_pin.sym} 20 1740 0 0 {name=l56 lab=vss}
T {24 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 110 1720 0 0 0.2 0.2 {}
C {nfet.sym} 520 1740 0 0 {name=NOFF0 nfin=1}
C {lab_pin.sym} 540 1710 0 0 {name=l57 lab=npost0}
C {lab_pin.sym} 500 1740 0 0 {name=l58 lab=post0_n}
C {lab_pin.sym} 540 1770 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 1740 0 0 {name=l60 lab=vss}
T {group off, bottom gates low} 630 1720 0 0 0.2 0.2 {}
C {nfet.sym} 0 1910 0 0 {name=NINV1N nfin=1}
C {lab_pin.sym} 20 1880 0 0 {name=l61 lab=post1_n}
C {lab_pin.sym} -20 1910 0 0 {name=l62 lab=post1}
C {lab_pin.sym} 20 1940 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1910 0 0 {name=l64 lab=vss}
T {select complement} 110 1890 0 0 0.2 0.2 {}
C {pfet.sym} 520 1910 0 0 {name=NINV1P nfin=1}
C {lab_pin.sym} 540 1880 0 0 {name=l65 lab=post1_n}
C {lab_pin.sym} 500 1910 0 0 {name=l66 lab=post1}
C {lab_pin.sym} 540 1940 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 540 1910 0 0 {name=l68 lab=vdd}
T {select complement} 630 1890 0 0 0.2 0.2 {}
C {nfet.sym} 0 2080 0 0 {name=NPASS1 nfin=48}
C {lab_pin.sym} 20 2050 0 0 {name=l69 lab=hold1}
C {lab_pin.sym} -20 2080 0 0 {name=l70 lab=post1}
C {lab_pin.sym} 20 2110 0 0 {name=l71 lab=npost1}
C {lab_pin.sym} 20 2080 0 0 {name=l72 lab=vss}
T {48 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 110 2060 0 0 0.2 0.2 {}
C {nfet.sym} 520 2080 0 0 {name=NOFF1 nfin=1}
C {lab_pin.sym} 540 2050 0 0 {name=l73 lab=npost1}
C {lab_pin.sym} 500 2080 0 0 {name=l74 lab=post1_n}
C {lab_pin.sym} 540 2110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 2080 0 0 {name=l76 lab=vss}
T {group off, bottom gates low} 630 2060 0 0 0.2 0.2 {}
C {nfet.sym} 0 2250 0 0 {name=NINV2N nfin=1}
C {lab_pin.sym} 20 2220 0 0 {name=l77 lab=post2_n}
C {lab_pin.sym} -20 2250 0 0 {name=l78 lab=post2}
C {lab_pin.sym} 20 2280 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l80 lab=vss}
T {select complement} 110 2230 0 0 0.2 0.2 {}
C {pfet.sym} 520 2250 0 0 {name=NINV2P nfin=1}
C {lab_pin.sym} 540 2220 0 0 {name=l81 lab=post2_n}
C {lab_pin.sym} 500 2250 0 0 {name=l82 lab=post2}
C {lab_pin.sym} 540 2280 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 2250 0 0 {name=l84 lab=vdd}
T {select complement} 630 2230 0 0 0.2 0.2 {}
C {nfet.sym} 0 2420 0 0 {name=NPASS2 nfin=96}
C {lab_pin.sym} 20 2390 0 0 {name=l85 lab=hold2}
C {lab_pin.sym} -20 2420 0 0 {name=l86 lab=post2}
C {lab_pin.sym} 20 2450 0 0 {name=l87 lab=npost2}
C {lab_pin.sym} 20 2420 0 0 {name=l88 lab=vss}
T {96 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 110 2400 0 0 0.2 0.2 {}
C {nfet.sym} 520 2420 0 0 {name=NOFF2 nfin=1}
C {lab_pin.sym} 540 2390 0 0 {name=l89 lab=npost2}
C {lab_pin.sym} 500 2420 0 0 {name=l90 lab=post2_n}
C {lab_pin.sym} 540 2450 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 540 2420 0 0 {name=l92 lab=vss}
T {group off, bottom gates low} 630 2400 0 0 0.2 0.2 {}
C {nfet.sym} 0 2590 0 0 {name=NINV3N nfin=1}
C {lab_pin.sym} 20 2560 0 0 {name=l93 lab=post3_n}
C {lab_pin.sym} -20 2590 0 0 {name=l94 lab=post3}
C {lab_pin.sym} 20 2620 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 2590 0 0 {name=l96 lab=vss}
T {select complement} 110 2570 0 0 0.2 0.2 {}
C {pfet.sym} 520 2590 0 0 {name=NINV3P nfin=1}
C {lab_pin.sym} 540 2560 0 0 {name=l97 lab=post3_n}
C {lab_pin.sym} 500 2590 0 0 {name=l98 lab=post3}
C {lab_pin.sym} 540 2620 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 540 2590 0 0 {name=l100 lab=vdd}
T {select complement} 630 2570 0 0 0.2 0.2 {}
C {nfet.sym} 0 2760 0 0 {name=NPASS3 nfin=192}
C {lab_pin.sym} 20 2730 0 0 {name=l101 lab=hold3}
C {lab_pin.sym} -20 2760 0 0 {name=l102 lab=post3}
C {lab_pin.sym} 20 2790 0 0 {name=l103 lab=npost3}
C {lab_pin.sym} 20 2760 0 0 {name=l104 lab=vss}
T {192 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 110 2740 0 0 0.2 0.2 {}
C {nfet.sym} 520 2760 0 0 {name=NOFF3 nfin=1}
C {lab_pin.sym} 540 2730 0 0 {name=l105 lab=npost3}
C {lab_pin.sym} 500 2760 0 0 {name=l106 lab=post3_n}
C {lab_pin.sym} 540 2790 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 540 2760 0 0 {name=l108 lab=vss}
T {group off, bottom gates low} 630 2740 0 0 0.2 0.2 {}
T {BIAS LINE DECOUPLING} 0 3010 0 0 0.3 0.3 {}
C {cap.sym} 0 3090 0 0 {name=CMAIN c=3p}
C {lab_pin.sym} 0 3060 0 0 {name=l109 lab=nmain}
C {lab_pin.sym} 0 3120 0 0 {name=l110 lab=vss}
T {3 pF: holds the bottom gates at 8 GHz for return loss, outside the CM loop} 110 3070 0 0 0.2 0.2 {}
C {cap.sym} 520 3090 0 0 {name=CPOST0 c=100f}
C {lab_pin.sym} 520 3060 0 0 {name=l111 lab=hold0}
C {lab_pin.sym} 520 3120 0 0 {name=l112 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 630 3070 0 0 0.2 0.2 {}
C {cap.sym} 0 3260 0 0 {name=CPOST1 c=200f}
C {lab_pin.sym} 0 3230 0 0 {name=l113 lab=hold1}
C {lab_pin.sym} 0 3290 0 0 {name=l114 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 110 3240 0 0 0.2 0.2 {}
C {cap.sym} 520 3260 0 0 {name=CPOST2 c=400f}
C {lab_pin.sym} 520 3230 0 0 {name=l115 lab=hold2}
C {lab_pin.sym} 520 3290 0 0 {name=l116 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 630 3240 0 0 0.2 0.2 {}
C {cap.sym} 0 3430 0 0 {name=CPOST3 c=800f}
C {lab_pin.sym} 0 3400 0 0 {name=l117 lab=hold3}
C {lab_pin.sym} 0 3460 0 0 {name=l118 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 110 3410 0 0 0.2 0.2 {}
C {res.sym} 520 3430 0 0 {name=RHOLD0 r=8k}
C {lab_pin.sym} 520 3400 0 0 {name=l119 lab=nmain}
C {lab_pin.sym} 520 3460 0 0 {name=l120 lab=hold0}
T {8k: about 0.8 ns with its hold cap} 630 3410 0 0 0.2 0.2 {}
C {res.sym} 0 3600 0 0 {name=RHOLD1 r=4k}
C {lab_pin.sym} 0 3570 0 0 {name=l121 lab=nmain}
C {lab_pin.sym} 0 3630 0 0 {name=l122 lab=hold1}
T {4k: about 0.8 ns with its hold cap} 110 3580 0 0 0.2 0.2 {}
C {res.sym} 520 3600 0 0 {name=RHOLD2 r=2k}
C {lab_pin.sym} 520 3570 0 0 {name=l123 lab=nmain}
C {lab_pin.sym} 520 3630 0 0 {name=l124 lab=hold2}
T {2k: about 0.8 ns with its hold cap} 630 3580 0 0 0.2 0.2 {}
C {res.sym} 0 3770 0 0 {name=RHOLD3 r=1k}
C {lab_pin.sym} 0 3740 0 0 {name=l125 lab=nmain}
C {lab_pin.sym} 0 3800 0 0 {name=l126 lab=hold3}
T {1k: about 0.8 ns with its hold cap} 110 3750 0 0 0.2 0.2 {}
T {START-UP KICK} 0 4020 0 0 0.3 0.3 {}
C {nfet.sym} 0 4100 0 0 {name=NKDET nfin=10}
C {lab_pin.sym} 20 4070 0 0 {name=l127 lab=kick_sense}
C {lab_pin.sym} -20 4100 0 0 {name=l128 lab=nmain}
C {lab_pin.sym} 20 4130 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 4100 0 0 {name=l130 lab=vss}
T {10 fins: trips at about 0.45 uA per fin, a quarter of the 2 uA of NMAIN, so a full tail code step (2.75 times) never fires it} 110 4080 0 0 0.2 0.2 {}
C {pfet.sym} 520 4100 0 0 {name=NKLOAD nfin=1}
C {lab_pin.sym} 540 4070 0 0 {name=l131 lab=kick_sense}
C {lab_pin.sym} 500 4100 0 0 {name=l132 lab=pcode}
C {lab_pin.sym} 540 4130 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 540 4100 0 0 {name=l134 lab=vdd}
T {1 fin: mirrors NPDIODE, about 4.5 uA, which charges CKICK and fires the kick while nmain is low} 630 4080 0 0 0.2 0.2 {}
C {nfet.sym} 0 4270 0 0 {name=NKINVN nfin=1}
C {lab_pin.sym} 20 4240 0 0 {name=l135 lab=kick_gate}
C {lab_pin.sym} -20 4270 0 0 {name=l136 lab=kick_sense}
C {lab_pin.sym} 20 4300 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 20 4270 0 0 {name=l138 lab=vss}
T {detector inverter} 110 4250 0 0 0.2 0.2 {}
C {pfet.sym} 520 4270 0 0 {name=NKINVP nfin=1}
C {lab_pin.sym} 540 4240 0 0 {name=l139 lab=kick_gate}
C {lab_pin.sym} 500 4270 0 0 {name=l140 lab=kick_sense}
C {lab_pin.sym} 540 4300 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 540 4270 0 0 {name=l142 lab=vdd}
T {detector inverter} 630 4250 0 0 0.2 0.2 {}
C {pfet.sym} 0 4440 0 0 {name=NKICK nfin=12}
C {lab_pin.sym} 20 4410 0 0 {name=l143 lab=nmain}
C {lab_pin.sym} -20 4440 0 0 {name=l144 lab=kick_gate}
C {lab_pin.sym} 20 4470 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 20 4440 0 0 {name=l146 lab=vdd}
T {12 fins: about 450 uA, so nmain with its 3 pF charges in a few ns} 110 4420 0 0 0.2 0.2 {}
C {cap.sym} 520 4440 0 0 {name=CKICK c=10f}
C {lab_pin.sym} 520 4410 0 0 {name=l147 lab=kick_sense}
C {lab_pin.sym} 520 4470 0 0 {name=l148 lab=vss}
T {slows the detector, so that drain kicks on nmain never fire it} 630 4420 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 4690 0 0 0.3 0.3 {}
C {wload.sym} 0 4770 0 0 {name=CW1}
C {lab_pin.sym} 0 4750 0 0 {name=l149 lab=branch0}
C {wload.sym} 120 4770 0 0 {name=CW2}
C {lab_pin.sym} 120 4750 0 0 {name=l150 lab=branch1}
C {wload.sym} 240 4770 0 0 {name=CW3}
C {lab_pin.sym} 240 4750 0 0 {name=l151 lab=branch2}
C {wload.sym} 360 4770 0 0 {name=CW4}
C {lab_pin.sym} 360 4750 0 0 {name=l152 lab=hold0}
C {wload.sym} 480 4770 0 0 {name=CW5}
C {lab_pin.sym} 480 4750 0 0 {name=l153 lab=hold1}
C {wload.sym} 600 4770 0 0 {name=CW6}
C {lab_pin.sym} 600 4750 0 0 {name=l154 lab=hold2}
C {wload.sym} 720 4770 0 0 {name=CW7}
C {lab_pin.sym} 720 4750 0 0 {name=l155 lab=hold3}
C {wload.sym} 840 4770 0 0 {name=CW8}
C {lab_pin.sym} 840 4750 0 0 {name=l156 lab=kick_sense}
C {wload.sym} 960 4770 0 0 {name=CW9}
C {lab_pin.sym} 960 4750 0 0 {name=l157 lab=kick_gate}
T {PRE GROUP AND SECOND POST GROUP SELECT} 1500 1490 0 0 0.3 0.3 {}
C {nfet.sym} 1500 1570 0 0 {name=NINVPRE0N nfin=1}
C {lab_pin.sym} 1520 1540 0 0 {name=lx1 lab=pre0_n}
C {lab_pin.sym} 1480 1570 0 0 {name=lx2 lab=pre0}
C {lab_pin.sym} 1520 1600 0 0 {name=lx3 lab=vss}
C {lab_pin.sym} 1520 1570 0 0 {name=lx4 lab=vss}
T {select complement} 1610 1550 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1570 0 0 {name=NINVPRE0P nfin=1}
C {lab_pin.sym} 2040 1540 0 0 {name=lx5 lab=pre0_n}
C {lab_pin.sym} 2000 1570 0 0 {name=lx6 lab=pre0}
C {lab_pin.sym} 2040 1600 0 0 {name=lx7 lab=vdd}
C {lab_pin.sym} 2040 1570 0 0 {name=lx8 lab=vdd}
T {select complement} 2130 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1740 0 0 {name=NPASSPRE0 nfin=24}
C {lab_pin.sym} 1520 1710 0 0 {name=lx9 lab=holdpre0}
C {lab_pin.sym} 1480 1740 0 0 {name=lx10 lab=pre0}
C {lab_pin.sym} 1520 1770 0 0 {name=lx11 lab=npre0}
C {lab_pin.sym} 1520 1740 0 0 {name=lx12 lab=vss}
T {24 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 1610 1720 0 0 0.2 0.2 {}
C {nfet.sym} 2020 1740 0 0 {name=NOFFPRE0 nfin=1}
C {lab_pin.sym} 2040 1710 0 0 {name=lx13 lab=npre0}
C {lab_pin.sym} 2000 1740 0 0 {name=lx14 lab=pre0_n}
C {lab_pin.sym} 2040 1770 0 0 {name=lx15 lab=vss}
C {lab_pin.sym} 2040 1740 0 0 {name=lx16 lab=vss}
T {group off, bottom gates low} 2130 1720 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1910 0 0 {name=NINVPRE1N nfin=1}
C {lab_pin.sym} 1520 1880 0 0 {name=lx17 lab=pre1_n}
C {lab_pin.sym} 1480 1910 0 0 {name=lx18 lab=pre1}
C {lab_pin.sym} 1520 1940 0 0 {name=lx19 lab=vss}
C {lab_pin.sym} 1520 1910 0 0 {name=lx20 lab=vss}
T {select complement} 1610 1890 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1910 0 0 {name=NINVPRE1P nfin=1}
C {lab_pin.sym} 2040 1880 0 0 {name=lx21 lab=pre1_n}
C {lab_pin.sym} 2000 1910 0 0 {name=lx22 lab=pre1}
C {lab_pin.sym} 2040 1940 0 0 {name=lx23 lab=vdd}
C {lab_pin.sym} 2040 1910 0 0 {name=lx24 lab=vdd}
T {select complement} 2130 1890 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2080 0 0 {name=NPASSPRE1 nfin=48}
C {lab_pin.sym} 1520 2050 0 0 {name=lx25 lab=holdpre1}
C {lab_pin.sym} 1480 2080 0 0 {name=lx26 lab=pre1}
C {lab_pin.sym} 1520 2110 0 0 {name=lx27 lab=npre1}
C {lab_pin.sym} 1520 2080 0 0 {name=lx28 lab=vss}
T {48 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 1610 2060 0 0 0.2 0.2 {}
C {nfet.sym} 2020 2080 0 0 {name=NOFFPRE1 nfin=1}
C {lab_pin.sym} 2040 2050 0 0 {name=lx29 lab=npre1}
C {lab_pin.sym} 2000 2080 0 0 {name=lx30 lab=pre1_n}
C {lab_pin.sym} 2040 2110 0 0 {name=lx31 lab=vss}
C {lab_pin.sym} 2040 2080 0 0 {name=lx32 lab=vss}
T {group off, bottom gates low} 2130 2060 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2250 0 0 {name=NINVPRE2N nfin=1}
C {lab_pin.sym} 1520 2220 0 0 {name=lx33 lab=pre2_n}
C {lab_pin.sym} 1480 2250 0 0 {name=lx34 lab=pre2}
C {lab_pin.sym} 1520 2280 0 0 {name=lx35 lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=lx36 lab=vss}
T {select complement} 1610 2230 0 0 0.2 0.2 {}
C {pfet.sym} 2020 2250 0 0 {name=NINVPRE2P nfin=1}
C {lab_pin.sym} 2040 2220 0 0 {name=lx37 lab=pre2_n}
C {lab_pin.sym} 2000 2250 0 0 {name=lx38 lab=pre2}
C {lab_pin.sym} 2040 2280 0 0 {name=lx39 lab=vdd}
C {lab_pin.sym} 2040 2250 0 0 {name=lx40 lab=vdd}
T {select complement} 2130 2230 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2420 0 0 {name=NPASSPRE2 nfin=96}
C {lab_pin.sym} 1520 2390 0 0 {name=lx41 lab=holdpre2}
C {lab_pin.sym} 1480 2420 0 0 {name=lx42 lab=pre2}
C {lab_pin.sym} 1520 2450 0 0 {name=lx43 lab=npre2}
C {lab_pin.sym} 1520 2420 0 0 {name=lx44 lab=vss}
T {96 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 1610 2400 0 0 0.2 0.2 {}
C {nfet.sym} 2020 2420 0 0 {name=NOFFPRE2 nfin=1}
C {lab_pin.sym} 2040 2390 0 0 {name=lx45 lab=npre2}
C {lab_pin.sym} 2000 2420 0 0 {name=lx46 lab=pre2_n}
C {lab_pin.sym} 2040 2450 0 0 {name=lx47 lab=vss}
C {lab_pin.sym} 2040 2420 0 0 {name=lx48 lab=vss}
T {group off, bottom gates low} 2130 2400 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2590 0 0 {name=NINV4N nfin=1}
C {lab_pin.sym} 1520 2560 0 0 {name=lx49 lab=post4_n}
C {lab_pin.sym} 1480 2590 0 0 {name=lx50 lab=post4}
C {lab_pin.sym} 1520 2620 0 0 {name=lx51 lab=vss}
C {lab_pin.sym} 1520 2590 0 0 {name=lx52 lab=vss}
T {select complement} 1610 2570 0 0 0.2 0.2 {}
C {pfet.sym} 2020 2590 0 0 {name=NINV4P nfin=1}
C {lab_pin.sym} 2040 2560 0 0 {name=lx53 lab=post4_n}
C {lab_pin.sym} 2000 2590 0 0 {name=lx54 lab=post4}
C {lab_pin.sym} 2040 2620 0 0 {name=lx55 lab=vdd}
C {lab_pin.sym} 2040 2590 0 0 {name=lx56 lab=vdd}
T {select complement} 2130 2570 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2760 0 0 {name=NPASS4 nfin=96}
C {lab_pin.sym} 1520 2730 0 0 {name=lx57 lab=hold4}
C {lab_pin.sym} 1480 2760 0 0 {name=lx58 lab=post4}
C {lab_pin.sym} 1520 2790 0 0 {name=lx59 lab=npost4}
C {lab_pin.sym} 1520 2760 0 0 {name=lx60 lab=vss}
T {96 fins, 24 per unit: holds the gate line on its hold cap at 8 GHz} 1610 2740 0 0 0.2 0.2 {}
C {nfet.sym} 2020 2760 0 0 {name=NOFF4 nfin=1}
C {lab_pin.sym} 2040 2730 0 0 {name=lx61 lab=npost4}
C {lab_pin.sym} 2000 2760 0 0 {name=lx62 lab=post4_n}
C {lab_pin.sym} 2040 2790 0 0 {name=lx63 lab=vss}
C {lab_pin.sym} 2040 2760 0 0 {name=lx64 lab=vss}
T {group off, bottom gates low} 2130 2740 0 0 0.2 0.2 {}
C {cap.sym} 1500 2930 0 0 {name=CPRE0 c=100f}
C {lab_pin.sym} 1500 2900 0 0 {name=lx65 lab=holdpre0}
C {lab_pin.sym} 1500 2960 0 0 {name=lx66 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 1610 2910 0 0 0.2 0.2 {}
C {res.sym} 2020 2930 0 0 {name=RHOLDPRE0 r=8k}
C {lab_pin.sym} 2020 2900 0 0 {name=lx67 lab=nmain}
C {lab_pin.sym} 2020 2960 0 0 {name=lx68 lab=holdpre0}
T {8k: about 0.8 ns with its hold cap} 2130 2910 0 0 0.2 0.2 {}
C {cap.sym} 1500 3100 0 0 {name=CPRE1 c=200f}
C {lab_pin.sym} 1500 3070 0 0 {name=lx69 lab=holdpre1}
C {lab_pin.sym} 1500 3130 0 0 {name=lx70 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 1610 3080 0 0 0.2 0.2 {}
C {res.sym} 2020 3100 0 0 {name=RHOLDPRE1 r=4k}
C {lab_pin.sym} 2020 3070 0 0 {name=lx71 lab=nmain}
C {lab_pin.sym} 2020 3130 0 0 {name=lx72 lab=holdpre1}
T {4k: about 0.8 ns with its hold cap} 2130 3080 0 0 0.2 0.2 {}
C {cap.sym} 1500 3270 0 0 {name=CPRE2 c=400f}
C {lab_pin.sym} 1500 3240 0 0 {name=lx73 lab=holdpre2}
C {lab_pin.sym} 1500 3300 0 0 {name=lx74 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 1610 3250 0 0 0.2 0.2 {}
C {res.sym} 2020 3270 0 0 {name=RHOLDPRE2 r=2k}
C {lab_pin.sym} 2020 3240 0 0 {name=lx75 lab=nmain}
C {lab_pin.sym} 2020 3300 0 0 {name=lx76 lab=holdpre2}
T {2k: about 0.8 ns with its hold cap} 2130 3250 0 0 0.2 0.2 {}
C {cap.sym} 1500 3440 0 0 {name=CPOST4 c=400f}
C {lab_pin.sym} 1500 3410 0 0 {name=lx77 lab=hold4}
C {lab_pin.sym} 1500 3470 0 0 {name=lx78 lab=vss}
T {100 fF per unit: holds the bottom gates against drain kicks} 1610 3420 0 0 0.2 0.2 {}
C {res.sym} 2020 3440 0 0 {name=RHOLD4 r=2k}
C {lab_pin.sym} 2020 3410 0 0 {name=lx79 lab=nmain}
C {lab_pin.sym} 2020 3470 0 0 {name=lx80 lab=hold4}
T {2k: about 0.8 ns with its hold cap} 2130 3420 0 0 0.2 0.2 {}
C {wload.sym} 1500 3710 0 0 {name=CW10}
C {lab_pin.sym} 1500 3690 0 0 {name=lx1 lab=holdpre0}
C {wload.sym} 1620 3710 0 0 {name=CW11}
C {lab_pin.sym} 1620 3690 0 0 {name=lx2 lab=holdpre1}
C {wload.sym} 1740 3710 0 0 {name=CW12}
C {lab_pin.sym} 1740 3690 0 0 {name=lx3 lab=holdpre2}
C {wload.sym} 1860 3710 0 0 {name=CW13}
C {lab_pin.sym} 1860 3690 0 0 {name=lx4 lab=hold4}
