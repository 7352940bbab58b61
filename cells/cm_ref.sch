v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode target, VDD x (31 + code)/64} -60 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=cm0}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=cm1}
C {opin.sym} -300 -40 0 0 {name=p3 lab=vref}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}
T {STRING} 0 -180 0 0 0.3 0.3 {}
C {res.sym} 0 -100 0 0 {name=R31 r=7750}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=tap31}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=vss}
T {31 units} 110 -120 0 0 0.2 0.2 {}
C {res.sym} 520 -100 0 0 {name=R32 r=250}
C {lab_pin.sym} 520 -130 0 0 {name=l3 lab=tap32}
C {lab_pin.sym} 520 -70 0 0 {name=l4 lab=tap31}
T {one unit per code} 630 -120 0 0 0.2 0.2 {}
C {res.sym} 0 70 0 0 {name=R33 r=250}
C {lab_pin.sym} 0 40 0 0 {name=l5 lab=tap33}
C {lab_pin.sym} 0 100 0 0 {name=l6 lab=tap32}
T {one unit per code} 110 50 0 0 0.2 0.2 {}
C {res.sym} 520 70 0 0 {name=R34 r=250}
C {lab_pin.sym} 520 40 0 0 {name=l7 lab=tap34}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=tap33}
T {one unit per code} 630 50 0 0 0.2 0.2 {}
C {res.sym} 0 240 0 0 {name=RTOP r=7500}
C {lab_pin.sym} 0 210 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=tap34}
T {30 units} 110 220 0 0 0.2 0.2 {}
T {SELECT} 0 450 0 0 0.3 0.3 {}
C {pfet.sym} 0 530 0 0 {name=NLOW0 nfin=4}
C {lab_pin.sym} 20 500 0 0 {name=l11 lab=low}
C {lab_pin.sym} -20 530 0 0 {name=l12 lab=cm0}
C {lab_pin.sym} 20 560 0 0 {name=l13 lab=tap31}
C {lab_pin.sym} 20 530 0 0 {name=l14 lab=vdd}
T {cm0 = 0} 110 510 0 0 0.2 0.2 {}
C {nfet.sym} 520 530 0 0 {name=NLOW1 nfin=4}
C {lab_pin.sym} 540 500 0 0 {name=l15 lab=low}
C {lab_pin.sym} 500 530 0 0 {name=l16 lab=cm0}
C {lab_pin.sym} 540 560 0 0 {name=l17 lab=tap32}
C {lab_pin.sym} 540 530 0 0 {name=l18 lab=vss}
T {cm0 = 1} 630 510 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=NHIGH0 nfin=4}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=high}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=cm0}
C {lab_pin.sym} 20 730 0 0 {name=l21 lab=tap33}
C {lab_pin.sym} 20 700 0 0 {name=l22 lab=vdd}
T {cm0 = 0} 110 680 0 0 0.2 0.2 {}
C {nfet.sym} 520 700 0 0 {name=NHIGH1 nfin=4}
C {lab_pin.sym} 540 670 0 0 {name=l23 lab=high}
C {lab_pin.sym} 500 700 0 0 {name=l24 lab=cm0}
C {lab_pin.sym} 540 730 0 0 {name=l25 lab=tap34}
C {lab_pin.sym} 540 700 0 0 {name=l26 lab=vss}
T {cm0 = 1} 630 680 0 0 0.2 0.2 {}
C {pfet.sym} 0 870 0 0 {name=NOUT0 nfin=4}
C {lab_pin.sym} 20 840 0 0 {name=l27 lab=vref}
C {lab_pin.sym} -20 870 0 0 {name=l28 lab=cm1}
C {lab_pin.sym} 20 900 0 0 {name=l29 lab=low}
C {lab_pin.sym} 20 870 0 0 {name=l30 lab=vdd}
T {cm1 = 0} 110 850 0 0 0.2 0.2 {}
C {nfet.sym} 520 870 0 0 {name=NOUT1 nfin=4}
C {lab_pin.sym} 540 840 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 500 870 0 0 {name=l32 lab=cm1}
C {lab_pin.sym} 540 900 0 0 {name=l33 lab=high}
C {lab_pin.sym} 540 870 0 0 {name=l34 lab=vss}
T {cm1 = 1} 630 850 0 0 0.2 0.2 {}
C {cap.sym} 0 1040 0 0 {name=CREF c=0.1p}
C {lab_pin.sym} 0 1010 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 0 1070 0 0 {name=l36 lab=vss}
T {holds vref against the sense-pair gates} 110 1020 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1250 0 0 0.3 0.3 {}
C {wload.sym} 0 1330 0 0 {name=CW1}
C {lab_pin.sym} 0 1310 0 0 {name=l37 lab=high}
C {wload.sym} 120 1330 0 0 {name=CW2}
C {lab_pin.sym} 120 1310 0 0 {name=l38 lab=low}
C {wload.sym} 240 1330 0 0 {name=CW3}
C {lab_pin.sym} 240 1310 0 0 {name=l39 lab=tap31}
C {wload.sym} 360 1330 0 0 {name=CW4}
C {lab_pin.sym} 360 1310 0 0 {name=l40 lab=tap32}
C {wload.sym} 480 1330 0 0 {name=CW5}
C {lab_pin.sym} 480 1310 0 0 {name=l41 lab=tap33}
C {wload.sym} 600 1330 0 0 {name=CW6}
C {lab_pin.sym} 600 1310 0 0 {name=l42 lab=tap34}
