driver common-mode loop gain, broken at the sense-pair gates, on the channel

.include $ROOT/build/bench/channel.sp

* OPEN-LOOP DRIVER
* A copy of the driver level whose taps and CMFB sense gates are pins, so that
* the loop can be broken between them. Keep it in step with spice/driver.sp.
.subckt driver_open tapp tapn senseplus senseminus dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss

* PREDRIVERS
* The four main predrivers share their outputs, one for every 8 units. The four post
* predrivers share theirs too, one for every 4 units, so that every post group switches
* on the same edge whatever its size.
xpremain0 dmain mainp mainn vdd vss predriver
xpremain1 dmain mainp mainn vdd vss predriver
xpremain2 dmain mainp mainn vdd vss predriver
xpremain3 dmain mainp mainn vdd vss predriver
xprepost0 dpost postp postn vdd vss predriver
xprepost1 dpost postp postn vdd vss predriver
xprepost2 dpost postp postn vdd vss predriver
xprepost3 dpost postp postn vdd vss predriver

* MAIN TAP
xmain0 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain1 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain2 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain3 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain4 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain5 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain6 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain7 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain8 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain9 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain10 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain11 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain12 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain13 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain14 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain15 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain16 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain17 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain18 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain19 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain20 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain21 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain22 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain23 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain24 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain25 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain26 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain27 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain28 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain29 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain30 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain31 mainp mainn txp txn pmain nmain vdd vss bridge_unit

* POST TAP
* The post tap is driven inverted, so its true and complement inputs are swapped.
xpost0_0 postn postp txp txn ppost0 npost0 vdd vss bridge_unit
xpost1_0 postn postp txp txn ppost1 npost1 vdd vss bridge_unit
xpost1_1 postn postp txp txn ppost1 npost1 vdd vss bridge_unit
xpost2_0 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost2_1 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost2_2 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost2_3 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost3_0 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_1 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_2 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_3 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_4 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_5 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_6 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_7 postn postp txp txn ppost3 npost3 vdd vss bridge_unit

* BIAS AND COMMON MODE
xtail iref tail0 tail1 tail2 en post0 post1 post2 post3 nmain npost0 npost1 npost2 npost3
+ post0_n post1_n post2_n post3_n vdd vss tail_dac
xcmfb senseplus senseminus vref nmain en post0 post1 post2 post3 post0_n post1_n post2_n post3_n
+ pmain ppost0 ppost1 ppost2 ppost3 vdd vss cmfb
xcmref cm0 cm1 vref vdd vss cm_ref

* TERMINATION AND PADS
xterm txp txn tapp tapn centre vss termination
xpadp txp vss pad
xpadn txn vss pad

* WIRE LOADS
cw1 mainp 0 {0.15f*cfac*wfac}
cw2 mainn 0 {0.15f*cfac*wfac}
cw3 postp 0 {0.15f*cfac*wfac}
cw4 postn 0 {0.15f*cfac*wfac}
cw11 pmain 0 {0.15f*cfac*wfac}
cw12 nmain 0 {0.15f*cfac*wfac}
cw13 ppost0 0 {0.15f*cfac*wfac}
cw14 ppost1 0 {0.15f*cfac*wfac}
cw15 ppost2 0 {0.15f*cfac*wfac}
cw16 ppost3 0 {0.15f*cfac*wfac}
cw17 npost0 0 {0.15f*cfac*wfac}
cw18 npost1 0 {0.15f*cfac*wfac}
cw19 npost2 0 {0.15f*cfac*wfac}
cw20 npost3 0 {0.15f*cfac*wfac}
cw21 post0_n 0 {0.15f*cfac*wfac}
cw22 post1_n 0 {0.15f*cfac*wfac}
cw23 post2_n 0 {0.15f*cfac*wfac}
cw24 post3_n 0 {0.15f*cfac*wfac}
cw25 vref 0 {0.15f*cfac*wfac}
cw26 centre 0 {0.15f*cfac*wfac}
.ends driver_open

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
* Data are static, dmain and dpost high.
vdmain dmain 0 {vdd}
vdpost dpost 0 {vdd}
xdriver tapp tapn senseplus senseminus dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref
+ txp txn vdd vss driver_open
xchannel txp txn rxp rxn channel
rrxp rxp rxcentre 50
rrxn rxn rxcentre 50
crxp rxp 0 150f
crxn rxn 0 150f

* LOOP BREAK
* The inductors close the loop for the operating point and open it for AC, where
* the test signal reaches both sense gates through the capacitors.
lbreakp tapp senseplus 1k
lbreakn tapn senseminus 1k
cinjectp senseplus inject 1
cinjectn senseminus inject 1
vinject inject 0 dc 0 ac 1

* PORT WIRE LOADS
cwtapp tapp 0 {0.15f*cfac*wfac}
cwtapn tapn 0 {0.15f*cfac*wfac}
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
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
meas ac dc_gain0 find gain at=1k
meas ac crossover0 when gain=0 fall=1
meas ac crossover_phase0 find phase when gain=0 fall=1
meas ac peak_above_100m0 max gain from=100meg to=10g
let crossover = crossover0/1e6
let margin = 180 + crossover_phase0
echo "post0_loop_dc_gain_db = $&dc_gain0"
echo "post0_loop_crossover_mhz = $&crossover"
echo "post0_loop_phase_margin_deg = $&margin"
echo "post0_loop_peak_above_100mhz_db = $&peak_above_100m0"

* POST CODE 15
alter vpost0 dc = $supply
alter vpost1 dc = $supply
alter vpost2 dc = $supply
alter vpost3 dc = $supply
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
meas ac dc_gain15 find gain at=1k
meas ac crossover15 when gain=0 fall=1
meas ac crossover_phase15 find phase when gain=0 fall=1
meas ac peak_above_100m15 max gain from=100meg to=10g
let crossover = crossover15/1e6
let margin = 180 + crossover_phase15
echo "post15_loop_dc_gain_db = $&dc_gain15"
echo "post15_loop_crossover_mhz = $&crossover"
echo "post15_loop_phase_margin_deg = $&margin"
echo "post15_loop_peak_above_100mhz_db = $&peak_above_100m15"
.endc
.end
