driver swing, common mode and supply current with PRBS7 at P = 0

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/driver_patterns.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iref bench iref 50u

* CODES: post 0, tail 4, cm 1, enabled
vpost0 post0 0 0
vpost1 post1 0 0
vpost2 post2 0 0
vpost3 post3 0 0
vtail0 tail0 0 0
vtail1 tail1 0 0
vtail2 tail2 0 {vdd}
vcm0 cm0 0 {vdd}
vcm1 cm1 0 0
ven en 0 {vdd}

* DRIVER, CHANNEL AND RECEIVER
xdata dmain dpost driver_prbs7
xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver
xchannel txp txn rxp rxn channel
rrxp rxp rxcentre 50
rrxn rxn rxcentre 50
crxp rxp 0 150f
crxn rxn 0 150f

* PORT WIRE LOADS
cwdmain dmain 0 {0.15f*cfac*wfac}
cwdpost dpost 0 {0.15f*cfac*wfac}
cwiref iref 0 {0.15f*cfac*wfac}
cwtxp txp 0 {0.15f*cfac*wfac}
cwtxn txn 0 {0.15f*cfac*wfac}

.control
set num_threads=1

* BIAS
* Supply current with static data, less the 32 main top sources.
op
let bridge = -32*@n.xdriver.xmain0.ntop[ids]
let bias = (-i(vdd) - bridge)*1e3
let bias_power = bias*v(vdd)
let main_tail = bridge*1e3
echo "main_tail_ma = $&main_tail"
echo "bias_ma = $&bias"
echo "bias_power_mw = $&bias_power"

tran 1p 10.5n
let pad = v(txp) - v(txn)
let cm = (v(txp) + v(txn))/2
let target = v(vdd)*32/64

* SWING
* The pattern starts at 2.5 ns; the PRBS7 run of seven ones ends at 10.43 ns.
meas tran pad_max max pad from=2.5n to=10.44n
meas tran pad_min min pad from=2.5n to=10.44n
meas tran pad_zero find pad at=1.9n
meas tran pad_one find pad at=10.43n
let swing_pp = (pad_max - pad_min)*1e3
let swing_settled = (pad_one - pad_zero)*1e3
echo "swing_pp_mv = $&swing_pp"
echo "swing_settled_mv = $&swing_settled"

* COMMON MODE
meas tran cm_static avg cm from=1.5n to=2n
meas tran cm_pattern avg cm from=2.5n to=10.44n
meas tran cm_high max cm from=2.5n to=10.44n
meas tran cm_low min cm from=2.5n to=10.44n
let cm_static_error = (cm_static - target[0])*1e3
let cm_pattern_error = (cm_pattern - target[0])*1e3
let cm_ripple = (cm_high - cm_low)*1e3
echo "cm_static_error_mv = $&cm_static_error"
echo "cm_pattern_error_mv = $&cm_pattern_error"
echo "cm_ripple_pp_mv = $&cm_ripple"

* SUPPLY
* Data are static before 2 ns, so the difference is the predrivers' switching.
meas tran idd_static avg i(vdd) from=1.5n to=2n
meas tran idd_pattern avg i(vdd) from=2.5n to=10.44n
let supply = -idd_pattern*1e3
let switching = (idd_static - idd_pattern)*1e3
let power = supply*v(vdd)[0]
let switching_power = switching*v(vdd)[0]
echo "supply_ma = $&supply"
echo "power_mw = $&power"
echo "switching_ma = $&switching"
echo "switching_power_mw = $&switching_power"
.endc
.end
