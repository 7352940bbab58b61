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
C {ipin.sym} -300 20 0 0 {name=p5 lab=pre0}
C {ipin.sym} -300 50 0 0 {name=p6 lab=pre1}
C {ipin.sym} -300 80 0 0 {name=p7 lab=pre2}
C {ipin.sym} -300 110 0 0 {name=p8 lab=post0}
C {ipin.sym} -300 140 0 0 {name=p9 lab=post1}
C {ipin.sym} -300 170 0 0 {name=p10 lab=post2}
C {ipin.sym} -300 200 0 0 {name=p11 lab=post3}
C {ipin.sym} -300 230 0 0 {name=p12 lab=post4}
C {ipin.sym} -300 260 0 0 {name=p13 lab=pre0_n}
C {ipin.sym} -300 290 0 0 {name=p14 lab=pre1_n}
C {ipin.sym} -300 320 0 0 {name=p15 lab=pre2_n}
C {ipin.sym} -300 350 0 0 {name=p16 lab=post0_n}
C {ipin.sym} -300 380 0 0 {name=p17 lab=post1_n}
C {ipin.sym} -300 410 0 0 {name=p18 lab=post2_n}
C {ipin.sym} -300 440 0 0 {name=p19 lab=post3_n}
C {ipin.sym} -300 470 0 0 {name=p20 lab=post4_n}
C {ipin.sym} -300 500 0 0 {name=p21 lab=pcode}
C {opin.sym} -300 530 0 0 {name=p22 lab=pmain}
C {opin.sym} -300 560 0 0 {name=p23 lab=ppre0}
C {opin.sym} -300 590 0 0 {name=p24 lab=ppre1}
C {opin.sym} -300 620 0 0 {name=p25 lab=ppre2}
C {opin.sym} -300 650 0 0 {name=p26 lab=ppost0}
C {opin.sym} -300 680 0 0 {name=p27 lab=ppost1}
C {opin.sym} -300 710 0 0 {name=p28 lab=ppost2}
C {opin.sym} -300 740 0 0 {name=p29 lab=ppost3}
C {opin.sym} -300 770 0 0 {name=p30 lab=ppost4}
C {iopin.sym} -300 800 0 0 {name=p31 lab=vdd}
C {iopin.sym} -300 830 0 0 {name=p32 lab=vss}
T {NCMKICK pulls pmain down while both taps sit below about one threshold, so the top sources charge the line's even mode at start-up instead of waiting for the sense pairs. It lets go well below every target, and the loop finishes.} 0 -220 0 0 0.2 0.2 {}
T {SENSE PAIRS} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=NSENSEP[9:0] nfin=80}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=tapp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=tailp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {10 x 80 fins: weak inversion, 0.05 uA per fin} 110 -120 0 0 0.2 0.2 {}
C {nfet.sym} 520 -100 0 0 {name=NREFP[9:0] nfin=80}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=pmain}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=tailp}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=vss}
T {matched to NSENSEP} 630 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 70 0 0 {name=NSENSEN[9:0] nfin=80}
C {lab_pin.sym} 20 40 0 0 {name=l9 lab=sense}
C {lab_pin.sym} -20 70 0 0 {name=l10 lab=tapn}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=tailn}
C {lab_pin.sym} 20 70 0 0 {name=l12 lab=vss}
T {matched to NSENSEP} 110 50 0 0 0.2 0.2 {}
C {nfet.sym} 520 70 0 0 {name=NREFN[9:0] nfin=80}
C {lab_pin.sym} 540 40 0 0 {name=l13 lab=pmain}
C {lab_pin.sym} 500 70 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 540 100 0 0 {name=l15 lab=tailn}
C {lab_pin.sym} 540 70 0 0 {name=l16 lab=vss}
T {matched to NSENSEP} 630 50 0 0 0.2 0.2 {}
T {Each post group's hold cap stays on pmain through its own resistor while the group is off, so enabling the group moves only its gate line. A cap switched to vdd with its group would dump its charge into pmain.} 0 280 0 0 0.2 0.2 {}
T {TAILS} 0 320 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=NTAILP[9:0] nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=tailp}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ntail}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {10 x 4 fins: about 70 uA, follows the tail code, twice the 15-unit loop's current so that the top-gate line's pole clears the crossover with 26 units enabled} 110 380 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=NTAILN[9:0] nfin=4}
C {lab_pin.sym} 540 370 0 0 {name=l21 lab=tailn}
C {lab_pin.sym} 500 400 0 0 {name=l22 lab=ntail}
C {lab_pin.sym} 540 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l24 lab=vss}
T {matched to NTAILP} 630 380 0 0 0.2 0.2 {}
T {SUMMING DIODES} 0 650 0 0 0.3 0.3 {}
C {pfet.sym} 0 730 0 0 {name=NDIODE[9:0] nfin=8}
C {lab_pin.sym} 20 700 0 0 {name=l25 lab=pmain}
C {lab_pin.sym} -20 730 0 0 {name=l26 lab=pmain}
C {lab_pin.sym} 20 760 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l28 lab=vdd}
T {10 x 8 fins: reference-side sum, 1 to 54 into the main top sources} 110 710 0 0 0.2 0.2 {}
C {pfet.sym} 520 730 0 0 {name=NDUMMY[9:0] nfin=8}
C {lab_pin.sym} 540 700 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 500 730 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 540 760 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 730 0 0 {name=l32 lab=vdd}
T {holds the sense drains at the Vds of NDIODE} 630 710 0 0 0.2 0.2 {}
T {START-UP KICK} 0 980 0 0 0.3 0.3 {}
C {nfet.sym} 0 1060 0 0 {name=NCMDETP nfin=12}
C {lab_pin.sym} 20 1030 0 0 {name=l33 lab=cm_low}
C {lab_pin.sym} -20 1060 0 0 {name=l34 lab=tapp}
C {lab_pin.sym} 20 1090 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 1060 0 0 {name=l36 lab=vss}
T {12 fins: trips near 0.15 uA a fin, so the kick lets go 60 to 140 mV below the taps' level} 110 1040 0 0 0.2 0.2 {}
C {nfet.sym} 520 1060 0 0 {name=NCMDETN nfin=12}
C {lab_pin.sym} 540 1030 0 0 {name=l37 lab=cm_low}
C {lab_pin.sym} 500 1060 0 0 {name=l38 lab=tapn}
C {lab_pin.sym} 540 1090 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 1060 0 0 {name=l40 lab=vss}
T {matched to NCMDETP} 630 1040 0 0 0.2 0.2 {}
C {pfet.sym} 0 1230 0 0 {name=NCMLOAD nfin=3}
C {lab_pin.sym} 20 1200 0 0 {name=l41 lab=cm_low}
C {lab_pin.sym} -20 1230 0 0 {name=l42 lab=pcode}
C {lab_pin.sym} 20 1260 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l44 lab=vdd}
T {3 fins: mirrors the tail DAC diode, about 3.6 uA, which fires the kick through CCMLOW within 1 ns} 110 1210 0 0 0.2 0.2 {}
C {cap.sym} 520 1230 0 0 {name=CCMLOW c=10f}
C {lab_pin.sym} 520 1200 0 0 {name=l45 lab=cm_low}
C {lab_pin.sym} 520 1260 0 0 {name=l46 lab=vss}
T {slows the detector against data glitches on the taps} 630 1210 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=NCMKICK nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l47 lab=pmain}
C {lab_pin.sym} -20 1400 0 0 {name=l48 lab=cm_low}
C {lab_pin.sym} 20 1430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l50 lab=vss}
T {1 fin: adds about 40 uA to the reference-side sum} 110 1380 0 0 0.2 0.2 {}
T {POST GROUP SELECT} 0 1650 0 0 0.3 0.3 {}
C {pfet.sym} 0 1730 0 0 {name=NPASS0 nfin=48}
C {lab_pin.sym} 20 1700 0 0 {name=l51 lab=ppost0}
C {lab_pin.sym} -20 1730 0 0 {name=l52 lab=post0_n}
C {lab_pin.sym} 20 1760 0 0 {name=l53 lab=hold0}
C {lab_pin.sym} 20 1730 0 0 {name=l54 lab=vdd}
T {48 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 110 1710 0 0 0.2 0.2 {}
C {pfet.sym} 520 1730 0 0 {name=NOFF0 nfin=1}
C {lab_pin.sym} 540 1700 0 0 {name=l55 lab=ppost0}
C {lab_pin.sym} 500 1730 0 0 {name=l56 lab=post0}
C {lab_pin.sym} 540 1760 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 540 1730 0 0 {name=l58 lab=vdd}
T {group off, top gates high} 630 1710 0 0 0.2 0.2 {}
C {pfet.sym} 0 1900 0 0 {name=NPASS1 nfin=96}
C {lab_pin.sym} 20 1870 0 0 {name=l59 lab=ppost1}
C {lab_pin.sym} -20 1900 0 0 {name=l60 lab=post1_n}
C {lab_pin.sym} 20 1930 0 0 {name=l61 lab=hold1}
C {lab_pin.sym} 20 1900 0 0 {name=l62 lab=vdd}
T {96 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 110 1880 0 0 0.2 0.2 {}
C {pfet.sym} 520 1900 0 0 {name=NOFF1 nfin=1}
C {lab_pin.sym} 540 1870 0 0 {name=l63 lab=ppost1}
C {lab_pin.sym} 500 1900 0 0 {name=l64 lab=post1}
C {lab_pin.sym} 540 1930 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 540 1900 0 0 {name=l66 lab=vdd}
T {group off, top gates high} 630 1880 0 0 0.2 0.2 {}
C {pfet.sym} 0 2070 0 0 {name=NPASS2 nfin=192}
C {lab_pin.sym} 20 2040 0 0 {name=l67 lab=ppost2}
C {lab_pin.sym} -20 2070 0 0 {name=l68 lab=post2_n}
C {lab_pin.sym} 20 2100 0 0 {name=l69 lab=hold2}
C {lab_pin.sym} 20 2070 0 0 {name=l70 lab=vdd}
T {192 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 110 2050 0 0 0.2 0.2 {}
C {pfet.sym} 520 2070 0 0 {name=NOFF2 nfin=1}
C {lab_pin.sym} 540 2040 0 0 {name=l71 lab=ppost2}
C {lab_pin.sym} 500 2070 0 0 {name=l72 lab=post2}
C {lab_pin.sym} 540 2100 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 540 2070 0 0 {name=l74 lab=vdd}
T {group off, top gates high} 630 2050 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=NPASS3 nfin=384}
C {lab_pin.sym} 20 2210 0 0 {name=l75 lab=ppost3}
C {lab_pin.sym} -20 2240 0 0 {name=l76 lab=post3_n}
C {lab_pin.sym} 20 2270 0 0 {name=l77 lab=hold3}
C {lab_pin.sym} 20 2240 0 0 {name=l78 lab=vdd}
T {384 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 110 2220 0 0 0.2 0.2 {}
C {pfet.sym} 520 2240 0 0 {name=NOFF3 nfin=1}
C {lab_pin.sym} 540 2210 0 0 {name=l79 lab=ppost3}
C {lab_pin.sym} 500 2240 0 0 {name=l80 lab=post3}
C {lab_pin.sym} 540 2270 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 540 2240 0 0 {name=l82 lab=vdd}
T {group off, top gates high} 630 2220 0 0 0.2 0.2 {}
T {BIAS LINE DECOUPLING} 0 2490 0 0 0.3 0.3 {}
C {cap.sym} 0 2570 0 0 {name=CMAIN c=0.3p}
C {lab_pin.sym} 0 2540 0 0 {name=l83 lab=pmain}
C {lab_pin.sym} 0 2600 0 0 {name=l84 lab=vdd}
T {holds the top gates at 8 GHz for return loss, kept small for loop phase margin and power-on settling} 110 2550 0 0 0.2 0.2 {}
C {cap.sym} 520 2570 0 0 {name=CPOST0 c=62.5f}
C {lab_pin.sym} 520 2540 0 0 {name=l85 lab=hold0}
C {lab_pin.sym} 520 2600 0 0 {name=l86 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 630 2550 0 0 0.2 0.2 {}
C {cap.sym} 0 2740 0 0 {name=CPOST1 c=125f}
C {lab_pin.sym} 0 2710 0 0 {name=l87 lab=hold1}
C {lab_pin.sym} 0 2770 0 0 {name=l88 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 110 2720 0 0 0.2 0.2 {}
C {cap.sym} 520 2740 0 0 {name=CPOST2 c=250f}
C {lab_pin.sym} 520 2710 0 0 {name=l89 lab=hold2}
C {lab_pin.sym} 520 2770 0 0 {name=l90 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 630 2720 0 0 0.2 0.2 {}
C {cap.sym} 0 2910 0 0 {name=CPOST3 c=500f}
C {lab_pin.sym} 0 2880 0 0 {name=l91 lab=hold3}
C {lab_pin.sym} 0 2940 0 0 {name=l92 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 110 2890 0 0 0.2 0.2 {}
C {res.sym} 520 2910 0 0 {name=RHOLD0 r=8k}
C {lab_pin.sym} 520 2880 0 0 {name=l93 lab=pmain}
C {lab_pin.sym} 520 2940 0 0 {name=l94 lab=hold0}
T {8k: a fast return to pmain once the group is enabled} 630 2890 0 0 0.2 0.2 {}
C {res.sym} 0 3080 0 0 {name=RHOLD1 r=4k}
C {lab_pin.sym} 0 3050 0 0 {name=l95 lab=pmain}
C {lab_pin.sym} 0 3110 0 0 {name=l96 lab=hold1}
T {4k: a fast return to pmain once the group is enabled} 110 3060 0 0 0.2 0.2 {}
C {res.sym} 520 3080 0 0 {name=RHOLD2 r=2k}
C {lab_pin.sym} 520 3050 0 0 {name=l97 lab=pmain}
C {lab_pin.sym} 520 3110 0 0 {name=l98 lab=hold2}
T {2k: a fast return to pmain once the group is enabled} 630 3060 0 0 0.2 0.2 {}
C {res.sym} 0 3250 0 0 {name=RHOLD3 r=1k}
C {lab_pin.sym} 0 3220 0 0 {name=l99 lab=pmain}
C {lab_pin.sym} 0 3280 0 0 {name=l100 lab=hold3}
T {1k: a fast return to pmain once the group is enabled} 110 3230 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 3500 0 0 0.3 0.3 {}
C {wload.sym} 0 3580 0 0 {name=CW1}
C {lab_pin.sym} 0 3560 0 0 {name=l101 lab=sense}
C {wload.sym} 120 3580 0 0 {name=CW2}
C {lab_pin.sym} 120 3560 0 0 {name=l102 lab=tailn}
C {wload.sym} 240 3580 0 0 {name=CW3}
C {lab_pin.sym} 240 3560 0 0 {name=l103 lab=tailp}
C {wload.sym} 360 3580 0 0 {name=CW4}
C {lab_pin.sym} 360 3560 0 0 {name=l104 lab=hold0}
C {wload.sym} 480 3580 0 0 {name=CW5}
C {lab_pin.sym} 480 3560 0 0 {name=l105 lab=hold1}
C {wload.sym} 600 3580 0 0 {name=CW6}
C {lab_pin.sym} 600 3560 0 0 {name=l106 lab=hold2}
C {wload.sym} 720 3580 0 0 {name=CW7}
C {lab_pin.sym} 720 3560 0 0 {name=l107 lab=hold3}
C {wload.sym} 840 3580 0 0 {name=CW8}
C {lab_pin.sym} 840 3560 0 0 {name=l108 lab=cm_low}
T {PRE GROUP AND SECOND POST GROUP SELECT} 1500 1650 0 0 0.3 0.3 {}
C {pfet.sym} 1500 1730 0 0 {name=NPASSPRE0 nfin=48}
C {lab_pin.sym} 1520 1700 0 0 {name=lx1 lab=ppre0}
C {lab_pin.sym} 1480 1730 0 0 {name=lx2 lab=pre0_n}
C {lab_pin.sym} 1520 1760 0 0 {name=lx3 lab=holdpre0}
C {lab_pin.sym} 1520 1730 0 0 {name=lx4 lab=vdd}
T {48 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 1610 1710 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1730 0 0 {name=NOFFPRE0 nfin=1}
C {lab_pin.sym} 2040 1700 0 0 {name=lx5 lab=ppre0}
C {lab_pin.sym} 2000 1730 0 0 {name=lx6 lab=pre0}
C {lab_pin.sym} 2040 1760 0 0 {name=lx7 lab=vdd}
C {lab_pin.sym} 2040 1730 0 0 {name=lx8 lab=vdd}
T {group off, top gates high} 2130 1710 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1900 0 0 {name=NPASSPRE1 nfin=96}
C {lab_pin.sym} 1520 1870 0 0 {name=lx9 lab=ppre1}
C {lab_pin.sym} 1480 1900 0 0 {name=lx10 lab=pre1_n}
C {lab_pin.sym} 1520 1930 0 0 {name=lx11 lab=holdpre1}
C {lab_pin.sym} 1520 1900 0 0 {name=lx12 lab=vdd}
T {96 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 1610 1880 0 0 0.2 0.2 {}
C {pfet.sym} 2020 1900 0 0 {name=NOFFPRE1 nfin=1}
C {lab_pin.sym} 2040 1870 0 0 {name=lx13 lab=ppre1}
C {lab_pin.sym} 2000 1900 0 0 {name=lx14 lab=pre1}
C {lab_pin.sym} 2040 1930 0 0 {name=lx15 lab=vdd}
C {lab_pin.sym} 2040 1900 0 0 {name=lx16 lab=vdd}
T {group off, top gates high} 2130 1880 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2070 0 0 {name=NPASSPRE2 nfin=192}
C {lab_pin.sym} 1520 2040 0 0 {name=lx17 lab=ppre2}
C {lab_pin.sym} 1480 2070 0 0 {name=lx18 lab=pre2_n}
C {lab_pin.sym} 1520 2100 0 0 {name=lx19 lab=holdpre2}
C {lab_pin.sym} 1520 2070 0 0 {name=lx20 lab=vdd}
T {192 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 1610 2050 0 0 0.2 0.2 {}
C {pfet.sym} 2020 2070 0 0 {name=NOFFPRE2 nfin=1}
C {lab_pin.sym} 2040 2040 0 0 {name=lx21 lab=ppre2}
C {lab_pin.sym} 2000 2070 0 0 {name=lx22 lab=pre2}
C {lab_pin.sym} 2040 2100 0 0 {name=lx23 lab=vdd}
C {lab_pin.sym} 2040 2070 0 0 {name=lx24 lab=vdd}
T {group off, top gates high} 2130 2050 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2240 0 0 {name=NPASS4 nfin=192}
C {lab_pin.sym} 1520 2210 0 0 {name=lx25 lab=ppost4}
C {lab_pin.sym} 1480 2240 0 0 {name=lx26 lab=post4_n}
C {lab_pin.sym} 1520 2270 0 0 {name=lx27 lab=hold4}
C {lab_pin.sym} 1520 2240 0 0 {name=lx28 lab=vdd}
T {192 fins, 48 per unit: holds the gate line on its hold cap at 8 GHz} 1610 2220 0 0 0.2 0.2 {}
C {pfet.sym} 2020 2240 0 0 {name=NOFF4 nfin=1}
C {lab_pin.sym} 2040 2210 0 0 {name=lx29 lab=ppost4}
C {lab_pin.sym} 2000 2240 0 0 {name=lx30 lab=post4}
C {lab_pin.sym} 2040 2270 0 0 {name=lx31 lab=vdd}
C {lab_pin.sym} 2040 2240 0 0 {name=lx32 lab=vdd}
T {group off, top gates high} 2130 2220 0 0 0.2 0.2 {}
C {cap.sym} 1500 2410 0 0 {name=CPRE0 c=62.5f}
C {lab_pin.sym} 1500 2380 0 0 {name=lx33 lab=holdpre0}
C {lab_pin.sym} 1500 2440 0 0 {name=lx34 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 1610 2390 0 0 0.2 0.2 {}
C {res.sym} 2020 2410 0 0 {name=RHOLDPRE0 r=8k}
C {lab_pin.sym} 2020 2380 0 0 {name=lx35 lab=pmain}
C {lab_pin.sym} 2020 2440 0 0 {name=lx36 lab=holdpre0}
T {8k: a fast return to pmain once the group is enabled} 2130 2390 0 0 0.2 0.2 {}
C {cap.sym} 1500 2580 0 0 {name=CPRE1 c=125f}
C {lab_pin.sym} 1500 2550 0 0 {name=lx37 lab=holdpre1}
C {lab_pin.sym} 1500 2610 0 0 {name=lx38 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 1610 2560 0 0 0.2 0.2 {}
C {res.sym} 2020 2580 0 0 {name=RHOLDPRE1 r=4k}
C {lab_pin.sym} 2020 2550 0 0 {name=lx39 lab=pmain}
C {lab_pin.sym} 2020 2610 0 0 {name=lx40 lab=holdpre1}
T {4k: a fast return to pmain once the group is enabled} 2130 2560 0 0 0.2 0.2 {}
C {cap.sym} 1500 2750 0 0 {name=CPRE2 c=250f}
C {lab_pin.sym} 1500 2720 0 0 {name=lx41 lab=holdpre2}
C {lab_pin.sym} 1500 2780 0 0 {name=lx42 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 1610 2730 0 0 0.2 0.2 {}
C {res.sym} 2020 2750 0 0 {name=RHOLDPRE2 r=2k}
C {lab_pin.sym} 2020 2720 0 0 {name=lx43 lab=pmain}
C {lab_pin.sym} 2020 2780 0 0 {name=lx44 lab=holdpre2}
T {2k: a fast return to pmain once the group is enabled} 2130 2730 0 0 0.2 0.2 {}
C {cap.sym} 1500 2920 0 0 {name=CPOST4 c=250f}
C {lab_pin.sym} 1500 2890 0 0 {name=lx45 lab=hold4}
C {lab_pin.sym} 1500 2950 0 0 {name=lx46 lab=vdd}
T {62.5 fF per unit, about 0.5 ns with its resistor} 1610 2900 0 0 0.2 0.2 {}
C {res.sym} 2020 2920 0 0 {name=RHOLD4 r=2k}
C {lab_pin.sym} 2020 2890 0 0 {name=lx47 lab=pmain}
C {lab_pin.sym} 2020 2950 0 0 {name=lx48 lab=hold4}
T {2k: a fast return to pmain once the group is enabled} 2130 2900 0 0 0.2 0.2 {}
C {wload.sym} 1500 3190 0 0 {name=CW9}
C {lab_pin.sym} 1500 3170 0 0 {name=lx1 lab=holdpre0}
C {wload.sym} 1620 3190 0 0 {name=CW10}
C {lab_pin.sym} 1620 3170 0 0 {name=lx2 lab=holdpre1}
C {wload.sym} 1740 3190 0 0 {name=CW11}
C {lab_pin.sym} 1740 3170 0 0 {name=lx3 lab=holdpre2}
C {wload.sym} 1860 3190 0 0 {name=CW12}
C {lab_pin.sym} 1860 3170 0 0 {name=lx4 lab=hold4}
