* interface budget for the flow's reader tests

* CLKRX DELAY
.param clkrx_slow = 41p
.param clkrx_fast = 17.5p

* LOGIC CLOCK PIN
.param clk2out_load = 2.5f

* D CHANGE WINDOW
.param d_early_slow = 180p
.param d_late_slow = 345p
.param d_early_fast = 95p
.param d_late_fast = 212p
