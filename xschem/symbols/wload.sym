v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 0 \{0.15f*cfac*wfac\}"
template="name=CW1"}
V {}
S {}
E {}
L 4 0 -20 0 -5 {}
L 4 -7.5 -5 7.5 -5 {}
L 4 -7.5 0 7.5 0 {}
L 4 -5 5 5 5 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=p dir=inout}
T {w} 10 -10 0 0 0.15 0.15 {}
