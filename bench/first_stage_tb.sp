first stage bench: the window of d against clk2p at the interface budget's edges

.include $ROOT/spice/interface.sp
.include $ROOT/spice/serializer.sp

* BUDGET EDGES OF THIS CORNER
* The slow edges hold at the low supply and the fast ones at the high supply, and tt takes the
* middle of each. The clkrx delay must stay under the slow number, over the fast one, and at tt
* between the two.
.param edge_early = {vdd < 0.68 ? d_early_slow : vdd > 0.72 ? d_early_fast : 0.5*(d_early_slow + d_early_fast)}
.param edge_late = {vdd < 0.68 ? d_late_slow : vdd > 0.72 ? d_late_fast : 0.5*(d_late_slow + d_late_fast)}
.param clkrx_most = {vdd > 0.72 ? 1n : clkrx_slow}
.param clkrx_least = {vdd < 0.68 ? -1n : clkrx_fast}

* TRIALS
* Each word changes a set time after its clk2p edge: nominal in the middle of the budget's
* window, or early and late at the boundaries that the bisection moves. The kit buffer's delay
* is taken out of each source edge so that d crosses mid-rail at the pin at that time; the
* first run measures it.
.param lead = 94p
.param t0 = {lead + 6p}
.param nominal = {0.5*(edge_early + edge_late)}
.param early = {nominal}
.param late = {nominal}
.param rise_delay = 15p
.param fall_delay = 15p

* NUMBERS FOR THE CONTROL BLOCK, IN NS
Vedge_early edge_early_ns 0 {1e9*edge_early}
Vedge_late edge_late_ns 0 {1e9*edge_late}
Vnominal nominal_ns 0 {1e9*nominal}
Vclkrx_most clkrx_most_ns 0 {1e9*clkrx_most}
Vclkrx_least clkrx_least_ns 0 {1e9*clkrx_least}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vlogic vddl 0 {vdd}

* BENCH CLOCKS
Vclk4p src4p 0 pulse(0 {vdd} {lead} 12p 12p 113p 250p)
Vclk4n src4n 0 pulse({vdd} 0 {lead} 12p 12p 113p 250p)
Vclk2p src2p 0 pulse(0 {vdd} {lead} 12p 12p 238p 500p)
Vclk2n src2n 0 pulse({vdd} 0 {lead} 12p 12p 238p 500p)
Rclk4p src4p clk4p 50
Rclk4n src4n clk4n 50
Rclk2p src2p clk2p 50
Rclk2n src2n clk2n 50

* DATA
* Words w0 to w7 change at boundaries 1 to 7, one clk2 period apart. Boundaries 1 and 5 are
* early trials and 2 and 6 late ones. Every d bit toggles at each of them, once rising and once
* falling for each kind. The logic's outputs reach the pins through the kit buffer, as in the
* lane.
Vd0 source0 0 pwl(0 {vdd}
+ {t0+500p+early-fall_delay-6p} {vdd} {t0+500p+early-fall_delay+6p} 0
+ {t0+1000p+late-rise_delay-6p} 0 {t0+1000p+late-rise_delay+6p} {vdd}
+ {t0+1500p+nominal-fall_delay-6p} {vdd} {t0+1500p+nominal-fall_delay+6p} 0
+ {t0+2500p+early-rise_delay-6p} 0 {t0+2500p+early-rise_delay+6p} {vdd}
+ {t0+3000p+late-fall_delay-6p} {vdd} {t0+3000p+late-fall_delay+6p} 0
+ {t0+3500p+nominal-rise_delay-6p} 0 {t0+3500p+nominal-rise_delay+6p} {vdd})
Vd1 source1 0 pwl(0 0
+ {t0+500p+early-rise_delay-6p} 0 {t0+500p+early-rise_delay+6p} {vdd}
+ {t0+1000p+late-fall_delay-6p} {vdd} {t0+1000p+late-fall_delay+6p} 0
+ {t0+2000p+nominal-rise_delay-6p} 0 {t0+2000p+nominal-rise_delay+6p} {vdd}
+ {t0+2500p+early-fall_delay-6p} {vdd} {t0+2500p+early-fall_delay+6p} 0
+ {t0+3000p+late-rise_delay-6p} 0 {t0+3000p+late-rise_delay+6p} {vdd})
Vd2 source2 0 pwl(0 {vdd}
+ {t0+500p+early-fall_delay-6p} {vdd} {t0+500p+early-fall_delay+6p} 0
+ {t0+1000p+late-rise_delay-6p} 0 {t0+1000p+late-rise_delay+6p} {vdd}
+ {t0+2000p+nominal-fall_delay-6p} {vdd} {t0+2000p+nominal-fall_delay+6p} 0
+ {t0+2500p+early-rise_delay-6p} 0 {t0+2500p+early-rise_delay+6p} {vdd}
+ {t0+3000p+late-fall_delay-6p} {vdd} {t0+3000p+late-fall_delay+6p} 0)
Vd3 source3 0 pwl(0 {vdd}
+ {t0+500p+early-fall_delay-6p} {vdd} {t0+500p+early-fall_delay+6p} 0
+ {t0+1000p+late-rise_delay-6p} 0 {t0+1000p+late-rise_delay+6p} {vdd}
+ {t0+1500p+nominal-fall_delay-6p} {vdd} {t0+1500p+nominal-fall_delay+6p} 0
+ {t0+2500p+early-rise_delay-6p} 0 {t0+2500p+early-rise_delay+6p} {vdd}
+ {t0+3000p+late-fall_delay-6p} {vdd} {t0+3000p+late-fall_delay+6p} 0)
Vd4 source4 0 pwl(0 0
+ {t0+500p+early-rise_delay-6p} 0 {t0+500p+early-rise_delay+6p} {vdd}
+ {t0+1000p+late-fall_delay-6p} {vdd} {t0+1000p+late-fall_delay+6p} 0
+ {t0+1500p+nominal-rise_delay-6p} 0 {t0+1500p+nominal-rise_delay+6p} {vdd}
+ {t0+2500p+early-fall_delay-6p} {vdd} {t0+2500p+early-fall_delay+6p} 0
+ {t0+3000p+late-rise_delay-6p} 0 {t0+3000p+late-rise_delay+6p} {vdd}
+ {t0+3500p+nominal-fall_delay-6p} {vdd} {t0+3500p+nominal-fall_delay+6p} 0)
Vd5 source5 0 pwl(0 0
+ {t0+500p+early-rise_delay-6p} 0 {t0+500p+early-rise_delay+6p} {vdd}
+ {t0+1000p+late-fall_delay-6p} {vdd} {t0+1000p+late-fall_delay+6p} 0
+ {t0+1500p+nominal-rise_delay-6p} 0 {t0+1500p+nominal-rise_delay+6p} {vdd}
+ {t0+2500p+early-fall_delay-6p} {vdd} {t0+2500p+early-fall_delay+6p} 0
+ {t0+3000p+late-rise_delay-6p} 0 {t0+3000p+late-rise_delay+6p} {vdd})
Vd6 source6 0 pwl(0 {vdd}
+ {t0+500p+early-fall_delay-6p} {vdd} {t0+500p+early-fall_delay+6p} 0
+ {t0+1000p+late-rise_delay-6p} 0 {t0+1000p+late-rise_delay+6p} {vdd}
+ {t0+2000p+nominal-fall_delay-6p} {vdd} {t0+2000p+nominal-fall_delay+6p} 0
+ {t0+2500p+early-rise_delay-6p} 0 {t0+2500p+early-rise_delay+6p} {vdd}
+ {t0+3000p+late-fall_delay-6p} {vdd} {t0+3000p+late-fall_delay+6p} 0)
Vd7 source7 0 pwl(0 0
+ {t0+500p+early-rise_delay-6p} 0 {t0+500p+early-rise_delay+6p} {vdd}
+ {t0+1000p+late-fall_delay-6p} {vdd} {t0+1000p+late-fall_delay+6p} 0
+ {t0+2000p+nominal-rise_delay-6p} 0 {t0+2000p+nominal-rise_delay+6p} {vdd}
+ {t0+2500p+early-fall_delay-6p} {vdd} {t0+2500p+early-fall_delay+6p} 0
+ {t0+3000p+late-rise_delay-6p} 0 {t0+3000p+late-rise_delay+6p} {vdd})

Xbuffer0 0 vddl source0 d0 HB1xp67_ASAP7_75t_L
Xbuffer1 0 vddl source1 d1 HB1xp67_ASAP7_75t_L
Xbuffer2 0 vddl source2 d2 HB1xp67_ASAP7_75t_L
Xbuffer3 0 vddl source3 d3 HB1xp67_ASAP7_75t_L
Xbuffer4 0 vddl source4 d4 HB1xp67_ASAP7_75t_L
Xbuffer5 0 vddl source5 d5 HB1xp67_ASAP7_75t_L
Xbuffer6 0 vddl source6 d6 HB1xp67_ASAP7_75t_L
Xbuffer7 0 vddl source7 d7 HB1xp67_ASAP7_75t_L

* CLOCK RECEIVERS AND FIRST STAGE
* The 2 and 4 GHz receivers as the clock path holds them.
Xreceive4 clk4p clk4n ck4 ck4b rx4x vdd 0 clkrx
Xreceive2 clk2p clk2n ck2 ck2b clk2out vdd 0 clkrx
Xfront d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd 0 serializer_front

* LOADS
* The logic's clock pin and its wire come from the budget. The 8 GHz muxes and the latch pair
* load even and odd with 0.22 to 0.80 fF at tt, by the state of their clocks, and stand here as
* the larger.
Cclk2out clk2out 0 {clk2out_load}
Ceven even 0 0.8f
Codd odd 0 0.8f

* WIRE LOADS
Cw1 ck4 0 {0.15f*cfac*wfac}
Cw2 ck4b 0 {0.15f*cfac*wfac}
Cw3 ck2 0 {0.15f*cfac*wfac}
Cw4 ck2b 0 {0.15f*cfac*wfac}
Cw5 clk2out 0 {0.15f*cfac*wfac}
Cw6 rx4x 0 {0.15f*cfac*wfac}
Cw7 even 0 {0.15f*cfac*wfac}
Cw8 odd 0 {0.15f*cfac*wfac}
Cw9 d0 0 {0.15f*cfac*wfac}
Cw10 d1 0 {0.15f*cfac*wfac}
Cw11 d2 0 {0.15f*cfac*wfac}
Cw12 d3 0 {0.15f*cfac*wfac}
Cw13 d4 0 {0.15f*cfac*wfac}
Cw14 d5 0 {0.15f*cfac*wfac}
Cw15 d6 0 {0.15f*cfac*wfac}
Cw16 d7 0 {0.15f*cfac*wfac}
Cw17 clk4p 0 {0.15f*cfac*wfac}
Cw18 clk4n 0 {0.15f*cfac*wfac}
Cw19 clk2p 0 {0.15f*cfac*wfac}
Cw20 clk2n 0 {0.15f*cfac*wfac}

.control
set num_threads=1

* Words w0 to w7, d0 first in each
compose bits values 1 0 1 1 0 0 1 0  0 1 0 0 1 1 0 1  1 0 1 1 0 0 1 0  0 0 1 0 1 1 1 0  0 1 0 0 1 1 0 1  1 0 1 1 0 0 1 0  0 1 0 0 1 1 0 1  1 1 0 0 0 1 0 1

* RUNS
* Run 0 puts every boundary at nominal and must pass on both sides. Run 1 puts the trials at
* the bracket ends, 400 ps either side of nominal, and must fail on both. Runs 2 to 7 bisect
* both sides at once, to 6.25 ps.
let runs = 8
let span = 400p
let stop = 4.25n
let failures = 0

let late_pass = 0
let late_fail = 0
let early_pass = 0
let early_fail = 0
let latest = 0
let earliest = 0
let nominal = 0
let edge_early = 0
let edge_late = 0
let most = 0
let least = 0
let clkrx_delay = 0
let rise_sum = 0
let rise_count = 0
let fall_sum = 0
let fall_count = 0
let rise_delay = 0
let fall_delay = 0
let refs = vector(8)*0
let word_errors = vector(7)*0
let nominal_errors = -1
let trial_early = 0
let trial_late = 0

let run = 0
while run < runs
  if run = 1
    let trial_early = nominal - span
    let trial_late = nominal + span
  end
  if run > 1
    let trial_early = (early_pass + early_fail)/2
    let trial_late = (late_pass + late_fail)/2
  end
  if run > 0
    alterparam early = $&trial_early
    alterparam late = $&trial_late
    reset
  end
  tran 2p $&stop 0 2p
  let finished = time[length(time)-1]
  if finished < stop - 1p
    let failures = failures + 1
  end
  let half = v(vdd)[length(time)-1]/2

  * FIRST RUN: BUDGET, CLOCK EDGES, CLKRX DELAY AND BUFFER DELAY
  * Vectors made after a run belong to its plot, so whatever later runs need is copied into
  * vectors made before the first.
  if run = 0
    let nominal = 1e-9*v(nominal_ns)[0]
    let edge_early = 1e-9*v(edge_early_ns)[0]
    let edge_late = 1e-9*v(edge_late_ns)[0]
    let most = 1e-9*v(clkrx_most_ns)[0]
    let least = 1e-9*v(clkrx_least_ns)[0]
    let trial_early = nominal
    let trial_late = nominal
    let k = 0
    while k < 8
      let ref = -1
      let count = k + 1
      meas tran ref when v(clk2p)=$&half rise=$&count
      if ref < 0
        let failures = failures + 1
      end
      let refs[k] = ref
      let k = k + 1
    end
    let out_edge = -1
    let start = refs[4] - 50p
    meas tran out_edge when v(clk2out)=$&half rise=1 td=$&start
    if out_edge < 0
      let failures = failures + 1
    end
    let clkrx_delay = out_edge - refs[4]

    let k = 1
    while k < 8
      let p = 0
      foreach pin d0 d1 d2 d3 d4 d5 d6 d7
        let before = bits[8*(k - 1) + p]
        let after = bits[8*k + p]
        if before ne after
          let start = refs[k] + nominal - 100p
          let at_source = -1
          let at_pin = -1
          meas tran at_source when v(source$&p)=$&half cross=1 td=$&start
          meas tran at_pin when v($pin)=$&half cross=1 td=$&start
          if at_source < 0 or at_pin < 0
            let failures = failures + 1
          end
          if after = 1
            let rise_sum = rise_sum + at_pin - at_source
            let rise_count = rise_count + 1
          else
            let fall_sum = fall_sum + at_pin - at_source
            let fall_count = fall_count + 1
          end
        end
        let p = p + 1
      end
      let k = k + 1
    end
    let rise_delay = rise_sum/rise_count
    let fall_delay = fall_sum/fall_count
    alterparam rise_delay = $&rise_delay
    alterparam fall_delay = $&fall_delay
  end

  * BITS TAKEN
  * Word k is taken at the first ck2 rise after clk2p edge k + 1. Each first-stage mux shows its
  * a bit while ck2 is high and its b bit while ck2 is low, and the 4 GHz muxes take them at the
  * next two ck4b rises.
  let k = 0
  while k < 7
    let start = refs[k + 1] - 100p
    let edge2 = -1
    meas tran edge2 when v(ck2)=$&half rise=1 td=$&start
    let start = refs[k + 1] + 50p
    let edge4 = -1
    meas tran edge4 when v(ck4b)=$&half rise=1 td=$&start
    if edge2 < refs[k + 1] - 50p or edge2 > refs[k + 1] + 100p or edge4 < edge2
      let failures = failures + 1
    end
    let at_a = edge2 + 150p
    let at_b = edge2 + 400p
    let at_4 = edge4 + 87.5p
    if at_4 + 375p > stop - 5p
      let failures = failures + 1
    end

    * Reads 0 to 7 are d0 to d7 at the first stage, and 8 to 15 the same bits out of the
    * 4 GHz muxes.
    let levels = vector(16) - 2
    let level = -2
    meas tran level find v(xfront.even04) at=$&at_a
    let levels[0] = level
    let level = -2
    meas tran level find v(xfront.odd15) at=$&at_a
    let levels[1] = level
    let level = -2
    meas tran level find v(xfront.even26) at=$&at_a
    let levels[2] = level
    let level = -2
    meas tran level find v(xfront.odd37) at=$&at_a
    let levels[3] = level
    let level = -2
    meas tran level find v(xfront.even04) at=$&at_b
    let levels[4] = level
    let level = -2
    meas tran level find v(xfront.odd15) at=$&at_b
    let levels[5] = level
    let level = -2
    meas tran level find v(xfront.even26) at=$&at_b
    let levels[6] = level
    let level = -2
    meas tran level find v(xfront.odd37) at=$&at_b
    let levels[7] = level
    let j = 0
    while j < 4
      let at = at_4 + j*125p
      let level = -2
      meas tran level find v(even) at=$&at
      let levels[8 + 2*j] = level
      let level = -2
      meas tran level find v(odd) at=$&at
      let levels[9 + 2*j] = level
      let j = j + 1
    end
    let misses = 0
    let j = 0
    while j < 16
      if levels[j] < -1
        let failures = failures + 1
      end
      let bit = j - 8*floor(j/8)
      let misses = misses + abs((levels[j] gt half) - bits[8*k + bit])
      let j = j + 1
    end
    let word_errors[k] = misses
    let k = k + 1
  end

  * CHANGE TIMES AT THE PINS
  * A late trial counts at its earliest pin and an early one at its latest.
  let trial_latest = 1
  let trial_earliest = -1
  foreach boundary 1 2 5 6
    let k = $boundary
    if k = 1 or k = 5
      let trial = trial_early
    else
      let trial = trial_late
    end
    let start = refs[k] + trial - 50p
    foreach pin d0 d1 d2 d3 d4 d5 d6 d7
      let at_pin = -1
      meas tran at_pin when v($pin)=$&half cross=1 td=$&start
      if at_pin < 0
        let failures = failures + 1
      end
      let change = at_pin - refs[k]
      if k = 1 or k = 5
        let trial_earliest = max(trial_earliest, change)
      else
        let trial_latest = min(trial_latest, change)
      end
    end
  end

  * BRACKET UPDATE
  * Words 0 and 4 are taken just before an early change, and words 2 and 6 just after a late
  * one. Words 1, 3 and 5 see no trial edge and must always be right.
  let errors_early = word_errors[0] + word_errors[4]
  let errors_late = word_errors[2] + word_errors[6]
  let errors_other = word_errors[1] + word_errors[3] + word_errors[5]
  if errors_other > 0
    let failures = failures + 1
  end
  let early_ps = 1e12*trial_early
  let late_ps = 1e12*trial_late
  echo "run $&run: early trial $&early_ps ps with $&errors_early errors, late trial $&late_ps ps with $&errors_late errors, $&errors_other errors elsewhere"
  if run = 0
    let nominal_errors = errors_early + errors_late + errors_other
    if errors_early > 0 or errors_late > 0
      let failures = failures + 1
    end
    let early_pass = nominal
    let late_pass = nominal
    let earliest = trial_earliest
    let latest = trial_latest
  end
  if run = 1
    if errors_early = 0 or errors_late = 0
      let failures = failures + 1
    end
    let early_fail = trial_early
    let late_fail = trial_late
  end
  if run > 1
    if errors_early = 0
      let early_pass = trial_early
      let earliest = trial_earliest
    else
      let early_fail = trial_early
    end
    if errors_late = 0
      let late_pass = trial_late
      let latest = trial_latest
    else
      let late_fail = trial_late
    end
  end
  let run = run + 1
end

* RESULTS IN PS
* A bracket end that does not behave, a failed measure or a run cut short puts every window
* figure at 1000 ps on its wrong side, so that every row misses.
let clkrx_delay_ps = 1e12*clkrx_delay
let clkrx_budget_margin = 1e12*min(most - clkrx_delay, clkrx_delay - least)
let edge_early_ps = 1e12*edge_early
let edge_late_ps = 1e12*edge_late
let latest_ps = 1e12*latest
let earliest_ps = 1e12*earliest
let setup_late = 1e12*(latest - edge_late)
let hold_early = 1e12*(edge_early - earliest)
let setup_early = 1e12*(latest - edge_early)
let hold_late = 1e12*(edge_late - earliest)
let rise_delay_ps = 1e12*rise_delay
let fall_delay_ps = 1e12*fall_delay
if failures > 0
  let latest_ps = -1000
  let earliest_ps = 1000
  let setup_late = -1000
  let hold_early = -1000
  let setup_early = -1000
  let hold_late = -1000
end
echo "edge_early_ps = $&edge_early_ps"
echo "edge_late_ps = $&edge_late_ps"
echo "clkrx_delay_ps = $&clkrx_delay_ps"
echo "clkrx_budget_margin_ps = $&clkrx_budget_margin"
echo "latest_change_ps = $&latest_ps"
echo "earliest_change_ps = $&earliest_ps"
echo "setup_margin_late_ps = $&setup_late"
echo "hold_margin_early_ps = $&hold_early"
echo "setup_margin_early_ps = $&setup_early"
echo "hold_margin_late_ps = $&hold_late"
echo "buffer_rise_delay_ps = $&rise_delay_ps"
echo "buffer_fall_delay_ps = $&fall_delay_ps"
echo "first_stage_nominal_errors = $&nominal_errors"
echo "first_stage_failures = $&failures"
.endc
.end
