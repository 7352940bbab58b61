v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bridge slice, 1/32 of the main tap} -60 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=pdp}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=pdn}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=ndp}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=ndn}
C {iopin.sym} -300 20 0 0 {name=p5 lab=txp}
C {iopin.sym} -300 50 0 0 {name=p6 lab=txn}
C {ipin.sym} -300 80 0 0 {name=p7 lab=pbias}
C {ipin.sym} -300 110 0 0 {name=p8 lab=nbias}
C {iopin.sym} -300 140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 170 0 0 {name=p10 lab=vss}
T {SOURCES} 0 -180 0 0 0.3 0.3 {}
C {pfet.sym} 0 -100 0 0 {name=NTOP nfin=136}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=top}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {136 fins: 125 uA at a Vdsat near 0.10 V} 110 -120 0 0 0.2 0.2 {}
C {nfet.sym} 520 -100 0 0 {name=NBOT[3:0] nfin=16}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=bottom}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=vss}
T {4 x 16 fins: 125 uA at a Vdsat near 0.09 V; four devices, each with its own offset, share the unit's part of the tail current's matching} 630 -120 0 0 0.2 0.2 {}
T {SWITCHES} 0 110 0 0 0.3 0.3 {}
C {pfet.sym} 0 190 0 0 {name=NPUP nfin=56}
C {lab_pin.sym} 20 160 0 0 {name=l9 lab=txp}
C {lab_pin.sym} -20 190 0 0 {name=l10 lab=pdn}
C {lab_pin.sym} 20 220 0 0 {name=l11 lab=top}
C {lab_pin.sym} 20 190 0 0 {name=l12 lab=vdd}
T {56 fins: keeps the top source saturated at the ss_hot transition peak, CM code 3} 110 170 0 0 0.2 0.2 {}
C {pfet.sym} 520 190 0 0 {name=NPUN nfin=56}
C {lab_pin.sym} 540 160 0 0 {name=l13 lab=txn}
C {lab_pin.sym} 500 190 0 0 {name=l14 lab=pdp}
C {lab_pin.sym} 540 220 0 0 {name=l15 lab=top}
C {lab_pin.sym} 540 190 0 0 {name=l16 lab=vdd}
T {56 fins: matches NPUP} 630 170 0 0 0.2 0.2 {}
C {nfet.sym} 0 360 0 0 {name=NDNP nfin=16}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=txp}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=ndn}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=bottom}
C {lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
T {16 fins: spends the bottom margin on return loss} 110 340 0 0 0.2 0.2 {}
C {nfet.sym} 520 360 0 0 {name=NDNN nfin=16}
C {lab_pin.sym} 540 330 0 0 {name=l21 lab=txn}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=ndp}
C {lab_pin.sym} 540 390 0 0 {name=l23 lab=bottom}
C {lab_pin.sym} 540 360 0 0 {name=l24 lab=vss}
T {16 fins: matches NDNP} 630 340 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 570 0 0 0.3 0.3 {}
C {wload.sym} 0 650 0 0 {name=CW1}
C {lab_pin.sym} 0 630 0 0 {name=l25 lab=bottom}
C {wload.sym} 120 650 0 0 {name=CW2}
C {lab_pin.sym} 120 630 0 0 {name=l26 lab=top}
