serializer bench: bit order, stage margins and tap skew at 16 Gb/s

.include $ROOT/spice/interface.sp
.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/serializer.sp

* The bench clocks rise through mid-rail together at t0 and every 125 ps after it. Each word
* changes at the d pins a delay launch after its clk2p edge. Its nominal lies in the middle of
* the interface budget's window: the slow edges at the low supply, the fast ones at the high
* supply and the middle of the two at tt, as in the first-stage bench.
* The 4 and 8 GHz clocks start one 4 GHz period late (idle), so that most shifts keep a positive
* delay. A larger shift earlier gives a negative delay, which only moves the periodic clock.
.param edge_early = {vdd < 0.68 ? d_early_slow : vdd > 0.72 ? d_early_fast : 0.5*(d_early_slow + d_early_fast)}
.param edge_late = {vdd < 0.68 ? d_late_slow : vdd > 0.72 ? d_late_fast : 0.5*(d_late_slow + d_late_fast)}
.param lead=94p
.param t0=100p
.param launch={0.5*(edge_early + edge_late)}
.param idle=250p
.param shift4=0
.param shift8=0

* BUDGET EDGES FOR THE CONTROL BLOCK, IN NS
Vedge_early edge_early_ns 0 {1e9*edge_early}
Vedge_late edge_late_ns 0 {1e9*edge_late}

* SUPPLIES
* The supplies ramp up over the first 50 ps, because the operating point with the predrivers
* and their bridge units failed at ss_cold. The clocks settle every latch before word 1.
Vclock vdd_clock 0 pwl(0 0 50p {vdd})
Vserial vdd_serial 0 pwl(0 0 50p {vdd})
Vpre vdd_pre 0 pwl(0 0 50p {vdd})
Vreplica vdd_replica 0 pwl(0 0 50p {vdd})

* BENCH CLOCKS, 6 PS OF UI MISMATCH ON 8 GHZ
Vclk8p src8p 0 pulse(0 {vdd} {lead+idle+shift8} 12p 12p 53.5p 125p)
Vclk8n src8n 0 pulse({vdd} 0 {lead+idle+shift8} 12p 12p 53.5p 125p)
Vclk4p src4p 0 pulse(0 {vdd} {lead+idle+shift4} 12p 12p 113p 250p)
Vclk4n src4n 0 pulse({vdd} 0 {lead+idle+shift4} 12p 12p 113p 250p)
Vclk2p src2p 0 pulse(0 {vdd} {lead} 12p 12p 238p 500p)
Vclk2n src2n 0 pulse({vdd} 0 {lead} 12p 12p 238p 500p)
Rclk8p src8p clk8p 50
Rclk8n src8n clk8n 50
Rclk4p src4p clk4p 50
Rclk4n src4n clk4n 50
Rclk2p src2p clk2p 50
Rclk2n src2n clk2n 50

* DCC CODE 108 FROM THE LOGIC, THE DCC BENCH'S CODE AT TT
.include $ROOT/build/codes/dcc108.sp

* DATA, SIX WORDS OF PRBS7 WITH EVERY BIT POSITION CHANGING
Vd0 srcd0 0 pwl(0 0
+ {t0+500p+launch-6p} 0 {t0+500p+launch+6p} {vdd})
Vd1 srcd1 0 pwl(0 0
+ {t0+1000p+launch-6p} 0 {t0+1000p+launch+6p} {vdd}
+ {t0+1500p+launch-6p} {vdd} {t0+1500p+launch+6p} 0
+ {t0+2500p+launch-6p} 0 {t0+2500p+launch+6p} {vdd})
Vd2 srcd2 0 pwl(0 {vdd}
+ {t0+1000p+launch-6p} {vdd} {t0+1000p+launch+6p} 0
+ {t0+1500p+launch-6p} 0 {t0+1500p+launch+6p} {vdd})
Vd3 srcd3 0 pwl(0 {vdd}
+ {t0+500p+launch-6p} {vdd} {t0+500p+launch+6p} 0
+ {t0+1500p+launch-6p} 0 {t0+1500p+launch+6p} {vdd}
+ {t0+2000p+launch-6p} {vdd} {t0+2000p+launch+6p} 0
+ {t0+2500p+launch-6p} 0 {t0+2500p+launch+6p} {vdd})
Vd4 srcd4 0 pwl(0 0
+ {t0+1000p+launch-6p} 0 {t0+1000p+launch+6p} {vdd}
+ {t0+1500p+launch-6p} {vdd} {t0+1500p+launch+6p} 0
+ {t0+2000p+launch-6p} 0 {t0+2000p+launch+6p} {vdd}
+ {t0+2500p+launch-6p} {vdd} {t0+2500p+launch+6p} 0)
Vd5 srcd5 0 pwl(0 0
+ {t0+2500p+launch-6p} 0 {t0+2500p+launch+6p} {vdd})
Vd6 srcd6 0 pwl(0 0
+ {t0+500p+launch-6p} 0 {t0+500p+launch+6p} {vdd}
+ {t0+1000p+launch-6p} {vdd} {t0+1000p+launch+6p} 0
+ {t0+1500p+launch-6p} 0 {t0+1500p+launch+6p} {vdd}
+ {t0+2000p+launch-6p} {vdd} {t0+2000p+launch+6p} 0)
Vd7 srcd7 0 pwl(0 0
+ {t0+500p+launch-6p} 0 {t0+500p+launch+6p} {vdd}
+ {t0+1000p+launch-6p} {vdd} {t0+1000p+launch+6p} 0
+ {t0+1500p+launch-6p} 0 {t0+1500p+launch+6p} {vdd}
+ {t0+2500p+launch-6p} {vdd} {t0+2500p+launch+6p} 0)
Rd0 srcd0 d0 50
Rd1 srcd1 d1 50
Rd2 srcd2 d2 50
Rd3 srcd3 d3 50
Rd4 srcd4 d4 50
Rd5 srcd5 d5 50
Rd6 srcd6 d6 50
Rd7 srcd7 d7 50

* CLOCK PATH AND SERIALIZER
Xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd_clock 0 clockpath
Xserial d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost vdd_serial 0 serializer

* PREDRIVERS AND THEIR BRIDGE UNITS
* The predrivers of driver_core, merged with m (two pre, four main, five post), load the
* serializer with every group on. Their switches sit between full-rail bias and the receiver,
* without the channel or the CM loop, because only the gate edges are read here.
Xprepre dpre en prep_pgate pren_pgate prep_ngate pren_ngate vdd_pre 0 predriver m=2
Xpremain dmain en mainp_pgate mainn_pgate mainp_ngate mainn_ngate vdd_pre 0 predriver m=4
Xprepost dpost en postp_pgate postn_pgate postp_ngate postn_ngate vdd_pre 0 predriver m=5
Xunitpre pren_pgate prep_pgate pren_ngate prep_ngate txp txn 0 vdd_pre vdd_pre 0 bridge_unit m=7
Xunitmain mainp_pgate mainn_pgate mainp_ngate mainn_ngate txp txn 0 vdd_pre vdd_pre 0 bridge_unit m=32
Xunitpost postn_pgate postp_pgate postn_ngate postp_ngate txp txn 0 vdd_pre vdd_pre 0 bridge_unit m=19
.include $ROOT/bench/parts/receiver.sp
Xreceiver txp txn rxload

* LATE-MUX REPLICA
* A copy of the 8 GHz mux takes two bench bit streams, each changing its own delay after every
* ck8 edge, as a latch pair's output does: rep_delay_a on its a input, as the main mux takes
* odd_late and the post mux even_late, and rep_delay_b on its b input, as the post mux takes
* odd_late. It takes the bench clock sources through 50 ohm of its own and has its own clock
* path and supply, so it loads no net of the serializer and the power figures leave it out.
* Its ck8 carries the serializer's load (two pairs and three muxes), so its edges match ck8.
* The a bits are 1 0 1 1 0 0 1 0 at the edges from rep_edge on, and a starts low. The b bits
* are their complement.
.param rep_edge=1.1n
.param rep_delay_a=40p
.param rep_delay_b=40p
Vrepa srcrepa 0 pwl(0 0
+ {rep_edge-125p+rep_delay_a-6p} 0 {rep_edge-125p+rep_delay_a+6p} {vdd}
+ {rep_edge+rep_delay_a-6p} {vdd} {rep_edge+rep_delay_a+6p} 0
+ {rep_edge+125p+rep_delay_a-6p} 0 {rep_edge+125p+rep_delay_a+6p} {vdd}
+ {rep_edge+375p+rep_delay_a-6p} {vdd} {rep_edge+375p+rep_delay_a+6p} 0
+ {rep_edge+625p+rep_delay_a-6p} 0 {rep_edge+625p+rep_delay_a+6p} {vdd}
+ {rep_edge+750p+rep_delay_a-6p} {vdd} {rep_edge+750p+rep_delay_a+6p} 0)
Vrepb srcrepb 0 pwl(0 {vdd}
+ {rep_edge-125p+rep_delay_b-6p} {vdd} {rep_edge-125p+rep_delay_b+6p} 0
+ {rep_edge+rep_delay_b-6p} 0 {rep_edge+rep_delay_b+6p} {vdd}
+ {rep_edge+125p+rep_delay_b-6p} {vdd} {rep_edge+125p+rep_delay_b+6p} 0
+ {rep_edge+375p+rep_delay_b-6p} 0 {rep_edge+375p+rep_delay_b+6p} {vdd}
+ {rep_edge+625p+rep_delay_b-6p} {vdd} {rep_edge+625p+rep_delay_b+6p} 0
+ {rep_edge+750p+rep_delay_b-6p} 0 {rep_edge+750p+rep_delay_b+6p} {vdd})
Rrepa srcrepa drepa 50
Rrepb srcrepb drepb 50
Rrep8p src8p rep8p 50
Rrep8n src8n rep8n 50
Rrep4p src4p rep4p 50
Rrep4n src4n rep4n 50
Rrep2p src2p rep2p 50
Rrep2n src2n rep2n 50
Xrepclock rep8p rep8n rep4p rep4n rep2p rep2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ repck8 repck8b repck4 repck4b repck2 repck2b repclk2out vdd_replica 0 clockpath
Xrepmux drepa drepb repck8 repck8b drep_out vdd_replica 0 latch_mux_hs
Xrepload1 0 0 repck8 repck8b drep_load1 vdd_replica 0 latch_mux_hs
Xrepload2 0 0 repck8 repck8b drep_load2 vdd_replica 0 latch_mux_hs
Xreppair1 0 repck8 repck8b drep_late1 vdd_replica 0 latch_pair
Xreppair2 0 repck8 repck8b drep_late2 vdd_replica 0 latch_pair
Xreppre drep_out en repp_pgate repn_pgate repp_ngate repn_ngate vdd_replica 0 predriver m=5
Xrepunit repp_pgate repn_pgate repp_ngate repn_ngate reptxp reptxn 0 vdd_replica vdd_replica 0 bridge_unit m=19
Xrepreceiver reptxp reptxn rxload
Cw36 drepa 0 {0.15f*cfac*wfac}
Cw37 drepb 0 {0.15f*cfac*wfac}
Cw38 drep_out 0 {0.15f*cfac*wfac}
Cw39 drep_load1 0 {0.15f*cfac*wfac}
Cw40 drep_load2 0 {0.15f*cfac*wfac}
Cw41 drep_late1 0 {0.15f*cfac*wfac}
Cw42 drep_late2 0 {0.15f*cfac*wfac}
Cw43 repck8 0 {0.15f*cfac*wfac}
Cw44 repck8b 0 {0.15f*cfac*wfac}
Cw45 repp_pgate 0 {0.15f*cfac*wfac}
Cw46 repn_pgate 0 {0.15f*cfac*wfac}
Cw47 repp_ngate 0 {0.15f*cfac*wfac}
Cw48 repn_ngate 0 {0.15f*cfac*wfac}

* LOADS: THE LOGIC CLOCK PIN AND ITS WIRE, FROM THE BUDGET
Cclk2out clk2out 0 {clk2out_load}

* WIRE LOADS
Cw1 ck8 0 {0.15f*cfac*wfac}
Cw2 ck8b 0 {0.15f*cfac*wfac}
Cw3 ck4 0 {0.15f*cfac*wfac}
Cw4 ck4b 0 {0.15f*cfac*wfac}
Cw5 ck2 0 {0.15f*cfac*wfac}
Cw6 ck2b 0 {0.15f*cfac*wfac}
Cw7 clk2out 0 {0.15f*cfac*wfac}
Cw8 dmain 0 {0.15f*cfac*wfac}
Cw9 dpost 0 {0.15f*cfac*wfac}
Cw26 dpre 0 {0.15f*cfac*wfac}
Cw10 d0 0 {0.15f*cfac*wfac}
Cw11 d1 0 {0.15f*cfac*wfac}
Cw12 d2 0 {0.15f*cfac*wfac}
Cw13 d3 0 {0.15f*cfac*wfac}
Cw14 d4 0 {0.15f*cfac*wfac}
Cw15 d5 0 {0.15f*cfac*wfac}
Cw16 d6 0 {0.15f*cfac*wfac}
Cw17 d7 0 {0.15f*cfac*wfac}
Cw18 mainp_pgate 0 {0.15f*cfac*wfac}
Cw19 mainn_pgate 0 {0.15f*cfac*wfac}
Cw20 mainp_ngate 0 {0.15f*cfac*wfac}
Cw21 mainn_ngate 0 {0.15f*cfac*wfac}
Cw22 postp_pgate 0 {0.15f*cfac*wfac}
Cw23 postn_pgate 0 {0.15f*cfac*wfac}
Cw24 postp_ngate 0 {0.15f*cfac*wfac}
Cw25 postn_ngate 0 {0.15f*cfac*wfac}
Cw27 prep_pgate 0 {0.15f*cfac*wfac}
Cw28 pren_pgate 0 {0.15f*cfac*wfac}
Cw29 prep_ngate 0 {0.15f*cfac*wfac}
Cw30 pren_ngate 0 {0.15f*cfac*wfac}

.control
set num_threads=1

* Words 1 to 4 in the order they must leave dpre, d0 first. dmain sends them one UI later and
* dpost two.
compose expect values 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1
let nbits = length(expect)
let nominal = 0
let edge_early = 0
let edge_late = 0
let failures = 0
let finished = 0

* BISECTION BRACKETS
* The first stage's brackets are set from the nominal launch after run 0, 400 ps either side.
* Runs 1 to 4 bisect the setup side of every stage at once: a later launch for the first stage,
* an earlier 4 GHz clock, and an earlier 8 GHz clock against the 4 GHz one. Runs 5 to 8 bisect
* the hold side the other way. Each stage is judged on its own outputs against its own inputs in
* the same run, so a stage that fails upstream does not count against the next one.
* The three 8 GHz muxes, with the latch pairs ahead of the main and post muxes, share one
* bracket: a trial passes only when dpre, dmain and dpost are all right, so the figure is the
* worst of the three, and the errors of each at the last failing trial show which one set it.
* Trials of their own would double the runs. The pairs' timing into the muxes that follow
* them is the replica's part (below), since it does not move with ck8.
* The 8 GHz brackets span 100 ps, not the 125 ps bit, so that 25 ps (20 % of the bit) lies on
* the bisection grid and the 6.25 ps steps decide that limit without extra runs.
let trial_launch = 0
let launch_pass = 0
let launch_fail = 0
let early_pass = 0
let early_fail = 0
let s4_setup_pass = 0
let s4_setup_fail = -200p
let s4_hold_pass = 0
let s4_hold_fail = 200p
let s8_setup_pass = 0
let s8_setup_fail = -100p
let s8_hold_pass = 0
let s8_hold_fail = 100p
let setup_bound_pre = -1
let setup_bound_main = -1
let setup_bound_post = -1
let hold_bound_pre = -1
let hold_bound_main = -1
let hold_bound_post = -1
let first2 = -1
let first4 = -1
let first8 = -1

* The replica's changes after its edge: runs 1 to 4 bisect the latest that each input still
* takes and runs 5 to 8 the earliest. rep_first is its first ck8 edge after 1 ns in run 0.
compose rep_bits values 1 0 1 1 0 0 1 0
let rep_a_late_pass = 60p
let rep_a_late_fail = 125p
let rep_a_early_pass = 60p
let rep_a_early_fail = -30p
let rep_b_late_pass = 60p
let rep_b_late_fail = 125p
let rep_b_early_pass = 60p
let rep_b_early_fail = -30p
let rep_first = -1
let rep_at = 0
let trial_a = 0
let trial_b = 0
let rep_errors_a = 0
let rep_errors_b = 0
let odd_delay = -1
let even_delay = -1

let run = 0
while run < 9
  if run = 0
    let trial4 = 0
    let trial8 = 0
  end
  if run > 0
    if run < 5
      let trial_launch = (launch_pass + launch_fail)/2
      let trial4 = (s4_setup_pass + s4_setup_fail)/2
      let trial8 = (s8_setup_pass + s8_setup_fail)/2
    else
      let trial_launch = (early_pass + early_fail)/2
      let trial4 = (s4_hold_pass + s4_hold_fail)/2
      let trial8 = (s8_hold_pass + s8_hold_fail)/2
    end
  end
  let clock8 = trial4 + trial8
  if run > 0
    alterparam launch = $&trial_launch
  end
  alterparam shift4 = $&trial4
  alterparam shift8 = $&clock8
  if run > 0
    if run < 5
      let trial_a = (rep_a_late_pass + rep_a_late_fail)/2
      let trial_b = (rep_b_late_pass + rep_b_late_fail)/2
    else
      let trial_a = (rep_a_early_pass + rep_a_early_fail)/2
      let trial_b = (rep_b_early_pass + rep_b_early_fail)/2
    end
    let rep_at = rep_first + clock8
    let rep_at = rep_at - 125p*floor((rep_at - 1n)/125p)
    alterparam rep_edge = $&rep_at
    alterparam rep_delay_a = $&trial_a
    alterparam rep_delay_b = $&trial_b
  end
  reset
  if run = 0
    let stop = 3.7n
  else
    let stop = 2.7n
  end
  let finished = 0
  tran 1p $&stop 0 1p
  let finished = time[length(time)-1]
  if finished < stop - 1p
    let failures = failures + 1
  end
  let rail = v(vdd_serial)[length(time)-1]
  let half = rail/2
  if run = 0
    let edge_early = 1e-9*v(edge_early_ns)[0]
    let edge_late = 1e-9*v(edge_late_ns)[0]
    let nominal = (edge_early + edge_late)/2
    let trial_launch = nominal
    let launch_pass = nominal
    let launch_fail = nominal + 400p
    let early_pass = nominal
    let early_fail = nominal - 400p
  end

  * NOMINAL SAMPLING EDGES
  * The first rising edge of each stage clock after these times takes word 1. Later edges
  * follow at exactly the bench period, so only the first is measured. The first stage takes
  * word 1 at the ck2 rise after 700 ps and the 4 GHz muxes take it from 125 ps later. ck8
  * takes word 1 50 to 110 ps after the ck4b edge that does, so its search starts 20 ps after
  * that edge and follows any delay that the two clocks share.
  * Vectors made after a run belong to its plot, so the edges are copied into ones made before.
  if run = 0
    let edge2 = -1
    let edge4 = -1
    let edge8 = -1
    meas tran edge2 when v(ck2)=$&half rise=1 td=700p
    let start = edge2 + 20p
    meas tran edge4 when v(ck4b)=$&half rise=1 td=$&start
    let start = edge4 + 20p
    meas tran edge8 when v(ck8)=$&half rise=1 td=$&start
    if edge2 < 0 or edge4 < 0 or edge8 < 0
      let failures = failures + 1
    end
    let first2 = edge2
    let first4 = edge4
    let first8 = edge8
  end

  * STAGE CHECKS
  * Checks 0 to 3 are the first-stage muxes, 4 and 5 the 4 GHz muxes, 6 the pre mux, 7 the main
  * mux with the odd latch pair ahead of its a input, and 8 the post mux with both pairs. Every
  * output bit is read a quarter period plus 25 ps after the edge that starts it, and must equal
  * its input at the nominal sampling time moved by the upstream shift. An input behind a latch
  * pair is read one ck8 period earlier (back_a, back_b).
  let errors_stage = vector(9)*0
  let check = 0
  while check < 9
    let back_a = 0
    let back_b = 0
    if check < 4
      set clock = ck2
      let period = 500p
      let first = first2
      let count = 3
      let own = 0
      let upstream = trial_launch - nominal
    end
    if check = 0
      set out = xserial.xfront.even04
      set ina = d0
      set inb = d4
    end
    if check = 1
      set out = xserial.xfront.even26
      set ina = d2
      set inb = d6
    end
    if check = 2
      set out = xserial.xfront.odd15
      set ina = d1
      set inb = d5
    end
    if check = 3
      set out = xserial.xfront.odd37
      set ina = d3
      set inb = d7
    end
    if check > 3 and check < 6
      set clock = ck4b
      let period = 250p
      let first = first4
      let count = 4
      let own = trial4
      let upstream = 0
    end
    if check = 4
      set out = xserial.even
      set ina = xserial.xfront.even04
      set inb = xserial.xfront.even26
    end
    if check = 5
      set out = xserial.odd
      set ina = xserial.xfront.odd15
      set inb = xserial.xfront.odd37
    end
    if check > 5
      set clock = ck8
      let period = 125p
      let first = first8
      let count = 7
      let own = clock8
      let upstream = trial4
    end
    if check = 6
      set out = dpre
      set ina = xserial.even
      set inb = xserial.odd
    end
    if check = 7
      set out = dmain
      set ina = xserial.odd
      set inb = xserial.even
      let back_a = period
    end
    if check = 8
      set out = dpost
      set ina = xserial.even
      set inb = xserial.odd
      let back_a = period
      let back_b = period
    end

    let start = first + own - period/2
    let edge = -1
    meas tran edge when v($clock)=$&half rise=1 td=$&start
    if edge < 0
      let failures = failures + 1
    end
    let k = 0
    while k < count
      let sample = first + k*period + upstream
      let at_a = sample - back_a
      let at_b = sample - back_b
      meas tran want_a find v($ina) at=$&at_a
      meas tran want_b find v($inb) at=$&at_b
      let read_a = edge + k*period + period/4 + 25p
      let read_b = read_a + period/2
      meas tran got_a find v($out) at=$&read_a
      meas tran got_b find v($out) at=$&read_b
      if read_b > stop - 5p or at_a < 0
        let failures = failures + 1
      end
      let miss = abs((got_a gt half) - (want_a gt half)) + abs((got_b gt half) - (want_b gt half))
      let errors_stage[check] = errors_stage[check] + miss
      let k = k + 1
    end
    let check = check + 1
  end

  * REPLICA CHECK
  let rep_errors_a = 0
  let rep_errors_b = 0
  if run = 0
    let rep_edge0 = -1
    meas tran rep_edge0 when v(repck8)=$&half rise=1 td=1n
    if rep_edge0 < 0
      let failures = failures + 1
    end
    let rep_first = rep_edge0
  end
  if run > 0
    let rep_start = rep_at - 30p
    let rep_seen = -1
    meas tran rep_seen when v(repck8)=$&half rise=1 td=$&rep_start
    if rep_seen < 0 or abs(rep_seen - rep_at) > 2p
      let failures = failures + 1
    end
    let k = 0
    while k < length(rep_bits)
      let read_rep = rep_at + k*125p + 125p/4 + 25p
      meas tran got_rep_a find v(drep_out) at=$&read_rep
      let read_rep = read_rep + 62.5p
      meas tran got_rep_b find v(drep_out) at=$&read_rep
      if read_rep > stop - 5p
        let failures = failures + 1
      end
      let rep_errors_a = rep_errors_a + abs((got_rep_a gt half) - rep_bits[k])
      let rep_errors_b = rep_errors_b + abs((got_rep_b gt half) - 1 + rep_bits[k])
      let k = k + 1
    end
  end

  let errors2 = errors_stage[0] + errors_stage[1] + errors_stage[2] + errors_stage[3]
  let errors4 = errors_stage[4] + errors_stage[5]
  let errors_pre = errors_stage[6]
  let errors_main = errors_stage[7]
  let errors_post = errors_stage[8]
  let errors8 = errors_pre + errors_main + errors_post

  if run = 0
    * BIT CHECK
    * The 8 GHz muxes show d0 and d1 of word 1 about 22 ps after the edge that takes them,
    * so the UI centres are 53 ps after that edge. A read past the end of the run would keep
    * the level of the bit before, so it counts as a failure.
    let errors = 0
    let k = 0
    while k < nbits
      let centre = first8 + 53p + k*62.5p
      meas tran pre_level find v(dpre) at=$&centre
      let centre = centre + 62.5p
      meas tran main_level find v(dmain) at=$&centre
      let centre = centre + 62.5p
      meas tran post_level find v(dpost) at=$&centre
      if centre > stop - 5p
        let failures = failures + 1
      end
      let miss = abs((pre_level gt half) - expect[k]) + abs((main_level gt half) - expect[k])
      let errors = errors + miss + abs((post_level gt half) - expect[k])
      let k = k + 1
    end
    let bits_read = 3*nbits
    echo "ser_bits_checked = $&bits_read"
    echo "ser_errors = $&errors"
    let stage_errors = errors2 + errors4 + errors8
    echo "ser_stage_errors_nominal = $&stage_errors"
    if errors8 > 0
      let s8_setup_fail = 0
      let s8_hold_fail = 0
    end
    echo "ser_nominal_errors_2g = $&errors2"
    echo "ser_nominal_errors_4g = $&errors4"
    echo "ser_nominal_errors_pre = $&errors_pre"
    echo "ser_nominal_errors_main = $&errors_main"
    echo "ser_nominal_errors_post = $&errors_post"

    * PAIR DELAYS
    * The muxes take a pair's output at the edge after the one that loaded it, on the same
    * clock. A pair's output moves only just after a rising edge of ck8, and its delay from that
    * edge is judged against the replica's pass range below.
    let start = first8 + 2*125p
    let change = -1
    meas tran change when v(xserial.xback.odd_late)=$&half cross=1 td=$&start
    if change < 0
      let failures = failures + 1
    end
    let odd_delay = change - first8 - 125p*floor((change - first8)/125p)
    let change = -1
    meas tran change when v(xserial.xback.even_late)=$&half cross=1 td=$&start
    if change < 0
      let failures = failures + 1
    end
    let even_delay = change - first8 - 125p*floor((change - first8)/125p)
    let delay_ps = 1e12*odd_delay
    echo "ser_pair_odd_delay = $&delay_ps"
    let delay_ps = 1e12*even_delay
    echo "ser_pair_even_delay = $&delay_ps"

    * LATENCY
    * Word 1 is taken at first2, and its d0 starts on dpre with a rising edge.
    let start = first2 + 150p
    let pre_start = -1
    meas tran pre_start when v(dpre)=$&half rise=1 td=$&start
    if pre_start < 0
      let failures = failures + 1
    end
    let latency = 1e12*(pre_start - first2)
    echo "ser_latency = $&latency"

    * TAP SKEW
    * At every change of the 32 bits, the crossings of dmain and dpost against that of dpre less
    * one and two UIs. A crossing is sought from 25 ps before its ideal time, and one found more
    * than 50 ps after that is no figure. dmain's UI after a change of dpre at a rising edge of
    * ck8 is the high time of ck8, and after a change at a falling edge the low time, so the main
    * tap's skew is the mean of the two kinds and its duty term half their difference. dpost is
    * a whole ck8 period behind dpre and carries no duty term.
    let main_high_sum = 0
    let main_low_sum = 0
    let main_high_count = 0
    let main_low_count = 0
    let main_skew_max = 0
    let post_skew_max = 0
    let post_skew_sum = 0
    let changes = 0
    let k = 1
    while k < nbits
      if expect[k] ne expect[k-1]
        let start_pre = pre_start + k*62.5p - 25p
        let start_main = start_pre + 62.5p
        let start_post = start_pre + 125p
        let cross_pre = -1
        let cross_main = -1
        let cross_post = -1
        meas tran cross_pre when v(dpre)=$&half cross=1 td=$&start_pre
        meas tran cross_main when v(dmain)=$&half cross=1 td=$&start_main
        meas tran cross_post when v(dpost)=$&half cross=1 td=$&start_post
        if cross_pre < start_pre or cross_pre > start_pre + 50p
          let failures = failures + 1
        end
        if cross_main < start_main or cross_main > start_main + 50p
          let failures = failures + 1
        end
        if cross_post < start_post or cross_post > start_post + 50p
          let failures = failures + 1
        end
        let main_skew = 1e12*(cross_main - cross_pre) - 62.5
        let post_skew = 1e12*(cross_post - cross_pre) - 125
        if k - 2*floor(k/2) = 0
          let main_high_sum = main_high_sum + main_skew
          let main_high_count = main_high_count + 1
        else
          let main_low_sum = main_low_sum + main_skew
          let main_low_count = main_low_count + 1
        end
        let post_skew_sum = post_skew_sum + post_skew
        if abs(main_skew) gt main_skew_max
          let main_skew_max = abs(main_skew)
        end
        if abs(post_skew) gt post_skew_max
          let post_skew_max = abs(post_skew)
        end
        let changes = changes + 1
      end
      let k = k + 1
    end
    if main_high_count < 3 or main_low_count < 3
      let failures = failures + 1
      let main_high_count = main_high_count + 1
      let main_low_count = main_low_count + 1
    end
    let main_high = main_high_sum/main_high_count
    let main_low = main_low_sum/main_low_count
    let main_skew = (main_high + main_low)/2
    let main_duty = (main_high - main_low)/2
    let post_skew = post_skew_sum/changes
    let tap_skew = max(abs(main_skew), abs(post_skew))
    echo "ser_skew_changes = $&changes"
    echo "ser_main_skew = $&main_skew"
    echo "ser_main_duty = $&main_duty"
    echo "ser_post_skew = $&post_skew"
    echo "ser_main_skew_max = $&main_skew_max"
    echo "ser_post_skew_max = $&post_skew_max"
    echo "ser_tap_skew = $&tap_skew"

    * PREDRIVER SKEW
    * PMOS-gate to NMOS-gate skew of each predriver on the rising and falling edge of its own
    * input, and the taps' PMOS gates against the pre tap's less one and two UIs. The main tap's
    * gate follows a change at a rising edge of ck8, so its duty term is taken out.
    let main_start = -1
    let post_start = -1
    let start = pre_start + 31p
    meas tran main_start when v(dmain)=$&half rise=1 td=$&start
    let start = main_start + 31p
    meas tran post_start when v(dpost)=$&half rise=1 td=$&start
    let pre_end = -1
    let main_end = -1
    let post_end = -1
    meas tran pre_end when v(dpre)=$&half fall=1 td=$&pre_start
    meas tran main_end when v(dmain)=$&half fall=1 td=$&main_start
    meas tran post_end when v(dpost)=$&half fall=1 td=$&post_start
    if main_start < 0 or post_start < 0 or pre_end < 0 or main_end < 0 or post_end < 0
      let failures = failures + 1
    end
    let gate_rise = vector(3)
    let pn_rise = vector(3)
    let pn_fall = vector(3)
    let tap = 0
    while tap < 3
      if tap = 0
        set pgate = prep_pgate
        set ngate = prep_ngate
        let rise_at = pre_start - 10p
        let fall_at = pre_end - 10p
      end
      if tap = 1
        set pgate = mainp_pgate
        set ngate = mainp_ngate
        let rise_at = main_start - 10p
        let fall_at = main_end - 10p
      end
      if tap = 2
        set pgate = postp_pgate
        set ngate = postp_ngate
        let rise_at = post_start - 10p
        let fall_at = post_end - 10p
      end
      let p_rise = -1
      let n_rise = -1
      let p_fall = -1
      let n_fall = -1
      meas tran p_rise when v($pgate)=$&half rise=1 td=$&rise_at
      meas tran n_rise when v($ngate)=$&half rise=1 td=$&rise_at
      meas tran p_fall when v($pgate)=$&half fall=1 td=$&fall_at
      meas tran n_fall when v($ngate)=$&half fall=1 td=$&fall_at
      if p_rise < 0 or n_rise < 0 or p_fall < 0 or n_fall < 0
        let failures = failures + 1
      end
      let gate_rise[tap] = p_rise
      let pn_rise[tap] = 1e12*(n_rise - p_rise)
      let pn_fall[tap] = 1e12*(n_fall - p_fall)
      let tap = tap + 1
    end
    let pre_delay = 1e12*(gate_rise[0] - pre_start)
    let gate_main_skew = 1e12*(gate_rise[1] - gate_rise[0]) - 62.5 - main_duty
    let gate_post_skew = 1e12*(gate_rise[2] - gate_rise[0]) - 125
    let value = pn_rise[0]
    echo "pre_pre_pn_rise = $&value"
    let value = pn_fall[0]
    echo "pre_pre_pn_fall = $&value"
    let value = pn_rise[1]
    echo "pre_main_pn_rise = $&value"
    let value = pn_fall[1]
    echo "pre_main_pn_fall = $&value"
    let value = pn_rise[2]
    echo "pre_post_pn_rise = $&value"
    let value = pn_fall[2]
    echo "pre_post_pn_fall = $&value"
    echo "pre_pre_delay = $&pre_delay"
    echo "pre_main_skew = $&gate_main_skew"
    echo "pre_post_skew = $&gate_post_skew"

    * OUTPUT EDGES, 20 TO 80 %
    let low = 0.2*rail
    let high = 0.8*rail
    meas tran pre_rise trig v(dpre) val=$&low rise=1 td=1n targ v(dpre) val=$&high rise=1 td=1n
    meas tran pre_fall trig v(dpre) val=$&high fall=1 td=1n targ v(dpre) val=$&low fall=1 td=1n
    meas tran main_rise trig v(dmain) val=$&low rise=1 td=1n targ v(dmain) val=$&high rise=1 td=1n
    meas tran main_fall trig v(dmain) val=$&high fall=1 td=1n targ v(dmain) val=$&low fall=1 td=1n
    meas tran post_rise trig v(dpost) val=$&low rise=1 td=1n targ v(dpost) val=$&high rise=1 td=1n
    meas tran post_fall trig v(dpost) val=$&high fall=1 td=1n targ v(dpost) val=$&low fall=1 td=1n
    let edge_max = max(max(pre_rise, pre_fall), max(main_rise, main_fall))
    let edge_max = 1e12*max(edge_max, max(post_rise, post_fall))
    echo "ser_edge_max = $&edge_max"

    * POWER OVER FOUR WORDS
    meas tran serial_current avg i(Vserial) from=1n to=3n
    meas tran clock_current avg i(Vclock) from=1n to=3n
    let serial_power = -1e6*serial_current*rail
    let clock_power = -1e6*clock_current*rail
    echo "ser_power_uw = $&serial_power"
    echo "clock_power_uw = $&clock_power"
  end

  * BRACKET UPDATE
  if run > 0
    if run < 5
      if rep_errors_a = 0
        let rep_a_late_pass = trial_a
      else
        let rep_a_late_fail = trial_a
      end
      if rep_errors_b = 0
        let rep_b_late_pass = trial_b
      else
        let rep_b_late_fail = trial_b
      end
      if errors2 = 0
        let launch_pass = trial_launch
      else
        let launch_fail = trial_launch
      end
      if errors4 = 0
        let s4_setup_pass = trial4
      else
        let s4_setup_fail = trial4
      end
      if errors8 = 0
        let s8_setup_pass = trial8
      else
        let s8_setup_fail = trial8
        let setup_bound_pre = errors_pre
        let setup_bound_main = errors_main
        let setup_bound_post = errors_post
      end
    else
      if rep_errors_a = 0
        let rep_a_early_pass = trial_a
      else
        let rep_a_early_fail = trial_a
      end
      if rep_errors_b = 0
        let rep_b_early_pass = trial_b
      else
        let rep_b_early_fail = trial_b
      end
      if errors2 = 0
        let early_pass = trial_launch
      else
        let early_fail = trial_launch
      end
      if errors4 = 0
        let s4_hold_pass = trial4
      else
        let s4_hold_fail = trial4
      end
      if errors8 = 0
        let s8_hold_pass = trial8
      else
        let s8_hold_fail = trial8
        let hold_bound_pre = errors_pre
        let hold_bound_main = errors_main
        let hold_bound_post = errors_post
      end
    end
  end
  let run = run + 1
end

* FIRST STAGE
* The launch window is bisected from the middle of the budget's window. The margins are what
* is left of it beyond the budget's edges, against the 500 ps word. Each margin is the last
* passing trial, and the bound is the first failing one.
let earliest = 1e12*early_pass
let latest = 1e12*launch_pass
let edge_early_ps = 1e12*edge_early
let edge_late_ps = 1e12*edge_late
let setup = 1e12*(launch_pass - edge_late)
let hold = 1e12*(edge_early - early_pass)
let fraction = min(setup, hold)/500
echo "ser_launch_earliest = $&earliest"
echo "ser_launch_latest = $&latest"
echo "ser_edge_early = $&edge_early_ps"
echo "ser_edge_late = $&edge_late_ps"
echo "ser_2g_setup = $&setup"
echo "ser_2g_hold = $&hold"
let setup = 1e12*(launch_fail - edge_late)
let hold = 1e12*(edge_early - early_fail)
echo "ser_2g_setup_bound = $&setup"
echo "ser_2g_hold_bound = $&hold"
echo "ser_2g_fraction = $&fraction"

* 4 GHZ MUXES
* The margin is how far the 4 GHz clock can move before a mux takes the wrong 250 ps bit.
let setup = -1e12*s4_setup_pass
let hold = 1e12*s4_hold_pass
let fraction = min(setup, hold)/250
echo "ser_4g_setup = $&setup"
echo "ser_4g_hold = $&hold"
let setup = -1e12*s4_setup_fail
let hold = 1e12*s4_hold_fail
echo "ser_4g_setup_bound = $&setup"
echo "ser_4g_hold_bound = $&hold"
echo "ser_4g_fraction = $&fraction"

* 8 GHZ MUXES
* The 8 GHz clock moves against the 4 GHz one. Both margins are 0 when the nominal run fails.
let setup = -1e12*s8_setup_pass
let hold = 1e12*s8_hold_pass
let fraction = min(setup, hold)/125
echo "ser_8g_setup = $&setup"
echo "ser_8g_hold = $&hold"
echo "ser_8g_fraction = $&fraction"
let setup = -1e12*s8_setup_fail
let hold = 1e12*s8_hold_fail
echo "ser_8g_setup_bound = $&setup"
echo "ser_8g_hold_bound = $&hold"
echo "ser_8g_setup_bound_errors_pre = $&setup_bound_pre"
echo "ser_8g_setup_bound_errors_main = $&setup_bound_main"
echo "ser_8g_setup_bound_errors_post = $&setup_bound_post"
echo "ser_8g_hold_bound_errors_pre = $&hold_bound_pre"
echo "ser_8g_hold_bound_errors_main = $&hold_bound_main"
echo "ser_8g_hold_bound_errors_post = $&hold_bound_post"

* LATCH PAIRS INTO THE MUXES
* Each pair's delay must lie inside the replica's pass range of every input that it drives:
* the odd pair feeds an a input (main mux) and a b input (post mux), the even pair an a input
* (post mux). The setup margin is how much later the delay could move, the hold margin how
* much earlier. Every bracket starts at 60 ps, which no run tries, so one that never moved is
* no figure.
if rep_a_late_pass = 60p or rep_a_early_pass = 60p or rep_b_late_pass = 60p or rep_b_early_pass = 60p
  let failures = failures + 1
end
let value = 1e12*rep_a_late_pass
echo "ser_late_a_latest = $&value"
let value = 1e12*rep_a_early_pass
echo "ser_late_a_earliest = $&value"
let value = 1e12*rep_b_late_pass
echo "ser_late_b_latest = $&value"
let value = 1e12*rep_b_early_pass
echo "ser_late_b_earliest = $&value"
let latest = min(rep_a_late_pass, rep_b_late_pass)
let earliest = max(rep_a_early_pass, rep_b_early_pass)
let latest_bound = min(rep_a_late_fail, rep_b_late_fail)
let earliest_bound = max(rep_a_early_fail, rep_b_early_fail)
let setup = 1e12*(latest - odd_delay)
let hold = 1e12*(odd_delay - earliest)
let fraction = min(setup, hold)/125
echo "ser_pair_odd_setup = $&setup"
echo "ser_pair_odd_hold = $&hold"
echo "ser_pair_odd_fraction = $&fraction"
let setup = 1e12*(latest_bound - odd_delay)
let hold = 1e12*(odd_delay - earliest_bound)
echo "ser_pair_odd_setup_bound = $&setup"
echo "ser_pair_odd_hold_bound = $&hold"
let setup = 1e12*(rep_a_late_pass - even_delay)
let hold = 1e12*(even_delay - rep_a_early_pass)
let fraction = min(setup, hold)/125
echo "ser_pair_even_setup = $&setup"
echo "ser_pair_even_hold = $&hold"
echo "ser_pair_even_fraction = $&fraction"
let setup = 1e12*(rep_a_late_fail - even_delay)
let hold = 1e12*(even_delay - rep_a_early_fail)
echo "ser_pair_even_setup_bound = $&setup"
echo "ser_pair_even_hold_bound = $&hold"
echo "ser_measure_failures = $&failures"
.endc
.end
