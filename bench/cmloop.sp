driver common-mode loop opened at the sense gates of the product netlist, on the channel

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/parts/receiver.sp

* CODE LEVELS FROM THE LOGIC
.subckt levels_reset post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/reset.sp
.ends levels_reset
.subckt levels_post15 post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/post15.sp
.ends levels_post15
xreset r_post0 r_post1 r_post2 r_post3 r_tail0 r_tail1 r_tail2 r_cm0 r_cm1 r_en levels_reset
xpost15 p_post0 p_post1 p_post2 p_post3 p_tail0 p_tail1 p_tail2 p_cm0 p_cm1 p_en levels_post15

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* CODES
* vselect picks the reset levels (0) or those after the POST write of 15 (1).
vselect select 0 0
bpost0 post0_source 0 v = v(r_post0) + (v(p_post0) - v(r_post0))*v(select)
bpost1 post1_source 0 v = v(r_post1) + (v(p_post1) - v(r_post1))*v(select)
bpost2 post2_source 0 v = v(r_post2) + (v(p_post2) - v(r_post2))*v(select)
bpost3 post3_source 0 v = v(r_post3) + (v(p_post3) - v(r_post3))*v(select)
rpost0 post0_source post0 50
rpost1 post1_source post1 50
rpost2 post2_source post2 50
rpost3 post3_source post3 50
rtail0 r_tail0 tail0 50
rtail1 r_tail1 tail1 50
rtail2 r_tail2 tail2 50
rcm0 r_cm0 cm0 50
rcm1 r_cm1 cm1 50
ren r_en en 50

* DATA
* static, dmain and dpost high
vdata data_source 0 {vdd}
rdmain data_source dmain 50
rdpost data_source dpost 50

* DRIVER, CHANNEL AND RECEIVER
xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref
+ tapp tapn sensep sensen txp txn vdd vss driver_core
xchannel txp txn rxp rxn channel
xreceiver rxp rxn rxload

* LOOP BREAK
* The inductors close the loop for the operating point and open it for AC, where
* the test signal reaches both sense gates through the capacitors.
lbreakp tapp sensep 1k
lbreakn tapn sensen 1k
cinjectp sensep inject 1
cinjectn sensen inject 1
vinject inject 0 dc 0 ac 1

* PORT WIRE LOADS
cwtapp tapp 0 {0.15f*cfac*wfac}
cwtapn tapn 0 {0.15f*cfac*wfac}
cwsensep sensep 0 {0.15f*cfac*wfac}
cwsensen sensen 0 {0.15f*cfac*wfac}
cwdmain dmain 0 {0.15f*cfac*wfac}
cwdpost dpost 0 {0.15f*cfac*wfac}
cwiref iref 0 {0.15f*cfac*wfac}
cwtxp txp 0 {0.15f*cfac*wfac}
cwtxn txn 0 {0.15f*cfac*wfac}

.options klu
.control
set num_threads=1

* The crossover reaches 112 MHz at ff_cold, so the peak above 100 MHz can be the
* crossover's own shoulder. The peak above 200 MHz reads the even-mode resonance.

* The real part of the loop at 1 kHz carries its sign, positive for negative feedback.
* The crossover is measured only where the gain falls through 0 dB within the sweep,
* because a failed meas would void the run, and a loop of the wrong sign has no crossover.

* POST CODE 0
alter vselect dc = 0
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
let loop_real = real(loop)
meas ac dc_gain0 find gain at=1k
meas ac loop_real0 find loop_real at=1k
meas ac peak_above_100m0 max gain from=100meg to=10g
meas ac peak_above_200m0 max gain from=200meg to=10g
echo "post0_loop_dc_gain_db = $&dc_gain0"
echo "post0_loop_gain_1khz = $&loop_real0"
echo "post0_loop_peak_above_100mhz_db = $&peak_above_100m0"
echo "post0_loop_peak_above_200mhz_db = $&peak_above_200m0"
let top = length(gain) - 1
if vecmax(gain) > 0 and gain[top] < 0
  meas ac crossover0 when gain=0 fall=1
  meas ac crossover_phase0 find phase when gain=0 fall=1
  let crossover = crossover0/1e6
  let margin = 180 + crossover_phase0
  echo "post0_loop_crossover_mhz = $&crossover"
  echo "post0_loop_phase_margin_deg = $&margin"
else
  echo "post code 0: the loop gain does not fall through 0 dB"
end

* POST CODE 15
alter vselect dc = 1
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
let loop_real = real(loop)
meas ac dc_gain15 find gain at=1k
meas ac loop_real15 find loop_real at=1k
meas ac peak_above_100m15 max gain from=100meg to=10g
meas ac peak_above_200m15 max gain from=200meg to=10g
echo "post15_loop_dc_gain_db = $&dc_gain15"
echo "post15_loop_gain_1khz = $&loop_real15"
echo "post15_loop_peak_above_100mhz_db = $&peak_above_100m15"
echo "post15_loop_peak_above_200mhz_db = $&peak_above_200m15"
let top = length(gain) - 1
if vecmax(gain) > 0 and gain[top] < 0
  meas ac crossover15 when gain=0 fall=1
  meas ac crossover_phase15 find phase when gain=0 fall=1
  let crossover = crossover15/1e6
  let margin = 180 + crossover_phase15
  echo "post15_loop_crossover_mhz = $&crossover"
  echo "post15_loop_phase_margin_deg = $&margin"
else
  echo "post code 15: the loop gain does not fall through 0 dB"
end
.endc
.end
