[tt]
run = "dcc_adjust scratch run at tt for step and range; clockpath bench at tt, code 108 zeroes dmain; first transistor lane at tt, code 90 zeroes the pad; gain from the duty budget at the pads; ripple at its 2 mV budget; noise assumed"
adjuster_step_ps = 0.224
adjuster_range_ps = [-27.1, 30.0]       # about code 128
clock_zero_code = 108.0
pad_codes = [64, 192]
pad_mismatch_ps = [-5.83, 22.85]
pulse_width_ps = 0.0
gain_mv_per_ps = 2.3
ripple_mv = 2.0                          # peak to peak
noise_mv = 1.0                           # rms
offset_mv = 0.0

[ss_hot]
run = "dcc_adjust scratch run at ss_hot for step; range and the tt clock and pad skews (4.48 and 8.51 ps at code 128) scaled by the step; gain taken as at tt; ripple at its budget; noise assumed"
adjuster_step_ps = 0.358
adjuster_range_ps = [-43.3, 47.9]
clock_zero_code = 115.5
pad_codes = [64, 192]
pad_mismatch_ps = [-14.40, 31.42]
pulse_width_ps = 0.0
gain_mv_per_ps = 2.3
ripple_mv = 2.0
noise_mv = 1.0
offset_mv = 0.0

[ss_cold]
run = "no adjuster run yet: step scaled from tt by saturation current and cfac from the kit device table; range and the tt skews scaled by the step; gain from the duty budget at the pads; ripple at its budget; noise assumed"
adjuster_step_ps = 0.307
adjuster_range_ps = [-37.1, 41.1]
clock_zero_code = 113.4
pad_codes = [64, 192]
pad_mismatch_ps = [-11.14, 28.16]
pulse_width_ps = 0.0
gain_mv_per_ps = 1.8
ripple_mv = 2.0
noise_mv = 1.0
offset_mv = 0.0

[ff_cold]
run = "dcc_adjust scratch run at ff_cold for step and range; the tt skews scaled by the step; gain taken as at ss_cold, which has the same rfac; ripple at its budget; noise assumed"
adjuster_step_ps = 0.16
adjuster_range_ps = [-16.6, 18.7]
clock_zero_code = 100.0
pad_codes = [64, 192]
pad_mismatch_ps = [-1.73, 18.75]
pulse_width_ps = 0.0
gain_mv_per_ps = 1.8
ripple_mv = 2.0
noise_mv = 1.0
offset_mv = 0.0

[ff_hot]
run = "no adjuster run yet: step scaled from tt by saturation current and cfac from the kit device table; range and the tt skews scaled by the step; gain taken as at tt; ripple at its budget; noise assumed"
adjuster_step_ps = 0.157
adjuster_range_ps = [-19.0, 21.0]
clock_zero_code = 99.5
pad_codes = [64, 192]
pad_mismatch_ps = [-1.54, 18.56]
pulse_width_ps = 0.0
gain_mv_per_ps = 2.3
ripple_mv = 2.0
noise_mv = 1.0
offset_mv = 0.0
