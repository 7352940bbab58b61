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

* 8 GHZ STAGE, TAKEN AT THE RISING EDGE OF CK8
* ck8 runs about 74 ps behind the bench clock, so its rising edge lies near the middle of the
* 4 GHz bits. Each latch pair holds its bit one ck8 cycle, and the muxes after it take that bit
* at the next rising edge. The pre mux sends even then odd, the main mux odd_late then even and
* the post mux even_late then odd_late, so each tap is the one before it a UI later.
.subckt serializer_back even odd ck8 ck8b dpre dmain dpost vdd vss
Xdelayodd odd ck8 ck8b odd_late vdd vss latch_pair
Xdelayeven even ck8 ck8b even_late vdd vss latch_pair
Xpre even odd ck8 ck8b dpre vdd vss latch_mux_hs
Xmain odd_late even ck8 ck8b dmain vdd vss latch_mux_hs
Xpost even_late odd_late ck8 ck8b dpost vdd vss latch_mux_hs

* WIRE LOADS
Cw1 odd_late 0 {0.15f*cfac*wfac}
Cw2 even_late 0 {0.15f*cfac*wfac}
.ends

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost vdd vss
Xfront d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd vss serializer_front
Xback even odd ck8 ck8b dpre dmain dpost vdd vss serializer_back

* WIRE LOADS
Cw1 even 0 {0.15f*cfac*wfac}
Cw2 odd 0 {0.15f*cfac*wfac}
.ends
