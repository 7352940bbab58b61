driver common mode at cm codes 0 and 3, static data both ways and PRBS7

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/driver_patterns.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iref bench iref 50u

* CODES: post 0, tail 4, enabled; the cm code is set below
vpost0 post0 0 0
vpost1 post1 0 0
vpost2 post2 0 0
vpost3 post3 0 0
vtail0 tail0 0 0
vtail1 tail1 0 0
vtail2 tail2 0 {vdd}
vcm0 cm0 0 0
vcm1 cm1 0 0
ven en 0 {vdd}

* DRIVER, CHANNEL AND RECEIVER
* The pattern starts low, so the operating point sees static zeros unless the
* series sources lift both data inputs to vdd.
xdata dmain_pattern dpost_pattern driver_prbs7
vflipmain dmain dmain_pattern 0
vflippost dpost dpost_pattern 0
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
op
let rail = v(vdd)
set supply = "$&rail"

* CM CODE 0
alter vcm0 dc = 0
alter vcm1 dc = 0
alter vflipmain dc = 0
alter vflippost dc = 0
op
let error = ((v(txp) + v(txn))/2 - v(vdd)*31/64)*1e3
echo "cm0_static_low_error_mv = $&error"
alter vflipmain dc = $supply
alter vflippost dc = $supply
op
let error = ((v(txp) + v(txn))/2 - v(vdd)*31/64)*1e3
echo "cm0_static_high_error_mv = $&error"
alter vflipmain dc = 0
alter vflippost dc = 0
tran 1p 6.5n
let cm = (v(txp) + v(txn))/2
meas tran cm0_average avg cm from=2.5n to=6.5n
meas tran cm0_high max cm from=2.5n to=6.5n
meas tran cm0_low min cm from=2.5n to=6.5n
let error = (cm0_average - v(vdd)[0]*31/64)*1e3
let ripple = (cm0_high - cm0_low)*1e3
echo "cm0_prbs_error_mv = $&error"
echo "cm0_prbs_ripple_pp_mv = $&ripple"

* CM CODE 3
alter vcm0 dc = $supply
alter vcm1 dc = $supply
alter vflipmain dc = 0
alter vflippost dc = 0
op
let error = ((v(txp) + v(txn))/2 - v(vdd)*34/64)*1e3
echo "cm3_static_low_error_mv = $&error"
alter vflipmain dc = $supply
alter vflippost dc = $supply
op
let error = ((v(txp) + v(txn))/2 - v(vdd)*34/64)*1e3
echo "cm3_static_high_error_mv = $&error"
alter vflipmain dc = 0
alter vflippost dc = 0
tran 1p 6.5n
let cm = (v(txp) + v(txn))/2
meas tran cm3_average avg cm from=2.5n to=6.5n
meas tran cm3_high max cm from=2.5n to=6.5n
meas tran cm3_low min cm from=2.5n to=6.5n
let error = (cm3_average - v(vdd)[0]*34/64)*1e3
let ripple = (cm3_high - cm3_low)*1e3
echo "cm3_prbs_error_mv = $&error"
echo "cm3_prbs_ripple_pp_mv = $&ripple"
.endc
.end
