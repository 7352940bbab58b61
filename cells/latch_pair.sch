v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip-flop on the 8 GHz clock, odd stream one cycle late} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=ck}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ckb}
C {opin.sym} -200 30 0 0 {name=p4 lab=q}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vss}
T {MASTER, OPEN WHILE CK IS LOW} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NM1 nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=mp}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {1 fin: d pull-up, 125 ps bit} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 460 100 0 0 {name=NM2 nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=xm}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=mp}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
T {clock, leaves xm as a dynamic C2MOS node for 62.5 ps} 420 145 0 0 0.2 0.2 {}
C {nfet.sym} 720 100 0 0 {name=NM3 nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=xm}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=mn}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {clock, 1:1 with the data device} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NM4 nfin=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=mn}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=d}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {1 fin: d pull-down, as NM1} 940 145 0 0 0.2 0.2 {}
T {SLAVE, OPEN WHILE CK IS HIGH} 140 230 0 0 0.3 0.3 {}
C {pfet.sym} 200 320 0 0 {name=NL1 nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=lp}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=xm}
C {lab_pin.sym} 220 350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vdd}
T {1 fin: drives only NU1 and NU2} 160 365 0 0 0.2 0.2 {}
C {pfet.sym} 460 320 0 0 {name=NL2 nfin=1}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=xs}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=lp}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vdd}
T {clock, leaves xs as a dynamic C2MOS node for 62.5 ps} 420 365 0 0 0.2 0.2 {}
C {nfet.sym} 720 320 0 0 {name=NL3 nfin=1}
C {lab_pin.sym} 740 290 0 0 {name=l25 lab=xs}
C {lab_pin.sym} 700 320 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 740 350 0 0 {name=l27 lab=ln}
C {lab_pin.sym} 740 320 0 0 {name=l28 lab=vss}
T {clock, 1:1 with the data device} 680 365 0 0 0.2 0.2 {}
C {nfet.sym} 980 320 0 0 {name=NL4 nfin=1}
C {lab_pin.sym} 1000 290 0 0 {name=l29 lab=ln}
C {lab_pin.sym} 960 320 0 0 {name=l30 lab=xm}
C {lab_pin.sym} 1000 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l32 lab=vss}
T {1 fin: drives only NU1 and NU2} 940 365 0 0 0.2 0.2 {}
T {SLOW OUTPUT} 140 450 0 0 0.3 0.3 {}
C {pfet.sym} 200 540 0 0 {name=NU1 nfin=1}
C {lab_pin.sym} 220 510 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 180 540 0 0 {name=l34 lab=xs}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=l36 lab=vdd}
T {1 fin into CQ: delays q for hold at the post mux} 160 585 0 0 0.2 0.2 {}
C {nfet.sym} 460 540 0 0 {name=NU2 nfin=1}
C {lab_pin.sym} 480 510 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 440 540 0 0 {name=l38 lab=xs}
C {lab_pin.sym} 480 570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l40 lab=vss}
T {1 fin: as NU1} 420 585 0 0 0.2 0.2 {}
C {cap.sym} 720 540 0 0 {name=CQ c=2f}
C {lab_pin.sym} 720 510 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 720 570 0 0 {name=l42 lab=vss}
T {q must change about 40 ps after ck rises, since the post mux samples q at that same edge} 735 530 0 0 0.2 0.2 {}
C {pfet.sym} 980 540 0 0 {name=NV1 nfin=2}
C {lab_pin.sym} 1000 510 0 0 {name=l43 lab=q}
C {lab_pin.sym} 960 540 0 0 {name=l44 lab=qb}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 540 0 0 {name=l46 lab=vdd}
T {2 fin: restores the edge into the post mux} 940 585 0 0 0.2 0.2 {}
C {nfet.sym} 1240 540 0 0 {name=NV2 nfin=2}
C {lab_pin.sym} 1260 510 0 0 {name=l47 lab=q}
C {lab_pin.sym} 1220 540 0 0 {name=l48 lab=qb}
C {lab_pin.sym} 1260 570 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1260 540 0 0 {name=l50 lab=vss}
T {2 fin: as NV1} 1200 585 0 0 0.2 0.2 {}
T {BLEED RESISTORS} 140 670 0 0 0.3 0.3 {}
C {res.sym} 200 760 0 0 {name=R1 r=100meg}
C {lab_pin.sym} 200 730 0 0 {name=l51 lab=ln}
C {lab_pin.sym} 200 790 0 0 {name=l52 lab=vss}
T {DC path for the operating point at every node that can float. A held level droops about 2 mV in 62.5 ps.} 215 750 0 0 0.2 0.2 {}
C {res.sym} 460 760 0 0 {name=R2 r=100meg}
C {lab_pin.sym} 460 730 0 0 {name=l53 lab=lp}
C {lab_pin.sym} 460 790 0 0 {name=l54 lab=vss}
T {as R1} 475 750 0 0 0.2 0.2 {}
C {res.sym} 720 760 0 0 {name=R3 r=100meg}
C {lab_pin.sym} 720 730 0 0 {name=l55 lab=mn}
C {lab_pin.sym} 720 790 0 0 {name=l56 lab=vss}
T {as R1} 735 750 0 0 0.2 0.2 {}
C {res.sym} 980 760 0 0 {name=R4 r=100meg}
C {lab_pin.sym} 980 730 0 0 {name=l57 lab=mp}
C {lab_pin.sym} 980 790 0 0 {name=l58 lab=vss}
T {as R1} 995 750 0 0 0.2 0.2 {}
C {res.sym} 1240 760 0 0 {name=R5 r=100meg}
C {lab_pin.sym} 1240 730 0 0 {name=l59 lab=xm}
C {lab_pin.sym} 1240 790 0 0 {name=l60 lab=vss}
T {as R1} 1255 750 0 0 0.2 0.2 {}
C {res.sym} 1500 760 0 0 {name=R6 r=100meg}
C {lab_pin.sym} 1500 730 0 0 {name=l61 lab=xs}
C {lab_pin.sym} 1500 790 0 0 {name=l62 lab=vss}
T {as R1} 1515 750 0 0 0.2 0.2 {}
T {WIRE LOADS} 140 1190 0 0 0.3 0.3 {}
C {wload.sym} 200 1260 0 0 {name=CW1}
C {lab_pin.sym} 200 1240 0 0 {name=l63 lab=ln}
C {wload.sym} 320 1260 0 0 {name=CW2}
C {lab_pin.sym} 320 1240 0 0 {name=l64 lab=lp}
C {wload.sym} 440 1260 0 0 {name=CW3}
C {lab_pin.sym} 440 1240 0 0 {name=l65 lab=mn}
C {wload.sym} 560 1260 0 0 {name=CW4}
C {lab_pin.sym} 560 1240 0 0 {name=l66 lab=mp}
C {wload.sym} 680 1260 0 0 {name=CW5}
C {lab_pin.sym} 680 1240 0 0 {name=l67 lab=qb}
C {wload.sym} 800 1260 0 0 {name=CW6}
C {lab_pin.sym} 800 1240 0 0 {name=l68 lab=xm}
C {wload.sym} 920 1260 0 0 {name=CW7}
C {lab_pin.sym} 920 1240 0 0 {name=l69 lab=xs}
