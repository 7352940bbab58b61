v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty detector on the pads, with input swap and gain stage} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=txp}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=txn}
C {ipin.sym} -200 0 0 0 {name=p3 lab=swap}
C {opin.sym} -200 30 0 0 {name=p4 lab=outp}
C {opin.sym} -200 60 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
T {PAD SENSE AND FIRST POLE} 140 10 0 0 0.3 0.3 {}
C {res.sym} 200 100 0 0 {name=R1P r=10k}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=txp}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=firstp}
T {the pad sees 10 kohm and no device} 215 90 0 0 0.2 0.2 {}
C {res.sym} 460 100 0 0 {name=R1N r=10k}
C {lab_pin.sym} 460 70 0 0 {name=l3 lab=txn}
C {lab_pin.sym} 460 130 0 0 {name=l4 lab=firstn}
T {as R1P} 475 90 0 0 0.2 0.2 {}
C {cap.sym} 720 100 0 0 {name=C1P c=100f}
C {lab_pin.sym} 720 70 0 0 {name=l5 lab=firstp}
C {lab_pin.sym} 720 130 0 0 {name=l6 lab=vss}
T {1 ns with R1P, about 3 mV of 8 GHz ripple left} 735 90 0 0 0.2 0.2 {}
C {cap.sym} 980 100 0 0 {name=C1N c=100f}
C {lab_pin.sym} 980 70 0 0 {name=l7 lab=firstn}
C {lab_pin.sym} 980 130 0 0 {name=l8 lab=vss}
T {as C1P} 995 90 0 0 0.2 0.2 {}
T {INPUT SWAP} 140 320 0 0 0.3 0.3 {}
C {pfet.sym} 200 410 0 0 {name=NSWAPB1 nfin=1}
C {lab_pin.sym} 220 380 0 0 {name=l9 lab=swapb}
C {lab_pin.sym} 180 410 0 0 {name=l10 lab=swap}
C {lab_pin.sym} 220 440 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 410 0 0 {name=l12 lab=vdd}
T {1 fin: drives four 2-fin gates} 160 455 0 0 0.2 0.2 {}
C {nfet.sym} 460 410 0 0 {name=NSWAPB2 nfin=1}
C {lab_pin.sym} 480 380 0 0 {name=l13 lab=swapb}
C {lab_pin.sym} 440 410 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 480 440 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 480 410 0 0 {name=l16 lab=vss}
T {as NSWAPB1} 420 455 0 0 0.2 0.2 {}
C {nfet.sym} 720 410 0 0 {name=NPASSP1 nfin=2}
C {lab_pin.sym} 740 380 0 0 {name=l17 lab=firstp}
C {lab_pin.sym} 700 410 0 0 {name=l18 lab=swapb}
C {lab_pin.sym} 740 440 0 0 {name=l19 lab=swapp}
C {lab_pin.sym} 740 410 0 0 {name=l20 lab=vss}
T {2 fin: 5.7 kohm at ss_cold, small beside R2P} 680 455 0 0 0.2 0.2 {}
C {pfet.sym} 980 410 0 0 {name=NPASSP2 nfin=2}
C {lab_pin.sym} 1000 380 0 0 {name=l21 lab=firstp}
C {lab_pin.sym} 960 410 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 1000 440 0 0 {name=l23 lab=swapp}
C {lab_pin.sym} 1000 410 0 0 {name=l24 lab=vdd}
T {2 fin: 5.7 kohm at ss_cold, small beside R2P} 940 455 0 0 0.2 0.2 {}
C {nfet.sym} 1240 410 0 0 {name=NPASSN1 nfin=2}
C {lab_pin.sym} 1260 380 0 0 {name=l25 lab=firstn}
C {lab_pin.sym} 1220 410 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 1260 440 0 0 {name=l27 lab=swapn}
C {lab_pin.sym} 1260 410 0 0 {name=l28 lab=vss}
T {as NPASSP} 1200 455 0 0 0.2 0.2 {}
C {pfet.sym} 200 630 0 0 {name=NPASSN2 nfin=2}
C {lab_pin.sym} 220 600 0 0 {name=l29 lab=firstn}
C {lab_pin.sym} 180 630 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 220 660 0 0 {name=l31 lab=swapn}
C {lab_pin.sym} 220 630 0 0 {name=l32 lab=vdd}
T {as NPASSP} 160 675 0 0 0.2 0.2 {}
C {nfet.sym} 460 630 0 0 {name=NCROSSP1 nfin=2}
C {lab_pin.sym} 480 600 0 0 {name=l33 lab=firstp}
C {lab_pin.sym} 440 630 0 0 {name=l34 lab=swap}
C {lab_pin.sym} 480 660 0 0 {name=l35 lab=swapn}
C {lab_pin.sym} 480 630 0 0 {name=l36 lab=vss}
T {as NPASSP} 420 675 0 0 0.2 0.2 {}
C {pfet.sym} 720 630 0 0 {name=NCROSSP2 nfin=2}
C {lab_pin.sym} 740 600 0 0 {name=l37 lab=firstp}
C {lab_pin.sym} 700 630 0 0 {name=l38 lab=swapb}
C {lab_pin.sym} 740 660 0 0 {name=l39 lab=swapn}
C {lab_pin.sym} 740 630 0 0 {name=l40 lab=vdd}
T {as NPASSP} 680 675 0 0 0.2 0.2 {}
C {nfet.sym} 980 630 0 0 {name=NCROSSN1 nfin=2}
C {lab_pin.sym} 1000 600 0 0 {name=l41 lab=firstn}
C {lab_pin.sym} 960 630 0 0 {name=l42 lab=swap}
C {lab_pin.sym} 1000 660 0 0 {name=l43 lab=swapp}
C {lab_pin.sym} 1000 630 0 0 {name=l44 lab=vss}
T {as NPASSP} 940 675 0 0 0.2 0.2 {}
C {pfet.sym} 1240 630 0 0 {name=NCROSSN2 nfin=2}
C {lab_pin.sym} 1260 600 0 0 {name=l45 lab=firstn}
C {lab_pin.sym} 1220 630 0 0 {name=l46 lab=swapb}
C {lab_pin.sym} 1260 660 0 0 {name=l47 lab=swapp}
C {lab_pin.sym} 1260 630 0 0 {name=l48 lab=vdd}
T {as NPASSP} 1200 675 0 0 0.2 0.2 {}
T {SECOND POLE} 140 850 0 0 0.3 0.3 {}
C {res.sym} 200 940 0 0 {name=R2P r=40k}
C {lab_pin.sym} 200 910 0 0 {name=l49 lab=swapp}
C {lab_pin.sym} 200 970 0 0 {name=l50 lab=secondp}
T {4 x R1P, so C2P hardly loads C1P} 215 930 0 0 0.2 0.2 {}
C {res.sym} 460 940 0 0 {name=R2N r=40k}
C {lab_pin.sym} 460 910 0 0 {name=l51 lab=swapn}
C {lab_pin.sym} 460 970 0 0 {name=l52 lab=secondn}
T {as R2P} 475 930 0 0 0.2 0.2 {}
C {cap.sym} 720 940 0 0 {name=C2P c=25f}
C {lab_pin.sym} 720 910 0 0 {name=l53 lab=secondp}
C {lab_pin.sym} 720 970 0 0 {name=l54 lab=vss}
T {1 ns with R2P; sets kT/C, 0.4 mV rms} 735 930 0 0 0.2 0.2 {}
C {cap.sym} 980 940 0 0 {name=C2N c=25f}
C {lab_pin.sym} 980 910 0 0 {name=l55 lab=secondn}
C {lab_pin.sym} 980 970 0 0 {name=l56 lab=vss}
T {as C2P} 995 930 0 0 0.2 0.2 {}
T {GAIN STAGE} 140 1160 0 0 0.3 0.3 {}
C {nfet.sym} 200 1250 0 0 {name=NGAINP[31:0] nfin=1}
C {lab_pin.sym} 220 1220 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 180 1250 0 0 {name=l58 lab=secondp}
C {lab_pin.sym} 220 1280 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 220 1250 0 0 {name=l60 lab=vss}
T {32 x 1 fin: 2.5 mV sigma of pair offset at 10 mV a unit; weak inversion, 0.05 uA a fin} 160 1295 0 0 0.2 0.2 {}
C {nfet.sym} 460 1250 0 0 {name=NGAINN[31:0] nfin=1}
C {lab_pin.sym} 480 1220 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 440 1250 0 0 {name=l62 lab=secondn}
C {lab_pin.sym} 480 1280 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 480 1250 0 0 {name=l64 lab=vss}
T {matched to NGAINP} 420 1295 0 0 0.2 0.2 {}
C {res.sym} 720 1250 0 0 {name=RLOADP r=112k}
C {lab_pin.sym} 720 1220 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 720 1280 0 0 {name=l66 lab=outp}
T {0.18 V drop at 1.6 uA: gain 4.7 to 7.3, output near 0.5 V} 735 1240 0 0 0.2 0.2 {}
C {res.sym} 980 1250 0 0 {name=RLOADN r=112k}
C {lab_pin.sym} 980 1220 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 980 1280 0 0 {name=l68 lab=outn}
T {as RLOADP} 995 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1240 1250 0 0 {name=NTAIL[7:0] nfin=2}
C {lab_pin.sym} 1260 1220 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 1220 1250 0 0 {name=l70 lab=bias}
C {lab_pin.sym} 1260 1280 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1260 1250 0 0 {name=l72 lab=vss}
T {8 x 2 fin: 3.2 uA, 1 to 1 with NBIAS, in weak inversion at 0.11 V} 1200 1295 0 0 0.2 0.2 {}
C {nfet.sym} 200 1470 0 0 {name=NBIAS[7:0] nfin=2}
C {lab_pin.sym} 220 1440 0 0 {name=l73 lab=bias}
C {lab_pin.sym} 180 1470 0 0 {name=l74 lab=bias}
C {lab_pin.sym} 220 1500 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 1470 0 0 {name=l76 lab=vss}
T {matched to NTAIL} 160 1515 0 0 0.2 0.2 {}
C {res.sym} 460 1470 0 0 {name=RBIAS r=150k}
C {lab_pin.sym} 460 1440 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 460 1500 0 0 {name=l78 lab=bias}
T {3.2 uA at tt; with RLOAD keeps the output drop near 0.18 V} 475 1460 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 1690 0 0 0.3 0.3 {}
C {wload.sym} 200 1800 0 0 {name=CW1}
C {lab_pin.sym} 200 1780 0 0 {name=l79 lab=firstp}
C {wload.sym} 320 1800 0 0 {name=CW2}
C {lab_pin.sym} 320 1780 0 0 {name=l80 lab=firstn}
C {wload.sym} 440 1800 0 0 {name=CW3}
C {lab_pin.sym} 440 1780 0 0 {name=l81 lab=swapb}
C {wload.sym} 560 1800 0 0 {name=CW4}
C {lab_pin.sym} 560 1780 0 0 {name=l82 lab=swapp}
C {wload.sym} 680 1800 0 0 {name=CW5}
C {lab_pin.sym} 680 1780 0 0 {name=l83 lab=swapn}
C {wload.sym} 800 1800 0 0 {name=CW6}
C {lab_pin.sym} 800 1780 0 0 {name=l84 lab=secondp}
C {wload.sym} 920 1800 0 0 {name=CW7}
C {lab_pin.sym} 920 1780 0 0 {name=l85 lab=secondn}
C {wload.sym} 1040 1800 0 0 {name=CW8}
C {lab_pin.sym} 1040 1780 0 0 {name=l86 lab=tail}
C {wload.sym} 1160 1800 0 0 {name=CW9}
C {lab_pin.sym} 1160 1780 0 0 {name=l87 lab=bias}
