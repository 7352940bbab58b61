driver differential return loss and pad-side capacitance, static data

.include $ROOT/spice/driver.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iref bench iref 50u

* CODES: tail 4, cm 1, enabled; the post code is set below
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

* DRIVER AND TEST CURRENT
* The bench receiver holds the common mode for the operating point and is
* lifted off for AC by the inductors, so the test current sees the driver alone.
vdmain dmain 0 {vdd}
vdpost dpost 0 {vdd}
xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver
lholdp txp rxp 1k
lholdn txn rxn 1k
rrxp rxp rxcentre 50
rrxn rxn rxcentre 50
itest txn txp dc 0 ac 1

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

* POST CODE 0
alter vpost0 dc = 0
alter vpost1 dc = 0
alter vpost2 dc = 0
alter vpost3 dc = 0
ac lin 80 0.1g 8g
let zdiff = v(txp) - v(txn)
let gamma = (zdiff - 100)/(zdiff + 100)
let loss = db(gamma)
let cside = 2*imag(1/zdiff)/(2*pi*frequency)
meas ac worst_loss0 max loss from=0.1g to=8g
meas ac loss_8g0 find loss at=8g
meas ac cside_8g0 find cside at=8g
let zreal = real(zdiff)
meas ac zreal_dc0 find zreal at=0.1g
let cside_ff = cside_8g0*1e15
echo "post0_return_loss_worst_db = $&worst_loss0"
echo "post0_return_loss_8ghz_db = $&loss_8g0"
echo "post0_pad_side_capacitance_ff = $&cside_ff"
echo "post0_differential_ohm_100mhz = $&zreal_dc0"

* POST CODE 15
alter vpost0 dc = $supply
alter vpost1 dc = $supply
alter vpost2 dc = $supply
alter vpost3 dc = $supply
ac lin 80 0.1g 8g
let zdiff = v(txp) - v(txn)
let gamma = (zdiff - 100)/(zdiff + 100)
let loss = db(gamma)
let cside = 2*imag(1/zdiff)/(2*pi*frequency)
meas ac worst_loss15 max loss from=0.1g to=8g
meas ac loss_8g15 find loss at=8g
meas ac cside_8g15 find cside at=8g
let zreal = real(zdiff)
meas ac zreal_dc15 find zreal at=0.1g
let cside_ff = cside_8g15*1e15
echo "post15_return_loss_worst_db = $&worst_loss15"
echo "post15_return_loss_8ghz_db = $&loss_8g15"
echo "post15_pad_side_capacitance_ff = $&cside_ff"
echo "post15_differential_ohm_100mhz = $&zreal_dc15"
.endc
.end
