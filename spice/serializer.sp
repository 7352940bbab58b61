.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dmain dpost vdd vss

* 2 GHZ, D TAKEN AT THE FALLING EDGE OF CK2
Xmux04 d0 d4 ck2b ck2 even04 vdd vss latch_mux
Xmux26 d2 d6 ck2b ck2 even26 vdd vss latch_mux
Xmux15 d1 d5 ck2b ck2 odd15 vdd vss latch_mux
Xmux37 d3 d7 ck2b ck2 odd37 vdd vss latch_mux

* 4 GHZ, TAKEN AT THE FALLING EDGE OF CK4
Xeven even04 even26 ck4b ck4 even vdd vss latch_mux
Xodd odd15 odd37 ck4b ck4 odd vdd vss latch_mux

* 8 GHZ, TAKEN AT THE RISING EDGE OF CK8
* ck8 runs about 74 ps behind the bench clock, so its rising edge lies near the middle of the
* 4 GHz bits. The post mux sends odd_late then even while the main mux sends even then odd.
Xdelay odd ck8 ck8b odd_late vdd vss latch_pair
Xmain even odd ck8 ck8b dmain vdd vss latch_mux_hs
Xpost odd_late even ck8 ck8b dpost vdd vss latch_mux_hs

* WIRE LOADS
Cw1 even04 0 {0.15f*cfac*wfac}
Cw2 even26 0 {0.15f*cfac*wfac}
Cw3 odd15 0 {0.15f*cfac*wfac}
Cw4 odd37 0 {0.15f*cfac*wfac}
Cw5 even 0 {0.15f*cfac*wfac}
Cw6 odd 0 {0.15f*cfac*wfac}
Cw7 odd_late 0 {0.15f*cfac*wfac}
.ends
