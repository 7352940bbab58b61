* durbridge FFE peak current
* The bottom sources keep 6.5 mV of headroom at the P = 15 peak at ss_hot, CM code 0, with the
* main tap at 4.0 mA, so the driver's peak current, (32 + Q + P) units, is held at that 5.9 mA.
* The model writes the largest tail code up to the reset code whose peak stays within it.

* PEAK
.param ffe_peak_current=5.9m
.param ffe_main_units=32
.param ffe_top_tail=4

* MAIN-TAP CURRENT OF EACH TAIL CODE
* (28 + 9 c)/64 of 4.0 mA at the nominal reference
.param tail_main_current_0=1.75m
.param tail_main_current_1=2.3125m
.param tail_main_current_2=2.875m
.param tail_main_current_3=3.4375m
.param tail_main_current_4=4.0m
.param tail_main_current_5=4.5625m
.param tail_main_current_6=5.125m
.param tail_main_current_7=5.6875m
