* durbridge interface budget between txlogic and the serializer's first stage

* Every time is taken from the rising edge of clk2p at the slice's pin and gives
* when d[7:0] may change there. The flow's SDC, the first-stage deck and the lane
* read this file and no other copy of these numbers.

* CLKRX DELAY, CLK2P TO CLK2OUT
* The logic's clock source latency. The 2 GHz clkrx into the logic's clock pin
* and its wire (clk2out_load below).
.param clkrx_slow = 30p
.param clkrx_fast = 15p

* LOGIC CLOCK PIN
* Root buffer of the logic's clock tree and the wire from the slice's pin to it.
.param clk2out_load = 2f

* D CHANGE WINDOW
.param d_early_slow = 200p
.param d_late_slow = 330p
.param d_early_fast = 110p
.param d_late_fast = 200p
