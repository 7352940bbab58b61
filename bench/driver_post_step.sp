driver common mode and swing across post-code steps, PRBS7 on the channel

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/parts/receiver.sp
.include $ROOT/bench/driver_patterns.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iref bench iref 50u

* CODES: tail 4, cm 1, enabled
* Each post bit is a 12 ps step whose levels and time are set for each case below.
vpost0 post0 0 pulse(0 0 5n 12p 12p 1 2)
vpost1 post1 0 pulse(0 0 5n 12p 12p 1 2)
vpost2 post2 0 pulse(0 0 5n 12p 12p 1 2)
vpost3 post3 0 pulse(0 0 5n 12p 12p 1 2)
vtail0 tail0 0 0
vtail1 tail1 0 0
vtail2 tail2 0 {vdd}
vcm0 cm0 0 {vdd}
vcm1 cm1 0 0
ven en 0 {vdd}

* DRIVER, CHANNEL AND RECEIVER
xdata dmain dpost driver_prbs7_long
xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver
xchannel txp txn rxp rxn channel
xreceiver rxp rxn rxload

* COMMON-MODE MONITOR
* A 200 ps filter takes out the edge glitches and most of the data ripple, so that
* the excursion and the settling read the loop.
bcm cmraw 0 v = (v(txp) + v(txn))/2
rcm cmraw cmfiltered 200k
ccm cmfiltered 0 1f

* BIAS-LINE MONITORS
* The same filter on the top- and bottom-gate lines, so that their shift after
* the step reads apart from the data kicks.
bpmain pmainraw 0 v = v(xdriver.pmain)
rpmain pmainraw pmainfiltered 200k
cpmain pmainfiltered 0 1f
bnmain nmainraw 0 v = v(xdriver.nmain)
rnmain nmainraw nmainfiltered 200k
cnmain nmainfiltered 0 1f

* PORT WIRE LOADS
cwdmain dmain 0 {0.15f*cfac*wfac}
cwdpost dpost 0 {0.15f*cfac*wfac}
cwiref iref 0 {0.15f*cfac*wfac}
cwtxp txp 0 {0.15f*cfac*wfac}
cwtxn txn 0 {0.15f*cfac*wfac}

.options klu
.control
set num_threads=1
save vdd txp txn cmfiltered pmainfiltered nmainfiltered
op
let rail = v(vdd)
set supply = "$&rail"

* Every case starts from the operating point at its first code, steps at 5 ns
* with PRBS7 running since 2.5 ns, and runs 13 ns past the step. Settling runs
* from the step to the last exit from a 10 mV band, about the final level (the
* average of the last 2 ns) or about the target. Swings are read over 2.4 ns
* before the step and over the last 2.5 ns.

* POST CODE 0 TO 15
alter @vpost0[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
alter @vpost1[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
alter @vpost2[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
alter @vpost3[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
tran 1p 18n
let target = v(vdd)[0]*32/64
let cm = v(cmfiltered)
let pad = v(txp) - v(txn)
meas tran final avg cm from=16n to=18n
meas tran cm_min min cm from=5n to=18n
meas tran cm_max max cm from=5n to=18n
meas tran pad_high_before max pad from=2.6n to=5n
meas tran pad_low_before min pad from=2.6n to=5n
meas tran pad_high_after max pad from=15.5n to=18n
meas tran pad_low_after min pad from=15.5n to=18n
meas tran pmain_before avg v(pmainfiltered) from=4n to=5n
meas tran pmain_high max v(pmainfiltered) from=5n to=18n
meas tran nmain_before avg v(nmainfiltered) from=4n to=5n
meas tran nmain_low min v(nmainfiltered) from=5n to=18n
let outside = (abs(cm - final) gt 0.01)*(time gt 5n)
let settle = (vecmax(time*outside) - 5n)*1e9
let settle = (settle + abs(settle))/2
let off_target = (abs(cm - target) gt 0.01)*(time gt 5n)
let settle_target = (vecmax(time*off_target) - 5n)*1e9
let settle_target = (settle_target + abs(settle_target))/2
let below = target - cm_min
let above = cm_max - target
let worst = (below + above + abs(below - above))/2*1e3
let final_error = (final - target)*1e3
let low_mv = cm_min*1e3
let high_mv = cm_max*1e3
let swing_before = (pad_high_before - pad_low_before)*1e3
let swing_after = (pad_high_after - pad_low_after)*1e3
let pmain_rise = (pmain_high - pmain_before)*1e3
let nmain_fall = (nmain_before - nmain_low)*1e3
echo "p0to15_cm_min_mv = $&low_mv"
echo "p0to15_cm_max_mv = $&high_mv"
echo "p0to15_cm_worst_excursion_mv = $&worst"
echo "p0to15_cm_settle_ns = $&settle"
echo "p0to15_cm_settle_to_target_ns = $&settle_target"
echo "p0to15_cm_final_error_mv = $&final_error"
echo "p0to15_swing_before_mvpp = $&swing_before"
echo "p0to15_swing_after_mvpp = $&swing_after"
echo "p0to15_pmain_rise_mv = $&pmain_rise"
echo "p0to15_nmain_fall_mv = $&nmain_fall"

* POST CODE 0 TO 8
alter @vpost0[pulse] = [ 0 0 5n 12p 12p 1 2 ]
alter @vpost1[pulse] = [ 0 0 5n 12p 12p 1 2 ]
alter @vpost2[pulse] = [ 0 0 5n 12p 12p 1 2 ]
alter @vpost3[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
tran 1p 18n
let target = v(vdd)[0]*32/64
let cm = v(cmfiltered)
let pad = v(txp) - v(txn)
meas tran final avg cm from=16n to=18n
meas tran cm_min min cm from=5n to=18n
meas tran cm_max max cm from=5n to=18n
meas tran pad_high_before max pad from=2.6n to=5n
meas tran pad_low_before min pad from=2.6n to=5n
meas tran pad_high_after max pad from=15.5n to=18n
meas tran pad_low_after min pad from=15.5n to=18n
meas tran pmain_before avg v(pmainfiltered) from=4n to=5n
meas tran pmain_high max v(pmainfiltered) from=5n to=18n
meas tran nmain_before avg v(nmainfiltered) from=4n to=5n
meas tran nmain_low min v(nmainfiltered) from=5n to=18n
let outside = (abs(cm - final) gt 0.01)*(time gt 5n)
let settle = (vecmax(time*outside) - 5n)*1e9
let settle = (settle + abs(settle))/2
let off_target = (abs(cm - target) gt 0.01)*(time gt 5n)
let settle_target = (vecmax(time*off_target) - 5n)*1e9
let settle_target = (settle_target + abs(settle_target))/2
let below = target - cm_min
let above = cm_max - target
let worst = (below + above + abs(below - above))/2*1e3
let final_error = (final - target)*1e3
let low_mv = cm_min*1e3
let high_mv = cm_max*1e3
let swing_before = (pad_high_before - pad_low_before)*1e3
let swing_after = (pad_high_after - pad_low_after)*1e3
let pmain_rise = (pmain_high - pmain_before)*1e3
let nmain_fall = (nmain_before - nmain_low)*1e3
echo "p0to8_cm_min_mv = $&low_mv"
echo "p0to8_cm_max_mv = $&high_mv"
echo "p0to8_cm_worst_excursion_mv = $&worst"
echo "p0to8_cm_settle_ns = $&settle"
echo "p0to8_cm_settle_to_target_ns = $&settle_target"
echo "p0to8_cm_final_error_mv = $&final_error"
echo "p0to8_swing_before_mvpp = $&swing_before"
echo "p0to8_swing_after_mvpp = $&swing_after"
echo "p0to8_pmain_rise_mv = $&pmain_rise"
echo "p0to8_nmain_fall_mv = $&nmain_fall"

* POST CODE 0 TO 7
alter @vpost0[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
alter @vpost1[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
alter @vpost2[pulse] = [ 0 $supply 5n 12p 12p 1 2 ]
alter @vpost3[pulse] = [ 0 0 5n 12p 12p 1 2 ]
tran 1p 18n
let target = v(vdd)[0]*32/64
let cm = v(cmfiltered)
let pad = v(txp) - v(txn)
meas tran final avg cm from=16n to=18n
meas tran cm_min min cm from=5n to=18n
meas tran cm_max max cm from=5n to=18n
meas tran pad_high_before max pad from=2.6n to=5n
meas tran pad_low_before min pad from=2.6n to=5n
meas tran pad_high_after max pad from=15.5n to=18n
meas tran pad_low_after min pad from=15.5n to=18n
meas tran pmain_before avg v(pmainfiltered) from=4n to=5n
meas tran pmain_high max v(pmainfiltered) from=5n to=18n
meas tran nmain_before avg v(nmainfiltered) from=4n to=5n
meas tran nmain_low min v(nmainfiltered) from=5n to=18n
let outside = (abs(cm - final) gt 0.01)*(time gt 5n)
let settle = (vecmax(time*outside) - 5n)*1e9
let settle = (settle + abs(settle))/2
let off_target = (abs(cm - target) gt 0.01)*(time gt 5n)
let settle_target = (vecmax(time*off_target) - 5n)*1e9
let settle_target = (settle_target + abs(settle_target))/2
let below = target - cm_min
let above = cm_max - target
let worst = (below + above + abs(below - above))/2*1e3
let final_error = (final - target)*1e3
let low_mv = cm_min*1e3
let high_mv = cm_max*1e3
let swing_before = (pad_high_before - pad_low_before)*1e3
let swing_after = (pad_high_after - pad_low_after)*1e3
let pmain_rise = (pmain_high - pmain_before)*1e3
let nmain_fall = (nmain_before - nmain_low)*1e3
echo "p0to7_cm_min_mv = $&low_mv"
echo "p0to7_cm_max_mv = $&high_mv"
echo "p0to7_cm_worst_excursion_mv = $&worst"
echo "p0to7_cm_settle_ns = $&settle"
echo "p0to7_cm_settle_to_target_ns = $&settle_target"
echo "p0to7_cm_final_error_mv = $&final_error"
echo "p0to7_swing_before_mvpp = $&swing_before"
echo "p0to7_swing_after_mvpp = $&swing_after"
echo "p0to7_pmain_rise_mv = $&pmain_rise"
echo "p0to7_nmain_fall_mv = $&nmain_fall"

* POST CODE 15 TO 0
alter @vpost0[pulse] = [ $supply 0 5n 12p 12p 1 2 ]
alter @vpost1[pulse] = [ $supply 0 5n 12p 12p 1 2 ]
alter @vpost2[pulse] = [ $supply 0 5n 12p 12p 1 2 ]
alter @vpost3[pulse] = [ $supply 0 5n 12p 12p 1 2 ]
tran 1p 18n
let target = v(vdd)[0]*32/64
let cm = v(cmfiltered)
let pad = v(txp) - v(txn)
meas tran final avg cm from=16n to=18n
meas tran cm_min min cm from=5n to=18n
meas tran cm_max max cm from=5n to=18n
meas tran pad_high_before max pad from=2.6n to=5n
meas tran pad_low_before min pad from=2.6n to=5n
meas tran pad_high_after max pad from=15.5n to=18n
meas tran pad_low_after min pad from=15.5n to=18n
meas tran pmain_before avg v(pmainfiltered) from=4n to=5n
meas tran pmain_high max v(pmainfiltered) from=5n to=18n
meas tran nmain_before avg v(nmainfiltered) from=4n to=5n
meas tran nmain_low min v(nmainfiltered) from=5n to=18n
let outside = (abs(cm - final) gt 0.01)*(time gt 5n)
let settle = (vecmax(time*outside) - 5n)*1e9
let settle = (settle + abs(settle))/2
let off_target = (abs(cm - target) gt 0.01)*(time gt 5n)
let settle_target = (vecmax(time*off_target) - 5n)*1e9
let settle_target = (settle_target + abs(settle_target))/2
let below = target - cm_min
let above = cm_max - target
let worst = (below + above + abs(below - above))/2*1e3
let final_error = (final - target)*1e3
let low_mv = cm_min*1e3
let high_mv = cm_max*1e3
let swing_before = (pad_high_before - pad_low_before)*1e3
let swing_after = (pad_high_after - pad_low_after)*1e3
let pmain_rise = (pmain_high - pmain_before)*1e3
let nmain_fall = (nmain_before - nmain_low)*1e3
echo "p15to0_cm_min_mv = $&low_mv"
echo "p15to0_cm_max_mv = $&high_mv"
echo "p15to0_cm_worst_excursion_mv = $&worst"
echo "p15to0_cm_settle_ns = $&settle"
echo "p15to0_cm_settle_to_target_ns = $&settle_target"
echo "p15to0_cm_final_error_mv = $&final_error"
echo "p15to0_swing_before_mvpp = $&swing_before"
echo "p15to0_swing_after_mvpp = $&swing_after"
echo "p15to0_pmain_rise_mv = $&pmain_rise"
echo "p15to0_nmain_fall_mv = $&nmain_fall"
.endc
.end
