v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist \{rfac* @r \}"
template="name=R1 r=1k"}
V {}
S {}
E {}
L 4 0 20 0 30 {}
L 4 0 -30 0 -20 {}
L 4 -7.5 -20 7.5 -20 {}
L 4 -7.5 20 7.5 20 {}
L 4 -7.5 -20 -7.5 20 {}
L 4 7.5 -20 7.5 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 12.5 -15 0 0 0.2 0.2 {}
T {@r} 12.5 0 0 0 0.2 0.2 {}
