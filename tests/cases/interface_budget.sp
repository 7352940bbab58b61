* interface budget with unequal numbers, for the reader's tests

.param clkrx_slow = 31p
.param clkrx_fast = 17p
.param clk2out_load = 1.5f
.param d_early_slow = 210p
.param d_late_slow = 340p
.param d_early_fast = 120p
.param d_late_fast = 190p
