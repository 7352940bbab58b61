v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predriver for one tap group, true and complement} -60 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=en}
C {opin.sym} -300 -40 0 0 {name=p3 lab=poutp}
C {opin.sym} -300 -10 0 0 {name=p4 lab=poutn}
C {opin.sym} -300 20 0 0 {name=p5 lab=noutp}
C {opin.sym} -300 50 0 0 {name=p6 lab=noutn}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 110 0 0 {name=p8 lab=vss}
T {INPUT INVERTER} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=NBUFN nfin=6}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {6 fins: isolates the mux from the split's cross-coupled pair} 110 -120 0 0 0.2 0.2 {}
C {pfet.sym} 520 -100 0 0 {name=NBUFP nfin=7}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=vdd}
T {7 fins: rise matched to fall} 630 -120 0 0 0.2 0.2 {}
T {PHASE SPLIT} 0 150 0 0 0.3 0.3 {}
C {nfet.sym} 0 230 0 0 {name=NINVN nfin=7}
C {lab_pin.sym} 20 200 0 0 {name=l9 lab=early}
C {lab_pin.sym} -20 230 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 20 260 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=vss}
T {inverting branch} 110 210 0 0 0.2 0.2 {}
C {pfet.sym} 520 230 0 0 {name=NINVP nfin=7}
C {lab_pin.sym} 540 200 0 0 {name=l13 lab=early}
C {lab_pin.sym} 500 230 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 540 260 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 540 230 0 0 {name=l16 lab=vdd}
T {inverting branch} 630 210 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NPASSN nfin=5}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=late}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=inb}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {always-on pass gate, delay matched to the inverter} 110 380 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=NPASSP nfin=5}
C {lab_pin.sym} 540 370 0 0 {name=l21 lab=late}
C {lab_pin.sym} 500 400 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 540 430 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 540 400 0 0 {name=l24 lab=vdd}
T {always-on pass gate, delay matched to the inverter} 630 380 0 0 0.2 0.2 {}
T {CROSS-COUPLED ALIGNMENT} 0 650 0 0 0.3 0.3 {}
C {nfet.sym} 0 730 0 0 {name=NHOLDN nfin=2}
C {lab_pin.sym} 20 700 0 0 {name=l25 lab=early}
C {lab_pin.sym} -20 730 0 0 {name=l26 lab=late}
C {lab_pin.sym} 20 760 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 730 0 0 {name=l28 lab=vss}
T {pulls the two crossings together} 110 710 0 0 0.2 0.2 {}
C {pfet.sym} 520 730 0 0 {name=NHOLDP nfin=2}
C {lab_pin.sym} 540 700 0 0 {name=l29 lab=early}
C {lab_pin.sym} 500 730 0 0 {name=l30 lab=late}
C {lab_pin.sym} 540 760 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 730 0 0 {name=l32 lab=vdd}
T {pulls the two crossings together} 630 710 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=NPUSHN nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l33 lab=late}
C {lab_pin.sym} -20 900 0 0 {name=l34 lab=early}
C {lab_pin.sym} 20 930 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l36 lab=vss}
T {pulls the two crossings together} 110 880 0 0 0.2 0.2 {}
C {pfet.sym} 520 900 0 0 {name=NPUSHP nfin=2}
C {lab_pin.sym} 540 870 0 0 {name=l37 lab=late}
C {lab_pin.sym} 500 900 0 0 {name=l38 lab=early}
C {lab_pin.sym} 540 930 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 900 0 0 {name=l40 lab=vdd}
T {pulls the two crossings together} 630 880 0 0 0.2 0.2 {}
T {ENABLE} 0 1150 0 0 0.3 0.3 {}
C {nfet.sym} 0 1230 0 0 {name=NENN nfin=1}
C {lab_pin.sym} 20 1200 0 0 {name=l41 lab=en_n}
C {lab_pin.sym} -20 1230 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 1260 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1230 0 0 {name=l44 lab=vss}
T {enable complement} 110 1210 0 0 0.2 0.2 {}
C {pfet.sym} 520 1230 0 0 {name=NENP nfin=1}
C {lab_pin.sym} 540 1200 0 0 {name=l45 lab=en_n}
C {lab_pin.sym} 500 1230 0 0 {name=l46 lab=en}
C {lab_pin.sym} 540 1260 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 540 1230 0 0 {name=l48 lab=vdd}
T {enable complement} 630 1210 0 0 0.2 0.2 {}
T {The PMOS drives are NOR stages whose stacked pull-up rises slowly, so both PMOS switches are on together at the crossing. While disabled both outputs sit low and every switch is on.} 0 1440 0 0 0.2 0.2 {}
T {PMOS SWITCH DRIVES} 0 1480 0 0 0.3 0.3 {}
C {nfet.sym} 0 1560 0 0 {name=NPPDN nfin=14}
C {lab_pin.sym} 20 1530 0 0 {name=l49 lab=poutp}
C {lab_pin.sym} -20 1560 0 0 {name=l50 lab=late}
C {lab_pin.sym} 20 1590 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l52 lab=vss}
T {14 fins: fast fall, 8 units of PMOS switch gates} 110 1540 0 0 0.2 0.2 {}
C {pfet.sym} 520 1560 0 0 {name=NPPUP nfin=20}
C {lab_pin.sym} 540 1530 0 0 {name=l53 lab=poutp}
C {lab_pin.sym} 500 1560 0 0 {name=l54 lab=late}
C {lab_pin.sym} 540 1590 0 0 {name=l55 lab=pstackp}
C {lab_pin.sym} 540 1560 0 0 {name=l56 lab=vdd}
T {20 fins in a stack of two: slow rise, yet the switch gates are up within the UI at ss_hot} 630 1540 0 0 0.2 0.2 {}
C {pfet.sym} 0 1730 0 0 {name=NPPEN nfin=20}
C {lab_pin.sym} 20 1700 0 0 {name=l57 lab=pstackp}
C {lab_pin.sym} -20 1730 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 20 1760 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1730 0 0 {name=l60 lab=vdd}
T {20 fins: stack partner, opens when disabled} 110 1710 0 0 0.2 0.2 {}
C {nfet.sym} 520 1730 0 0 {name=NPPOFF nfin=1}
C {lab_pin.sym} 540 1700 0 0 {name=l61 lab=poutp}
C {lab_pin.sym} 500 1730 0 0 {name=l62 lab=en_n}
C {lab_pin.sym} 540 1760 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 1730 0 0 {name=l64 lab=vss}
T {1 fin: holds the output low when disabled} 630 1710 0 0 0.2 0.2 {}
C {nfet.sym} 0 1900 0 0 {name=NPNDN nfin=14}
C {lab_pin.sym} 20 1870 0 0 {name=l65 lab=poutn}
C {lab_pin.sym} -20 1900 0 0 {name=l66 lab=early}
C {lab_pin.sym} 20 1930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l68 lab=vss}
T {14 fins: same as NPPDN, early phase} 110 1880 0 0 0.2 0.2 {}
C {pfet.sym} 520 1900 0 0 {name=NPNUP nfin=20}
C {lab_pin.sym} 540 1870 0 0 {name=l69 lab=poutn}
C {lab_pin.sym} 500 1900 0 0 {name=l70 lab=early}
C {lab_pin.sym} 540 1930 0 0 {name=l71 lab=pstackn}
C {lab_pin.sym} 540 1900 0 0 {name=l72 lab=vdd}
T {20 fins: same as NPPUP} 630 1880 0 0 0.2 0.2 {}
C {pfet.sym} 0 2070 0 0 {name=NPNEN nfin=20}
C {lab_pin.sym} 20 2040 0 0 {name=l73 lab=pstackn}
C {lab_pin.sym} -20 2070 0 0 {name=l74 lab=en_n}
C {lab_pin.sym} 20 2100 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 2070 0 0 {name=l76 lab=vdd}
T {20 fins: same as NPPEN} 110 2050 0 0 0.2 0.2 {}
C {nfet.sym} 520 2070 0 0 {name=NPNOFF nfin=1}
C {lab_pin.sym} 540 2040 0 0 {name=l77 lab=poutn}
C {lab_pin.sym} 500 2070 0 0 {name=l78 lab=en_n}
C {lab_pin.sym} 540 2100 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 2070 0 0 {name=l80 lab=vss}
T {1 fin: same as NPPOFF} 630 2050 0 0 0.2 0.2 {}
T {The NMOS drives are NAND stages whose stacked pull-down falls slowly, so both NMOS switches are on together at the crossing. While disabled both outputs sit high.} 0 2280 0 0 0.2 0.2 {}
T {NMOS SWITCH DRIVES} 0 2320 0 0 0.3 0.3 {}
C {pfet.sym} 0 2400 0 0 {name=NNPUP nfin=14}
C {lab_pin.sym} 20 2370 0 0 {name=l81 lab=noutp}
C {lab_pin.sym} -20 2400 0 0 {name=l82 lab=late}
C {lab_pin.sym} 20 2430 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l84 lab=vdd}
T {14 fins: fast rise, 8 units of NMOS switch gates} 110 2380 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=NNPDN nfin=10}
C {lab_pin.sym} 540 2370 0 0 {name=l85 lab=noutp}
C {lab_pin.sym} 500 2400 0 0 {name=l86 lab=late}
C {lab_pin.sym} 540 2430 0 0 {name=l87 lab=nstackp}
C {lab_pin.sym} 540 2400 0 0 {name=l88 lab=vss}
T {10 fins in a stack of two: slow fall} 630 2380 0 0 0.2 0.2 {}
C {nfet.sym} 0 2570 0 0 {name=NNPEN nfin=10}
C {lab_pin.sym} 20 2540 0 0 {name=l89 lab=nstackp}
C {lab_pin.sym} -20 2570 0 0 {name=l90 lab=en}
C {lab_pin.sym} 20 2600 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 2570 0 0 {name=l92 lab=vss}
T {10 fins: stack partner, opens when disabled} 110 2550 0 0 0.2 0.2 {}
C {pfet.sym} 520 2570 0 0 {name=NNPOFF nfin=1}
C {lab_pin.sym} 540 2540 0 0 {name=l93 lab=noutp}
C {lab_pin.sym} 500 2570 0 0 {name=l94 lab=en}
C {lab_pin.sym} 540 2600 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 540 2570 0 0 {name=l96 lab=vdd}
T {1 fin: holds the output high when disabled} 630 2550 0 0 0.2 0.2 {}
C {pfet.sym} 0 2740 0 0 {name=NNNUP nfin=14}
C {lab_pin.sym} 20 2710 0 0 {name=l97 lab=noutn}
C {lab_pin.sym} -20 2740 0 0 {name=l98 lab=early}
C {lab_pin.sym} 20 2770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 2740 0 0 {name=l100 lab=vdd}
T {14 fins: same as NNPUP, early phase} 110 2720 0 0 0.2 0.2 {}
C {nfet.sym} 520 2740 0 0 {name=NNNDN nfin=10}
C {lab_pin.sym} 540 2710 0 0 {name=l101 lab=noutn}
C {lab_pin.sym} 500 2740 0 0 {name=l102 lab=early}
C {lab_pin.sym} 540 2770 0 0 {name=l103 lab=nstackn}
C {lab_pin.sym} 540 2740 0 0 {name=l104 lab=vss}
T {10 fins: same as NNPDN} 630 2720 0 0 0.2 0.2 {}
C {nfet.sym} 0 2910 0 0 {name=NNNEN nfin=10}
C {lab_pin.sym} 20 2880 0 0 {name=l105 lab=nstackn}
C {lab_pin.sym} -20 2910 0 0 {name=l106 lab=en}
C {lab_pin.sym} 20 2940 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 2910 0 0 {name=l108 lab=vss}
T {10 fins: same as NNPEN} 110 2890 0 0 0.2 0.2 {}
C {pfet.sym} 520 2910 0 0 {name=NNNOFF nfin=1}
C {lab_pin.sym} 540 2880 0 0 {name=l109 lab=noutn}
C {lab_pin.sym} 500 2910 0 0 {name=l110 lab=en}
C {lab_pin.sym} 540 2940 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 540 2910 0 0 {name=l112 lab=vdd}
T {1 fin: same as NNPOFF} 630 2890 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 3160 0 0 0.3 0.3 {}
C {wload.sym} 0 3240 0 0 {name=CW1}
C {lab_pin.sym} 0 3220 0 0 {name=l113 lab=early}
C {wload.sym} 120 3240 0 0 {name=CW2}
C {lab_pin.sym} 120 3220 0 0 {name=l114 lab=late}
C {wload.sym} 240 3240 0 0 {name=CW3}
C {lab_pin.sym} 240 3220 0 0 {name=l115 lab=inb}
C {wload.sym} 360 3240 0 0 {name=CW4}
C {lab_pin.sym} 360 3220 0 0 {name=l116 lab=en_n}
C {wload.sym} 480 3240 0 0 {name=CW5}
C {lab_pin.sym} 480 3220 0 0 {name=l117 lab=pstackp}
C {wload.sym} 600 3240 0 0 {name=CW6}
C {lab_pin.sym} 600 3220 0 0 {name=l118 lab=pstackn}
C {wload.sym} 720 3240 0 0 {name=CW7}
C {lab_pin.sym} 720 3220 0 0 {name=l119 lab=nstackp}
C {wload.sym} 840 3240 0 0 {name=CW8}
C {lab_pin.sym} 840 3220 0 0 {name=l120 lab=nstackn}
