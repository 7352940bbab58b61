v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad with its ESD capacitance} -60 -100 0 0 0.4 0.4 {}
C {iopin.sym} -200 -30 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 0 0 0 {name=p2 lab=vss}
C {cap.sym} 0 0 0 0 {name=C1 c=150f}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {pad metal plus ESD diodes} 20 -10 0 0 0.25 0.25 {}
