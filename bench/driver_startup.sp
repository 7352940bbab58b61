driver common-mode settling after enable and after a cm code step, PRBS7 at P = 0

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/driver_patterns.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iref bench iref 50u

* CODES: post 0, tail 4; the cm code steps from 0 to 3 at 20 ns, after enable
* rises at 0.5 ns
vpost0 post0 0 0
vpost1 post1 0 0
vpost2 post2 0 0
vpost3 post3 0 0
vtail0 tail0 0 0
vtail1 tail1 0 0
vtail2 tail2 0 {vdd}
vcm0 cm0 0 pwl(0 0 20n 0 20.02n {vdd})
vcm1 cm1 0 pwl(0 0 20n 0 20.02n {vdd})
ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})

* DRIVER, CHANNEL AND RECEIVER
xdata dmain dpost driver_prbs7_long
xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver
xchannel txp txn rxp rxn channel
rrxp rxp rxcentre 50
rrxn rxn rxcentre 50
crxp rxp 0 150f
crxn rxn 0 150f

* COMMON-MODE MONITOR
* A 100 ps filter takes out the edge glitches so that settling reads the loop.
bcm cmraw 0 v = (v(txp) + v(txn))/2
rcm cmraw cmfiltered 100k
ccm cmfiltered 0 1f

* PORT WIRE LOADS
cwdmain dmain 0 {0.15f*cfac*wfac}
cwdpost dpost 0 {0.15f*cfac*wfac}
cwiref iref 0 {0.15f*cfac*wfac}
cwtxp txp 0 {0.15f*cfac*wfac}
cwtxn txn 0 {0.15f*cfac*wfac}

.control
set num_threads=1
tran 1p 28n
let before = v(vdd)*31/64
let after = v(vdd)*34/64

* SETTLING
* Each time runs from the 50 % point of its step to the last exit from a 5 mV band.
* A settling time holds only if the error that follows it is inside the band.
let error_enable = abs(v(cmfiltered) - before)
let error_step = abs(v(cmfiltered) - after)
meas tran enable_settled when error_enable=5m cross=LAST from=0.51n to=20n
meas tran step_settled when error_step=5m cross=LAST from=20.01n to=28n
meas tran enable_undershoot min v(cmfiltered) from=0.51n to=20n
meas tran step_overshoot max v(cmfiltered) from=20.01n to=28n
meas tran enable_final avg v(cmfiltered) from=18n to=20n
meas tran step_final avg v(cmfiltered) from=26n to=28n
let enable_time = (enable_settled - 0.51n)*1e9
let step_time = (step_settled - 20.01n)*1e9
let enable_dip = (before[0] - enable_undershoot)*1e3
let step_peak = (step_overshoot - after[0])*1e3
let enable_error = (enable_final - before[0])*1e3
let step_error = (step_final - after[0])*1e3
echo "cm_settle_after_enable_ns = $&enable_time"
echo "cm_undershoot_after_enable_mv = $&enable_dip"
echo "cm_error_before_code_step_mv = $&enable_error"
echo "cm_settle_after_code_step_ns = $&step_time"
echo "cm_overshoot_after_code_step_mv = $&step_peak"
echo "cm_error_after_code_step_mv = $&step_error"
.endc
.end
