* FIRST STAGE AND 4 GHZ MUXES
* A subcircuit of its own, so that the first-stage bench runs it without the 8 GHz stage.
.subckt serializer_front d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd vss

* 2 GHZ, D TAKEN AT THE RISING EDGE OF CK2
* The logic launches d from clk2out, so d changes 100 to 350 ps after clk2p. The next rising
* edge of ck2 takes it with the change near the middle of its window, where the falling edge
* left it at the end.
Xmux04 d0 d4 ck2 ck2b even04 vdd vss latch_mux
Xmux26 d2 d6 ck2 ck2b even26 vdd vss latch_mux
Xmux15 d1 d5 ck2 ck2b odd15 vdd vss latch_mux
Xmux37 d3 d7 ck2 ck2b odd37 vdd vss latch_mux

* 4 GHZ, TAKEN AT THE FALLING EDGE OF CK4
Xeven even04 even26 ck4b ck4 even vdd vss latch_mux
Xodd odd15 odd37 ck4b ck4 odd vdd vss latch_mux

* WIRE LOADS
Cw1 even04 0 {0.15f*cfac*wfac}
Cw2 even26 0 {0.15f*cfac*wfac}
Cw3 odd15 0 {0.15f*cfac*wfac}
Cw4 odd37 0 {0.15f*cfac*wfac}
.ends

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dmain dpost vdd vss
Xfront d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd vss serializer_front

* 8 GHZ, TAKEN AT THE RISING EDGE OF CK8
* ck8 runs about 74 ps behind the bench clock, so its rising edge lies near the middle of the
* 4 GHz bits. The post mux sends odd_late then even while the main mux sends even then odd.
Xdelay odd ck8 ck8b odd_late vdd vss latch_pair
Xmain even odd ck8 ck8b dmain vdd vss latch_mux_hs
Xpost odd_late even ck8 ck8b dpost vdd vss latch_mux_hs

* WIRE LOADS
Cw1 even 0 {0.15f*cfac*wfac}
Cw2 odd 0 {0.15f*cfac*wfac}
Cw3 odd_late 0 {0.15f*cfac*wfac}
.ends
