v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist \{cfac* @c \}"
template="name=C1 c=1f"}
V {}
S {}
E {}
L 4 0 5 0 30 {}
L 4 0 -30 0 -5 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 12.5 -15 0 0 0.2 0.2 {}
T {@c} 12.5 0 0 0 0.2 0.2 {}
