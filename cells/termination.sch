v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Back-termination, 2 x (37.5 + 7.5) ohm behind the pads' 5 ohm} -60 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=txp}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=txn}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=tapp}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=tapn}
C {iopin.sym} -200 20 0 0 {name=p5 lab=ctr}
C {iopin.sym} -200 50 0 0 {name=p6 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 r=37.5}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=txp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tapp}
C {res.sym} 100 0 0 0 {name=R2 r=7.5}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=tapp}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=ctr}
C {res.sym} 200 0 0 0 {name=R3 r=7.5}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=ctr}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=tapn}
C {res.sym} 300 0 0 0 {name=R4 r=37.5}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=tapn}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=txn}
T {sense taps 17 % of the core-side swing from the centre} 20 60 0 0 0.25 0.25 {}
C {res.sym} 450 0 0 0 {name=R5 r=30}
C {lab_pin.sym} 450 -30 0 0 {name=l9 lab=ctr}
C {lab_pin.sym} 450 30 0 0 {name=l10 lab=damp}
C {cap.sym} 450 100 0 0 {name=C1 c=15p}
C {lab_pin.sym} 450 70 0 0 {name=l11 lab=damp}
C {lab_pin.sym} 450 130 0 0 {name=l12 lab=vss}
T {series RC damps the line's even-mode
resonance, no differential effect} 480 90 0 0 0.25 0.25 {}
C {wload.sym} 550 50 0 0 {name=CW1}
C {lab_pin.sym} 550 30 0 0 {name=l13 lab=damp}
