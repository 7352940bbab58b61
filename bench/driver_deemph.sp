driver de-emphasis with a 0011 pattern, and source headroom at P = 15

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/driver_patterns.sp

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

* DRIVER, CHANNEL AND RECEIVER
xdata dmain dpost driver_0011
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
save all @n.xdriver.xmain0.ntop[vdssat] @n.xdriver.xmain0.nbot[vdssat]
+ @n.xdriver.xpost3_0.ntop[vdssat] @n.xdriver.xpost3_0.nbot[vdssat]

* The pattern is 0011 from 2.5 ns, so the eighth rising pad crossing falls near
* 4.4 ns. Levels are read three quarters of a UI after each crossing.

* POST CODE 4
alter vpost0 dc = 0
alter vpost1 dc = 0
alter vpost2 dc = $supply
alter vpost3 dc = 0
tran 1p 4.8n
let pad = v(txp) - v(txn)
meas tran cross4 when pad=0 rise=8
meas tran first_high4 find pad at={cross4 + 47p}
meas tran second_high4 find pad at={cross4 + 109p}
meas tran first_low4 find pad at={cross4 + 172p}
meas tran second_low4 find pad at={cross4 + 234p}
let transition = (first_high4 - first_low4)*1e3
let repeat = (second_high4 - second_low4)*1e3
let deemphasis = 20*log10(transition/repeat)
let ideal = 20*log10(36/28)
echo "post4_transition_mvpp = $&transition"
echo "post4_repeat_mvpp = $&repeat"
echo "post4_deemphasis_db = $&deemphasis"
echo "post4_ideal_db = $&ideal"

* POST CODE 8
alter vpost0 dc = 0
alter vpost1 dc = 0
alter vpost2 dc = 0
alter vpost3 dc = $supply
tran 1p 4.8n
let pad = v(txp) - v(txn)
meas tran cross8 when pad=0 rise=8
meas tran first_high8 find pad at={cross8 + 47p}
meas tran second_high8 find pad at={cross8 + 109p}
meas tran first_low8 find pad at={cross8 + 172p}
meas tran second_low8 find pad at={cross8 + 234p}
let transition = (first_high8 - first_low8)*1e3
let repeat = (second_high8 - second_low8)*1e3
let deemphasis = 20*log10(transition/repeat)
let ideal = 20*log10(40/24)
echo "post8_transition_mvpp = $&transition"
echo "post8_repeat_mvpp = $&repeat"
echo "post8_deemphasis_db = $&deemphasis"
echo "post8_ideal_db = $&ideal"

* POST CODE 12
alter vpost0 dc = 0
alter vpost1 dc = 0
alter vpost2 dc = $supply
alter vpost3 dc = $supply
tran 1p 4.8n
let pad = v(txp) - v(txn)
meas tran cross12 when pad=0 rise=8
meas tran first_high12 find pad at={cross12 + 47p}
meas tran second_high12 find pad at={cross12 + 109p}
meas tran first_low12 find pad at={cross12 + 172p}
meas tran second_low12 find pad at={cross12 + 234p}
let transition = (first_high12 - first_low12)*1e3
let repeat = (second_high12 - second_low12)*1e3
let deemphasis = 20*log10(transition/repeat)
let ideal = 20*log10(44/20)
echo "post12_transition_mvpp = $&transition"
echo "post12_repeat_mvpp = $&repeat"
echo "post12_deemphasis_db = $&deemphasis"
echo "post12_ideal_db = $&ideal"

* POST CODE 15
alter vpost0 dc = $supply
alter vpost1 dc = $supply
alter vpost2 dc = $supply
alter vpost3 dc = $supply
tran 1p 4.8n
let pad = v(txp) - v(txn)
meas tran cross15 when pad=0 rise=8
meas tran first_high15 find pad at={cross15 + 47p}
meas tran second_high15 find pad at={cross15 + 109p}
meas tran first_low15 find pad at={cross15 + 172p}
meas tran second_low15 find pad at={cross15 + 234p}
let transition = (first_high15 - first_low15)*1e3
let repeat = (second_high15 - second_low15)*1e3
let deemphasis = 20*log10(transition/repeat)
let ideal = 20*log10(47/17)
echo "post15_transition_mvpp = $&transition"
echo "post15_repeat_mvpp = $&repeat"
echo "post15_deemphasis_db = $&deemphasis"
echo "post15_ideal_db = $&ideal"

* SOURCE HEADROOM AT P = 15
* Read at the transition bit, txp high, where each pad is furthest from the
* common mode. The stack is the source Vdsat plus the switch drop.
let peak = cross15 + 47p
let main_top_vds = v(vdd) - v(xdriver.xmain0.top)
let main_bottom_vds = v(xdriver.xmain0.bottom)
let post_top_vds = v(vdd) - v(xdriver.xpost3_0.top)
let post_bottom_vds = v(xdriver.xpost3_0.bottom)
let top_switch = v(xdriver.xmain0.top) - v(txp)
let bottom_switch = v(txn) - v(xdriver.xmain0.bottom)
meas tran main_top_vds_peak find main_top_vds at=$&peak
meas tran main_bottom_vds_peak find main_bottom_vds at=$&peak
meas tran post_top_vds_peak find post_top_vds at=$&peak
meas tran post_bottom_vds_peak find post_bottom_vds at=$&peak
meas tran main_top_vdsat_peak find @n.xdriver.xmain0.ntop[vdssat] at=$&peak
meas tran main_bottom_vdsat_peak find @n.xdriver.xmain0.nbot[vdssat] at=$&peak
meas tran post_top_vdsat_peak find @n.xdriver.xpost3_0.ntop[vdssat] at=$&peak
meas tran post_bottom_vdsat_peak find @n.xdriver.xpost3_0.nbot[vdssat] at=$&peak
meas tran top_switch_peak find top_switch at=$&peak
meas tran bottom_switch_peak find bottom_switch at=$&peak
let main_top_vds_mv = main_top_vds_peak*1e3
let main_top_vdsat_mv = main_top_vdsat_peak*1e3
let main_bottom_vds_mv = main_bottom_vds_peak*1e3
let main_bottom_vdsat_mv = main_bottom_vdsat_peak*1e3
let post_top_vds_mv = post_top_vds_peak*1e3
let post_top_vdsat_mv = post_top_vdsat_peak*1e3
let post_bottom_vds_mv = post_bottom_vds_peak*1e3
let post_bottom_vdsat_mv = post_bottom_vdsat_peak*1e3
let top_stack_mv = (main_top_vdsat_peak + top_switch_peak)*1e3
let bottom_stack_mv = (main_bottom_vdsat_peak + bottom_switch_peak)*1e3
echo "p15_main_top_vds_mv = $&main_top_vds_mv"
echo "p15_main_top_vdsat_mv = $&main_top_vdsat_mv"
echo "p15_main_bottom_vds_mv = $&main_bottom_vds_mv"
echo "p15_main_bottom_vdsat_mv = $&main_bottom_vdsat_mv"
echo "p15_post_top_vds_mv = $&post_top_vds_mv"
echo "p15_post_top_vdsat_mv = $&post_top_vdsat_mv"
echo "p15_post_bottom_vds_mv = $&post_bottom_vds_mv"
echo "p15_post_bottom_vdsat_mv = $&post_bottom_vdsat_mv"
echo "p15_top_stack_needed_mv = $&top_stack_mv"
echo "p15_bottom_stack_needed_mv = $&bottom_stack_mv"
.endc
.end
