v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {differential clock receiver} 140 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=inn}
C {opin.sym} -200 0 0 0 {name=p3 lab=outp}
C {opin.sym} -200 30 0 0 {name=p4 lab=outn}
C {opin.sym} -200 60 0 0 {name=p5 lab=outx}
C {iopin.sym} -200 90 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
T {INPUT INVERTERS} 140 10 0 0 0.3 0.3 {}
C {pfet.sym} 200 100 0 0 {name=NA1 nfin=6}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {6 fin: 4 ps edges into the latch muxes, 13 ps with the logic pin on outx} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 460 100 0 0 {name=NA2 nfin=6}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {6 fin: as NA1} 420 145 0 0 0.2 0.2 {}
C {pfet.sym} 720 100 0 0 {name=NB1 nfin=6}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {6 fin: 4 ps edges into the latch muxes} 680 145 0 0 0.2 0.2 {}
C {nfet.sym} 980 100 0 0 {name=NB2 nfin=6}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {6 fin: as NB1} 940 145 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIR} 140 230 0 0 0.3 0.3 {}
C {pfet.sym} 200 320 0 0 {name=NC1 nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 220 350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vdd}
T {2 fin: pulls the phases together, a third of the input inverter} 160 365 0 0 0.2 0.2 {}
C {nfet.sym} 460 320 0 0 {name=NC2 nfin=2}
C {lab_pin.sym} 480 290 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 480 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l24 lab=vss}
T {2 fin: as NC1} 420 365 0 0 0.2 0.2 {}
C {pfet.sym} 720 320 0 0 {name=ND1 nfin=2}
C {lab_pin.sym} 740 290 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 700 320 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 740 350 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 740 320 0 0 {name=l28 lab=vdd}
T {2 fin: pulls the phases together, a third of the input inverter} 680 365 0 0 0.2 0.2 {}
C {nfet.sym} 980 320 0 0 {name=ND2 nfin=2}
C {lab_pin.sym} 1000 290 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 960 320 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1000 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l32 lab=vss}
T {2 fin: as ND1} 940 365 0 0 0.2 0.2 {}
T {LOGIC CLOCK OUTPUT} 140 450 0 0 0.3 0.3 {}
C {res.sym} 200 540 0 0 {name=R1 r=20}
C {lab_pin.sym} 200 510 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 200 570 0 0 {name=l34 lab=outx}
T {isolates the logic clock pin from outp} 215 530 0 0 0.2 0.2 {}
