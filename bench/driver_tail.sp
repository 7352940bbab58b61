driver main tail current and common mode at every tail code

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iref bench iref 50u

* CODES: post 0, cm 1, enabled; the tail code is set below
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
* Data are static, both inputs high.
vdmain dmain 0 {vdd}
vdpost dpost 0 {vdd}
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

* TAIL CODE 0
alter vtail0 dc = 0
alter vtail1 dc = 0
alter vtail2 dc = 0
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail0_main_ma = $&main_tail"
echo "tail0_pad_mv = $&pad"
echo "tail0_cm_error_mv = $&error"

* TAIL CODE 1
alter vtail0 dc = $supply
alter vtail1 dc = 0
alter vtail2 dc = 0
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail1_main_ma = $&main_tail"
echo "tail1_pad_mv = $&pad"
echo "tail1_cm_error_mv = $&error"

* TAIL CODE 2
alter vtail0 dc = 0
alter vtail1 dc = $supply
alter vtail2 dc = 0
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail2_main_ma = $&main_tail"
echo "tail2_pad_mv = $&pad"
echo "tail2_cm_error_mv = $&error"

* TAIL CODE 3
alter vtail0 dc = $supply
alter vtail1 dc = $supply
alter vtail2 dc = 0
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail3_main_ma = $&main_tail"
echo "tail3_pad_mv = $&pad"
echo "tail3_cm_error_mv = $&error"

* TAIL CODE 4
alter vtail0 dc = 0
alter vtail1 dc = 0
alter vtail2 dc = $supply
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail4_main_ma = $&main_tail"
echo "tail4_pad_mv = $&pad"
echo "tail4_cm_error_mv = $&error"

* TAIL CODE 5
alter vtail0 dc = $supply
alter vtail1 dc = 0
alter vtail2 dc = $supply
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail5_main_ma = $&main_tail"
echo "tail5_pad_mv = $&pad"
echo "tail5_cm_error_mv = $&error"

* TAIL CODE 6
alter vtail0 dc = 0
alter vtail1 dc = $supply
alter vtail2 dc = $supply
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail6_main_ma = $&main_tail"
echo "tail6_pad_mv = $&pad"
echo "tail6_cm_error_mv = $&error"

* TAIL CODE 7
alter vtail0 dc = $supply
alter vtail1 dc = $supply
alter vtail2 dc = $supply
op
let main_tail = -32*@n.xdriver.xmain0.ntop[ids]*1e3
let pad = (v(txp) - v(txn))*1e3
let error = ((v(txp) + v(txn))/2 - v(vdd)*32/64)*1e3
echo "tail7_main_ma = $&main_tail"
echo "tail7_pad_mv = $&pad"
echo "tail7_cm_error_mv = $&error"
.endc
.end
