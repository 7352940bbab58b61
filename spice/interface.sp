* durbridge interface budget between txlogic and the serializer's first stage

* Every time is taken from the rising edge of clk2p at the slice's pin and gives
* when d[7:0] may change there. The flow's SDC, the first-stage deck, the lane and
* the serializer benches read this file and no other copy of these numbers.

* CLKRX DELAY, CLK2P TO CLK2OUT
* The logic's clock source latency. Slow is a bound from above for setup (13.8
* to 14.6 ps measured at the ss corners), fast a bound from below for hold (8.6
* to 9.9 ps at the ff corners), with the logic's clock pin and wire as load.
.param clkrx_slow = 16p
.param clkrx_fast = 8p

* LOGIC CLOCK PIN
* The clock tree's root buffer and the wire from the slice's pin to it (1.63 fF
* in the routed logic, with clk2g in the middle of its left edge).
.param clk2out_load = 2f

* D CHANGE WINDOW
* The first stage takes d at the next clk2p rising edge and accepts a change from
* about 6 ps to 476 ps after this one at every corner, so each edge below keeps
* at least 100 ps (20 % of the bit) from it. The slow window holds the routed
* logic's 191 to 229 ps from clk2g with room on both sides. The fast early edge
* lies 11 ps past the logic's earliest arrival, so the flow pads the d paths for
* hold, because the first stage's own bound (106 ps) leaves almost nothing.
.param d_early_slow = 150p
.param d_late_slow = 330p
.param d_early_fast = 125p
.param d_late_fast = 250p
