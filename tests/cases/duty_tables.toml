[tt]
run = "Schematic transistors at tt, post code 15, 6 ps injected on the 8 GHz clock, all through signoff sim. padterm for the pad zero (code 98.8), slope (0.273 ps/code) and pulse-width term (1010 minus 0101 halved, -3.75 ps), and dmain's midpoint of 1010 and 0101 for the clock zero. dcc for step and range. duty_detect for gain and ripple. strongarm over 20 seeds at 10 mV delvtrand gives an offset sigma of 17.51 mV, nominal offset 0. Noise is a hand estimate, 0.7 to 1.0 mV rms at the sense point times the stage gain of 4.6 to 7.3."
adjuster_step_ps = 0.2241
adjuster_range_ps = [-27.15, 30.01]     # about code 128
clock_zero_code = 97.0
pad_codes = [64, 192]
pad_mismatch_ps = [-9.500, 25.444]
pulse_width_ps = -1.875
gain_mv_per_ps = 13.87
ripple_mv = 0.64                         # peak to peak
noise_mv = 5.0                           # rms
offset_mv = 0.0

[ss_hot]
run = "Schematic transistors at ss_hot, post code 15, 6 ps injected on the 8 GHz clock. padterm for the pad zero (code 97.9) and dmain's midpoint of 1010 and 0101 (code 96.5) from a scratch run of the same function under the corner's header, not through signoff sim. Pad slope is the dcc step scaled by the tt ratio 0.273/0.2241. Pulse-width term kept from tt because it is not known at this corner (the pad term ranged from -3.5 to -5.0 ps where seen). dcc, duty_detect and strongarm (offset sigma 14.44 mV over 20 seeds, nominal 0) through signoff sim. Noise is the tt hand estimate."
adjuster_step_ps = 0.3590
adjuster_range_ps = [-45.87, 45.67]
clock_zero_code = 96.5
pad_codes = [64, 192]
pad_mismatch_ps = [-14.826, 41.153]
pulse_width_ps = -1.875
gain_mv_per_ps = 11.40
ripple_mv = 1.11
noise_mv = 5.0
offset_mv = 0.0

[ss_cold]
run = "Schematic transistors at ss_cold, post code 15, 6 ps injected on the 8 GHz clock, all through signoff sim. padterm for the pad zero (code 114.2) and dmain's midpoint of 1010 and 0101 (code 113.2). Pad slope is the dcc step scaled by the tt ratio 0.273/0.2241. Pulse-width term kept from tt because it is not known at this corner (the pad term ranged from -3.5 to -5.0 ps where seen). dcc for step and range, duty_detect for gain and ripple, strongarm offset sigma 17.85 mV over 20 seeds, nominal 0. Noise is the tt hand estimate."
adjuster_step_ps = 0.2905
adjuster_range_ps = [-35.79, 38.28]
clock_zero_code = 113.2
pad_codes = [64, 192]
pad_mismatch_ps = [-17.765, 27.533]
pulse_width_ps = -1.875
gain_mv_per_ps = 11.13
ripple_mv = 0.54
noise_mv = 5.0
offset_mv = 0.0

[ff_cold]
run = "Schematic transistors at ff_cold, post code 15, 6 ps injected on the 8 GHz clock. padterm for the pad zero (code 96.5) and dmain's midpoint of 1010 and 0101 (code 94.2) from a scratch run of the same function under the corner's header, not through signoff sim. Pad slope is the dcc step scaled by the tt ratio 0.273/0.2241. Pulse-width term kept from tt because it is not known at this corner (the pad term ranged from -3.5 to -5.0 ps where seen). dcc, duty_detect and strongarm (offset sigma 21.14 mV over 20 seeds, nominal 0) through signoff sim. Noise is the tt hand estimate."
adjuster_step_ps = 0.1387
adjuster_range_ps = [-16.58, 18.79]
clock_zero_code = 94.2
pad_codes = [64, 192]
pad_mismatch_ps = [-5.491, 16.136]
pulse_width_ps = -1.875
gain_mv_per_ps = 16.79
ripple_mv = 0.82
noise_mv = 5.0
offset_mv = 0.0

[ff_hot]
run = "Schematic transistors at ff_hot, post code 15, 6 ps injected on the 8 GHz clock. padterm for the pad zero (code 88.7) and dmain's midpoint of 1010 and 0101 (code 85.2) from a scratch run of the same function under the corner's header, not through signoff sim. Pad slope is the dcc step scaled by the tt ratio 0.273/0.2241. Pulse-width term kept from tt because it is not known at this corner (the pad term ranged from -3.5 to -5.0 ps where seen). dcc, duty_detect and strongarm (offset sigma 16.70 mV over 20 seeds, nominal 0) through signoff sim. Noise is the tt hand estimate."
adjuster_step_ps = 0.1628
adjuster_range_ps = [-19.47, 22.06]
clock_zero_code = 85.2
pad_codes = [64, 192]
pad_mismatch_ps = [-4.899, 20.487]
pulse_width_ps = -1.875
gain_mv_per_ps = 17.01
ripple_mv = 0.74
noise_mv = 5.0
offset_mv = 0.0
