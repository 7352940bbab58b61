serializer bench: bit order, stage windows and launch window at 16 Gb/s

.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/serializer.sp

* The bench clocks rise through mid-rail together at t0 and every 125 ps after it. Each word
* leaves the logic a delay launch after the clk2p edge, and the nominal 75 ps stands for
* clk2out, a flip-flop and the kit buffer at tt.
.param lead=94p
.param t0=100p
.param launch=75p

* SUPPLIES
Vclock vdd_clock 0 {vdd}
Vserial vdd_serial 0 {vdd}

* BENCH CLOCKS, 6 PS OF UI MISMATCH ON 8 GHZ
Vclk8p src8p 0 pulse(0 {vdd} {lead} 12p 12p 53.5p 125p)
Vclk8n src8n 0 pulse({vdd} 0 {lead} 12p 12p 53.5p 125p)
Vclk4p src4p 0 pulse(0 {vdd} {lead} 12p 12p 113p 250p)
Vclk4n src4n 0 pulse({vdd} 0 {lead} 12p 12p 113p 250p)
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
Xserial d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dmain dpost vdd_serial 0 serializer

* LOADS: PREDRIVER INPUTS AND THE LOGIC CLOCK PIN
Cmain dmain 0 3f
Cpost dpost 0 3f
Cclk2out clk2out 0 5f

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
Cw10 d0 0 {0.15f*cfac*wfac}
Cw11 d1 0 {0.15f*cfac*wfac}
Cw12 d2 0 {0.15f*cfac*wfac}
Cw13 d3 0 {0.15f*cfac*wfac}
Cw14 d4 0 {0.15f*cfac*wfac}
Cw15 d5 0 {0.15f*cfac*wfac}
Cw16 d6 0 {0.15f*cfac*wfac}
Cw17 d7 0 {0.15f*cfac*wfac}

.control
set num_threads=1

* Words 1 to 4 in the order they must leave dmain, d0 first.
compose expect values 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1
let nbits = length(expect)
let nominal = 75p
let latest = nominal
let late_fail = nominal + 400p
let earliest = nominal
let early_fail = nominal - 400p

* Run 0 is the nominal launch. Runs 1 to 6 halve the gap to the latest launch that still
* passes, and runs 7 to 12 the gap to the earliest.
let run = 0
while run < 13
  if run = 0
    let trial = nominal
  else
    if run < 7
      let trial = (latest + late_fail)/2
    else
      let trial = (earliest + early_fail)/2
    end
  end
  alterparam launch = $&trial
  reset
  tran 1p 3.15n 0 1p
  let half = v(vdd_serial)[0]/2

  * BIT CHECK
  * The 8 GHz muxes take d0 and d1 of word 1 at the eighth rising edge of ck8 and show
  * them about 22 ps later, so the UI centres are 53 ps after that edge.
  meas tran anchor when v(ck8)=$&half rise=8
  let errors = 0
  let k = 0
  while k < nbits
    let centre = anchor + 53p + k*62.5p
    meas tran main_level find v(dmain) at=$&centre
    let centre = centre + 62.5p
    meas tran post_level find v(dpost) at=$&centre
    let errors = errors + abs((main_level gt half) - expect[k]) + abs((post_level gt half) - expect[k])
    let k = k + 1
  end

  if run = 0
    echo "ser_bits_checked = $&nbits"
    echo "ser_errors = $&errors"

    * STAGE WINDOWS
    * Each edge takes a bit whose neighbours both differ from it in this pattern.
    meas tran edge when v(ck4b)=$&half rise=4
    let start = edge - 245p
    meas tran before when v(xserial.even04)=$&half cross=1 td=$&start
    meas tran after when v(xserial.even04)=$&half cross=1 td=$&edge
    let s4_setup = 1e12*(edge - before)
    let s4_hold = 1e12*(after - edge)
    meas tran edge when v(ck4b)=$&half rise=6
    let start = edge - 245p
    meas tran before when v(xserial.odd15)=$&half cross=1 td=$&start
    meas tran after when v(xserial.odd15)=$&half cross=1 td=$&edge
    let s4_setup = min(s4_setup, 1e12*(edge - before))
    let s4_hold = min(s4_hold, 1e12*(after - edge))
    echo "ser_4g_setup = $&s4_setup"
    echo "ser_4g_hold = $&s4_hold"

    meas tran edge when v(ck8)=$&half rise=13
    let start = edge - 120p
    meas tran before when v(xserial.even)=$&half cross=1 td=$&start
    meas tran after when v(xserial.even)=$&half cross=1 td=$&edge
    let s8_setup = 1e12*(edge - before)
    let s8_hold = 1e12*(after - edge)
    meas tran edge when v(ck8)=$&half rise=17
    let start = edge - 120p
    meas tran before when v(xserial.odd)=$&half cross=1 td=$&start
    meas tran after when v(xserial.odd)=$&half cross=1 td=$&edge
    let s8_setup = min(s8_setup, 1e12*(edge - before))
    let s8_hold = min(s8_hold, 1e12*(after - edge))
    echo "ser_8g_setup = $&s8_setup"
    echo "ser_8g_hold = $&s8_hold"

    * The post mux takes the latch pair output at the edge after the one that loaded it.
    meas tran edge when v(ck8)=$&half rise=18
    let start = edge - 120p
    meas tran before when v(xserial.odd_late)=$&half cross=1 td=$&start
    meas tran after when v(xserial.odd_late)=$&half cross=1 td=$&edge
    let pair_setup = 1e12*(edge - before)
    let pair_hold = 1e12*(after - edge)
    echo "ser_pair_setup = $&pair_setup"
    echo "ser_pair_hold = $&pair_hold"

    * LATENCY AND SKEW
    * Word 1 is taken at the second rising edge of ck2b, and its d0 starts on dmain with a rising edge.
    meas tran edge when v(ck2b)=$&half rise=2
    let start = edge + 150p
    meas tran main_start when v(dmain)=$&half rise=1 td=$&start
    let latency = 1e12*(main_start - edge)
    echo "ser_latency = $&latency"
    let start = main_start + 31p
    meas tran post_start when v(dpost)=$&half rise=1 td=$&start
    let skew = 1e12*(post_start - main_start) - 62.5
    echo "ser_post_skew = $&skew"

    * OUTPUT EDGES, 20 TO 80 %
    let low = 0.2*v(vdd_serial)[0]
    let high = 0.8*v(vdd_serial)[0]
    meas tran main_rise trig v(dmain) val=$&low rise=1 td=1n targ v(dmain) val=$&high rise=1 td=1n
    meas tran main_fall trig v(dmain) val=$&high fall=1 td=1n targ v(dmain) val=$&low fall=1 td=1n
    meas tran post_rise trig v(dpost) val=$&low rise=1 td=1n targ v(dpost) val=$&high rise=1 td=1n
    meas tran post_fall trig v(dpost) val=$&high fall=1 td=1n targ v(dpost) val=$&low fall=1 td=1n
    let edge_max = 1e12*max(max(main_rise, main_fall), max(post_rise, post_fall))
    echo "ser_edge_max = $&edge_max"

    * POWER OVER FOUR WORDS
    meas tran serial_current avg i(Vserial) from=1n to=3n
    meas tran clock_current avg i(Vclock) from=1n to=3n
    let serial_power = -1e6*serial_current*v(vdd_serial)[0]
    let clock_power = -1e6*clock_current*v(vdd_clock)[0]
    echo "ser_power_uw = $&serial_power"
    echo "clock_power_uw = $&clock_power"
  else
    if run < 7
      if errors = 0
        let latest = trial
      else
        let late_fail = trial
      end
    else
      if errors = 0
        let earliest = trial
      else
        let early_fail = trial
      end
    end
  end
  let run = run + 1
end

* LAUNCH WINDOW OF THE FIRST STAGE
* Margins of the d launch against the falling edge of clk2, from the 75 ps nominal.
let setup = 1e12*(latest - nominal)
let hold = 1e12*(nominal - earliest)
let first = 1e12*earliest
let last = 1e12*latest
echo "ser_launch_earliest = $&first"
echo "ser_launch_latest = $&last"
echo "ser_2g_setup = $&setup"
echo "ser_2g_hold = $&hold"
.endc
.end
