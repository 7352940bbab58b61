driver common-mode loop opened at the sense gates of the product netlist, on the channel

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/parts/receiver.sp

* CODE LEVELS FROM THE LOGIC
.subckt levels_reset pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/reset.sp
.ends levels_reset
.subckt levels_post15 pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/post15.sp
.ends levels_post15
.subckt levels_full pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/full.sp
.ends levels_full
xreset r_pre0 r_pre1 r_pre2 r_post0 r_post1 r_post2 r_post3 r_post4 r_tail0 r_tail1 r_tail2 r_cm0 r_cm1 r_en levels_reset
xpost15 p_pre0 p_pre1 p_pre2 p_post0 p_post1 p_post2 p_post3 p_post4 p_tail0 p_tail1 p_tail2 p_cm0 p_cm1 p_en levels_post15
xfull f_pre0 f_pre1 f_pre2 f_post0 f_post1 f_post2 f_post3 f_post4 f_tail0 f_tail1 f_tail2 f_cm0 f_cm1 f_en levels_full

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* CODES
* vpost15 and vfull pick the levels after the write of P = 15 or of the full codes;
* with both at 0 the pins carry the reset levels.
vpost15 select_post15 0 0
vfull select_full 0 0
bpre0 pre0_source 0 v = v(r_pre0) + (v(p_pre0) - v(r_pre0))*v(select_post15) + (v(f_pre0) - v(r_pre0))*v(select_full)
rpre0 pre0_source pre0 50
bpre1 pre1_source 0 v = v(r_pre1) + (v(p_pre1) - v(r_pre1))*v(select_post15) + (v(f_pre1) - v(r_pre1))*v(select_full)
rpre1 pre1_source pre1 50
bpre2 pre2_source 0 v = v(r_pre2) + (v(p_pre2) - v(r_pre2))*v(select_post15) + (v(f_pre2) - v(r_pre2))*v(select_full)
rpre2 pre2_source pre2 50
bpost0 post0_source 0 v = v(r_post0) + (v(p_post0) - v(r_post0))*v(select_post15) + (v(f_post0) - v(r_post0))*v(select_full)
rpost0 post0_source post0 50
bpost1 post1_source 0 v = v(r_post1) + (v(p_post1) - v(r_post1))*v(select_post15) + (v(f_post1) - v(r_post1))*v(select_full)
rpost1 post1_source post1 50
bpost2 post2_source 0 v = v(r_post2) + (v(p_post2) - v(r_post2))*v(select_post15) + (v(f_post2) - v(r_post2))*v(select_full)
rpost2 post2_source post2 50
bpost3 post3_source 0 v = v(r_post3) + (v(p_post3) - v(r_post3))*v(select_post15) + (v(f_post3) - v(r_post3))*v(select_full)
rpost3 post3_source post3 50
bpost4 post4_source 0 v = v(r_post4) + (v(p_post4) - v(r_post4))*v(select_post15) + (v(f_post4) - v(r_post4))*v(select_full)
rpost4 post4_source post4 50
btail0 tail0_source 0 v = v(r_tail0) + (v(p_tail0) - v(r_tail0))*v(select_post15) + (v(f_tail0) - v(r_tail0))*v(select_full)
rtail0 tail0_source tail0 50
btail1 tail1_source 0 v = v(r_tail1) + (v(p_tail1) - v(r_tail1))*v(select_post15) + (v(f_tail1) - v(r_tail1))*v(select_full)
rtail1 tail1_source tail1 50
btail2 tail2_source 0 v = v(r_tail2) + (v(p_tail2) - v(r_tail2))*v(select_post15) + (v(f_tail2) - v(r_tail2))*v(select_full)
rtail2 tail2_source tail2 50
bcm0 cm0_source 0 v = v(r_cm0) + (v(p_cm0) - v(r_cm0))*v(select_post15) + (v(f_cm0) - v(r_cm0))*v(select_full)
rcm0 cm0_source cm0 50
bcm1 cm1_source 0 v = v(r_cm1) + (v(p_cm1) - v(r_cm1))*v(select_post15) + (v(f_cm1) - v(r_cm1))*v(select_full)
rcm1 cm1_source cm1 50
ben en_source 0 v = v(r_en) + (v(p_en) - v(r_en))*v(select_post15) + (v(f_en) - v(r_en))*v(select_full)
ren en_source en 50

* DATA
* static, every data input high
vdata data_source 0 {vdd}
rdpre data_source dpre 50
rdmain data_source dmain 50
rdpost data_source dpost 50

* DRIVER, CHANNEL AND RECEIVER
xdriver dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en iref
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
cwdpre dpre 0 {0.15f*cfac*wfac}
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

* RESET CODES, P = 0
alter vpost15 dc = 0
alter vfull dc = 0
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
let loop_real = real(loop)
meas ac dc_gain_post0 find gain at=1k
meas ac loop_real_post0 find loop_real at=1k
meas ac peak_above_100m_post0 max gain from=100meg to=10g
meas ac peak_above_200m_post0 max gain from=200meg to=10g
echo "post0_loop_dc_gain_db = $&dc_gain_post0"
echo "post0_loop_gain_1khz = $&loop_real_post0"
echo "post0_loop_peak_above_100mhz_db = $&peak_above_100m_post0"
echo "post0_loop_peak_above_200mhz_db = $&peak_above_200m_post0"
let top = length(gain) - 1
if vecmax(gain) > 0 and gain[top] < 0
  meas ac crossover_post0 when gain=0 fall=1
  meas ac crossover_phase_post0 find phase when gain=0 fall=1
  let crossover = crossover_post0/1e6
  let margin = 180 + crossover_phase_post0
  echo "post0_loop_crossover_mhz = $&crossover"
  echo "post0_loop_phase_margin_deg = $&margin"
else
  echo "post0: the loop gain does not fall through 0 dB"
end

* P = 15, TAIL CODE 4
alter vpost15 dc = 1
alter vfull dc = 0
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
let loop_real = real(loop)
meas ac dc_gain_post15 find gain at=1k
meas ac loop_real_post15 find loop_real at=1k
meas ac peak_above_100m_post15 max gain from=100meg to=10g
meas ac peak_above_200m_post15 max gain from=200meg to=10g
echo "post15_loop_dc_gain_db = $&dc_gain_post15"
echo "post15_loop_gain_1khz = $&loop_real_post15"
echo "post15_loop_peak_above_100mhz_db = $&peak_above_100m_post15"
echo "post15_loop_peak_above_200mhz_db = $&peak_above_200m_post15"
let top = length(gain) - 1
if vecmax(gain) > 0 and gain[top] < 0
  meas ac crossover_post15 when gain=0 fall=1
  meas ac crossover_phase_post15 find phase when gain=0 fall=1
  let crossover = crossover_post15/1e6
  let margin = 180 + crossover_phase_post15
  echo "post15_loop_crossover_mhz = $&crossover"
  echo "post15_loop_phase_margin_deg = $&margin"
else
  echo "post15: the loop gain does not fall through 0 dB"
end

* FULL CODES, Q = 7, P = 19, TAIL CODE 2
alter vpost15 dc = 0
alter vfull dc = 1
ac dec 40 1k 10g
let loop = -(v(tapp) + v(tapn))/2/v(inject)
let gain = db(loop)
let phase = cph(loop)*180/pi
let loop_real = real(loop)
meas ac dc_gain_full find gain at=1k
meas ac loop_real_full find loop_real at=1k
meas ac peak_above_100m_full max gain from=100meg to=10g
meas ac peak_above_200m_full max gain from=200meg to=10g
echo "full_loop_dc_gain_db = $&dc_gain_full"
echo "full_loop_gain_1khz = $&loop_real_full"
echo "full_loop_peak_above_100mhz_db = $&peak_above_100m_full"
echo "full_loop_peak_above_200mhz_db = $&peak_above_200m_full"
let top = length(gain) - 1
if vecmax(gain) > 0 and gain[top] < 0
  meas ac crossover_full when gain=0 fall=1
  meas ac crossover_phase_full find phase when gain=0 fall=1
  let crossover = crossover_full/1e6
  let margin = 180 + crossover_phase_full
  echo "full_loop_crossover_mhz = $&crossover"
  echo "full_loop_phase_margin_deg = $&margin"
else
  echo "full: the loop gain does not fall through 0 dB"
end

.endc
.end
