v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback with source-coupled sense pairs} -60 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=tapp}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=tapn}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=vref}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=ntail}
C {ipin.sym} -300 20 0 0 {name=p5 lab=en}
C {ipin.sym} -300 50 0 0 {name=p6 lab=post0}
C {ipin.sym} -300 80 0 0 {name=p7 lab=post1}
C {ipin.sym} -300 110 0 0 {name=p8 lab=post2}
C {ipin.sym} -300 140 0 0 {name=p9 lab=post3}
C {ipin.sym} -300 170 0 0 {name=p10 lab=post0_n}
C {ipin.sym} -300 200 0 0 {name=p11 lab=post1_n}
C {ipin.sym} -300 230 0 0 {name=p12 lab=post2_n}
C {ipin.sym} -300 260 0 0 {name=p13 lab=post3_n}
C {opin.sym} -300 290 0 0 {name=p14 lab=pmain}
C {opin.sym} -300 320 0 0 {name=p15 lab=ppost0}
C {opin.sym} -300 350 0 0 {name=p16 lab=ppost1}
C {opin.sym} -300 380 0 0 {name=p17 lab=ppost2}
C {opin.sym} -300 410 0 0 {name=p18 lab=ppost3}
C {iopin.sym} -300 440 0 0 {name=p19 lab=vdd}
C {iopin.sym} -300 470 0 0 {name=p20 lab=vss}
T {SENSE PAIRS} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=NSENSEP[9:0] nfin=20}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=tapp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=tailp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {10 x 20 fins: weak inversion, 0.05 uA per fin} 110 -120 0 0 0.2 0.2 {}
C {nfet.sym} 520 -100 0 0 {name=NREFP[9:0] nfin=20}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=pmain}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=tailp}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=vss}
T {matched to NSENSEP} 630 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 70 0 0 {name=NSENSEN[9:0] nfin=20}
C {lab_pin.sym} 20 40 0 0 {name=l9 lab=sense}
C {lab_pin.sym} -20 70 0 0 {name=l10 lab=tapn}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=tailn}
C {lab_pin.sym} 20 70 0 0 {name=l12 lab=vss}
T {matched to NSENSEP} 110 50 0 0 0.2 0.2 {}
C {nfet.sym} 520 70 0 0 {name=NREFN[9:0] nfin=20}
C {lab_pin.sym} 540 40 0 0 {name=l13 lab=pmain}
C {lab_pin.sym} 500 70 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 540 100 0 0 {name=l15 lab=tailn}
C {lab_pin.sym} 540 70 0 0 {name=l16 lab=vss}
T {matched to NSENSEP} 630 50 0 0 0.2 0.2 {}
T {TAILS} 0 280 0 0 0.3 0.3 {}
C {nfet.sym} 0 360 0 0 {name=NTAILP[9:0] nfin=1}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=tailp}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=ntail}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
T {10 x 1 fin: about 20 uA, follows the tail code} 110 340 0 0 0.2 0.2 {}
C {nfet.sym} 520 360 0 0 {name=NTAILN[9:0] nfin=1}
C {lab_pin.sym} 540 330 0 0 {name=l21 lab=tailn}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=ntail}
C {lab_pin.sym} 540 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 360 0 0 {name=l24 lab=vss}
T {matched to NTAILP} 630 340 0 0 0.2 0.2 {}
T {SUMMING DIODES} 0 570 0 0 0.3 0.3 {}
C {pfet.sym} 0 650 0 0 {name=NDIODE[9:0] nfin=2}
C {lab_pin.sym} 20 620 0 0 {name=l25 lab=pmain}
C {lab_pin.sym} -20 650 0 0 {name=l26 lab=pmain}
C {lab_pin.sym} 20 680 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l28 lab=vdd}
T {10 x 2 fins: reference-side sum, 1 to 218 into the main top sources} 110 630 0 0 0.2 0.2 {}
C {pfet.sym} 520 650 0 0 {name=NDUMMY[9:0] nfin=2}
C {lab_pin.sym} 540 620 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 500 650 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 540 680 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 650 0 0 {name=l32 lab=vdd}
T {holds the sense drains at the Vds of NDIODE} 630 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 820 0 0 {name=NPMAINOFF nfin=2}
C {lab_pin.sym} 20 790 0 0 {name=l33 lab=pmain}
C {lab_pin.sym} -20 820 0 0 {name=l34 lab=en}
C {lab_pin.sym} 20 850 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 820 0 0 {name=l36 lab=vdd}
T {disabled: top gates high} 110 800 0 0 0.2 0.2 {}
T {POST GROUP SELECT} 0 1030 0 0 0.3 0.3 {}
C {pfet.sym} 0 1110 0 0 {name=NPASS0 nfin=16}
C {lab_pin.sym} 20 1080 0 0 {name=l37 lab=ppost0}
C {lab_pin.sym} -20 1110 0 0 {name=l38 lab=post0_n}
C {lab_pin.sym} 20 1140 0 0 {name=l39 lab=hold0}
C {lab_pin.sym} 20 1110 0 0 {name=l40 lab=vdd}
T {16 fins, 16 per unit: gate line onto its hold cap in about 5 ps} 110 1090 0 0 0.2 0.2 {}
C {pfet.sym} 520 1110 0 0 {name=NOFF0 nfin=1}
C {lab_pin.sym} 540 1080 0 0 {name=l41 lab=ppost0}
C {lab_pin.sym} 500 1110 0 0 {name=l42 lab=post0}
C {lab_pin.sym} 540 1140 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 1110 0 0 {name=l44 lab=vdd}
T {group off, top gates high} 630 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=NPASS1 nfin=32}
C {lab_pin.sym} 20 1250 0 0 {name=l45 lab=ppost1}
C {lab_pin.sym} -20 1280 0 0 {name=l46 lab=post1_n}
C {lab_pin.sym} 20 1310 0 0 {name=l47 lab=hold1}
C {lab_pin.sym} 20 1280 0 0 {name=l48 lab=vdd}
T {32 fins, 16 per unit: gate line onto its hold cap in about 5 ps} 110 1260 0 0 0.2 0.2 {}
C {pfet.sym} 520 1280 0 0 {name=NOFF1 nfin=1}
C {lab_pin.sym} 540 1250 0 0 {name=l49 lab=ppost1}
C {lab_pin.sym} 500 1280 0 0 {name=l50 lab=post1}
C {lab_pin.sym} 540 1310 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 1280 0 0 {name=l52 lab=vdd}
T {group off, top gates high} 630 1260 0 0 0.2 0.2 {}
C {pfet.sym} 0 1450 0 0 {name=NPASS2 nfin=64}
C {lab_pin.sym} 20 1420 0 0 {name=l53 lab=ppost2}
C {lab_pin.sym} -20 1450 0 0 {name=l54 lab=post2_n}
C {lab_pin.sym} 20 1480 0 0 {name=l55 lab=hold2}
C {lab_pin.sym} 20 1450 0 0 {name=l56 lab=vdd}
T {64 fins, 16 per unit: gate line onto its hold cap in about 5 ps} 110 1430 0 0 0.2 0.2 {}
C {pfet.sym} 520 1450 0 0 {name=NOFF2 nfin=1}
C {lab_pin.sym} 540 1420 0 0 {name=l57 lab=ppost2}
C {lab_pin.sym} 500 1450 0 0 {name=l58 lab=post2}
C {lab_pin.sym} 540 1480 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 1450 0 0 {name=l60 lab=vdd}
T {group off, top gates high} 630 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1620 0 0 {name=NPASS3 nfin=128}
C {lab_pin.sym} 20 1590 0 0 {name=l61 lab=ppost3}
C {lab_pin.sym} -20 1620 0 0 {name=l62 lab=post3_n}
C {lab_pin.sym} 20 1650 0 0 {name=l63 lab=hold3}
C {lab_pin.sym} 20 1620 0 0 {name=l64 lab=vdd}
T {128 fins, 16 per unit: gate line onto its hold cap in about 5 ps} 110 1600 0 0 0.2 0.2 {}
C {pfet.sym} 520 1620 0 0 {name=NOFF3 nfin=1}
C {lab_pin.sym} 540 1590 0 0 {name=l65 lab=ppost3}
C {lab_pin.sym} 500 1620 0 0 {name=l66 lab=post3}
C {lab_pin.sym} 540 1650 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 540 1620 0 0 {name=l68 lab=vdd}
T {group off, top gates high} 630 1600 0 0 0.2 0.2 {}
T {BIAS LINE DECOUPLING} 0 1830 0 0 0.3 0.3 {}
T {Each post group's hold cap stays on pmain through its own resistor while the group is off, so enabling the group moves only
its gate line. A cap switched to vdd with its group would dump its charge into pmain.} 0 1790 0 0 0.2 0.2 {}
C {cap.sym} 0 1910 0 0 {name=CMAIN c=0.3p}
C {lab_pin.sym} 0 1880 0 0 {name=l69 lab=pmain}
C {lab_pin.sym} 0 1940 0 0 {name=l70 lab=vdd}
T {holds the top gates against drain kicks, kept small for phase margin} 110 1890 0 0 0.2 0.2 {}
C {cap.sym} 520 1910 0 0 {name=CPOST0 c=0.125p}
C {lab_pin.sym} 520 1880 0 0 {name=l71 lab=hold0}
C {lab_pin.sym} 520 1940 0 0 {name=l72 lab=vdd}
T {125 fF per unit: the gate-line charge at enable moves it about 4 mV} 630 1890 0 0 0.2 0.2 {}
C {cap.sym} 0 2080 0 0 {name=CPOST1 c=0.25p}
C {lab_pin.sym} 0 2050 0 0 {name=l73 lab=hold1}
C {lab_pin.sym} 0 2110 0 0 {name=l74 lab=vdd}
T {125 fF per unit: the gate-line charge at enable moves it about 4 mV} 110 2060 0 0 0.2 0.2 {}
C {cap.sym} 520 2080 0 0 {name=CPOST2 c=0.5p}
C {lab_pin.sym} 520 2050 0 0 {name=l75 lab=hold2}
C {lab_pin.sym} 520 2110 0 0 {name=l76 lab=vdd}
T {125 fF per unit: the gate-line charge at enable moves it about 4 mV} 630 2060 0 0 0.2 0.2 {}
C {cap.sym} 0 2250 0 0 {name=CPOST3 c=1p}
C {lab_pin.sym} 0 2220 0 0 {name=l77 lab=hold3}
C {lab_pin.sym} 0 2280 0 0 {name=l78 lab=vdd}
T {125 fF per unit: the gate-line charge at enable moves it about 4 mV} 110 2230 0 0 0.2 0.2 {}
C {res.sym} 520 2250 0 0 {name=RHOLD0 r=80k}
C {lab_pin.sym} 520 2220 0 0 {name=l82 lab=pmain}
C {lab_pin.sym} 520 2280 0 0 {name=l83 lab=hold0}
T {80k: 10 ns with CPOST0, the four load pmain with 5.3 kohm} 630 2230 0 0 0.2 0.2 {}
C {res.sym} 0 2420 0 0 {name=RHOLD1 r=40k}
C {lab_pin.sym} 0 2390 0 0 {name=l84 lab=pmain}
C {lab_pin.sym} 0 2450 0 0 {name=l85 lab=hold1}
T {40k: 10 ns with CPOST1, the four load pmain with 5.3 kohm} 110 2400 0 0 0.2 0.2 {}
C {res.sym} 520 2420 0 0 {name=RHOLD2 r=20k}
C {lab_pin.sym} 520 2390 0 0 {name=l86 lab=pmain}
C {lab_pin.sym} 520 2450 0 0 {name=l87 lab=hold2}
T {20k: 10 ns with CPOST2, the four load pmain with 5.3 kohm} 630 2400 0 0 0.2 0.2 {}
C {res.sym} 0 2590 0 0 {name=RHOLD3 r=10k}
C {lab_pin.sym} 0 2560 0 0 {name=l88 lab=pmain}
C {lab_pin.sym} 0 2620 0 0 {name=l89 lab=hold3}
T {10k: 10 ns with CPOST3, the four load pmain with 5.3 kohm} 110 2570 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 2800 0 0 0.3 0.3 {}
C {wload.sym} 0 2880 0 0 {name=CW1}
C {lab_pin.sym} 0 2860 0 0 {name=l79 lab=sense}
C {wload.sym} 120 2880 0 0 {name=CW2}
C {lab_pin.sym} 120 2860 0 0 {name=l80 lab=tailn}
C {wload.sym} 240 2880 0 0 {name=CW3}
C {lab_pin.sym} 240 2860 0 0 {name=l81 lab=tailp}
C {wload.sym} 360 2880 0 0 {name=CW4}
C {lab_pin.sym} 360 2860 0 0 {name=l90 lab=hold0}
C {wload.sym} 480 2880 0 0 {name=CW5}
C {lab_pin.sym} 480 2860 0 0 {name=l91 lab=hold1}
C {wload.sym} 600 2880 0 0 {name=CW6}
C {lab_pin.sym} 600 2860 0 0 {name=l92 lab=hold2}
C {wload.sym} 720 2880 0 0 {name=CW7}
C {lab_pin.sym} 720 2860 0 0 {name=l93 lab=hold3}
