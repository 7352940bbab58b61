v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad with its ESD capacitance, 150 fF in all} -60 -100 0 0 0.4 0.4 {}
C {iopin.sym} -200 -30 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 0 0 0 {name=p2 lab=core}
C {iopin.sym} -200 30 0 0 {name=p3 lab=vss}
C {cap.sym} 0 0 0 0 {name=C1 c=100f}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {pad metal and primary ESD diodes} 20 -10 0 0 0.25 0.25 {}
C {res.sym} 150 0 0 0 {name=R1 r=5}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=core}
T {series resistor, part of the 50 ohm source: 5 ohm holds return loss with 58 units at the core side} 170 -10 0 0 0.25 0.25 {}
C {cap.sym} 300 0 0 0 {name=C2 c=50f}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=core}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {secondary ESD diodes} 320 -10 0 0 0.25 0.25 {}
