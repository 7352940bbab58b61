clockpath bench: delays, phase skews and edges of the slice clocks

.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/interface.sp
.include $ROOT/spice/serializer.sp

.param lead=94p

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

* CLOCK PATH, LOADED BY THE SERIALIZER AND THE LOGIC CLOCK PIN
Xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd_clock 0 clockpath
Xserial 0 0 0 0 0 0 0 0 ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost vdd_serial 0 serializer
Cpre dpre 0 3f
Cmain dmain 0 3f
Cpost dpost 0 3f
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
Cw10 dpre 0 {0.15f*cfac*wfac}

.control
set num_threads=1
tran 0.5p 1.7n 0 0.5p
let half = v(vdd_clock)[0]/2
let low = 0.2*v(vdd_clock)[0]
let high = 0.8*v(vdd_clock)[0]

* DELAYS FROM THE BENCH CLOCKS, RISING EDGES AFTER 1 NS
meas tran ref2 when v(clk2p)=$&half rise=1 td=1n
meas tran out2 when v(clk2out)=$&half rise=1 td=$&ref2
meas tran true2 when v(ck2)=$&half rise=1 td=$&ref2
meas tran comp2 when v(ck2b)=$&half fall=1 td=$&ref2
meas tran ref4 when v(clk4p)=$&half rise=1 td=1n
meas tran true4 when v(ck4)=$&half rise=1 td=$&ref4
meas tran comp4 when v(ck4b)=$&half fall=1 td=$&ref4
meas tran ref8 when v(clk8p)=$&half rise=1 td=1n
meas tran true8 when v(ck8)=$&half rise=1 td=$&ref8
meas tran comp8 when v(ck8b)=$&half fall=1 td=$&ref8
let clk2out_delay = 1e12*(out2 - ref2)
let ck2_delay = 1e12*(true2 - ref2)
let ck4_delay = 1e12*(true4 - ref4)
let ck8_delay = 1e12*(true8 - ref8)
echo "clk2out_delay = $&clk2out_delay"
echo "ck2_delay = $&ck2_delay"
echo "ck4_delay = $&ck4_delay"
echo "ck8_delay = $&ck8_delay"

* TRUE TO COMPLEMENT SKEW
let ck2_skew = 1e12*(true2 - comp2)
let ck4_skew = 1e12*(true4 - comp4)
let ck8_skew = 1e12*(true8 - comp8)
echo "ck2_skew = $&ck2_skew"
echo "ck4_skew = $&ck4_skew"
echo "ck8_skew = $&ck8_skew"

* EDGES, 20 TO 80 %
meas tran ck8_rise trig v(ck8) val=$&low rise=1 td=1n targ v(ck8) val=$&high rise=1 td=1n
meas tran ck8_fall trig v(ck8) val=$&high fall=1 td=1n targ v(ck8) val=$&low fall=1 td=1n
meas tran ck8b_rise trig v(ck8b) val=$&low rise=1 td=1n targ v(ck8b) val=$&high rise=1 td=1n
meas tran ck8b_fall trig v(ck8b) val=$&high fall=1 td=1n targ v(ck8b) val=$&low fall=1 td=1n
meas tran ck4_rise trig v(ck4) val=$&low rise=1 td=1n targ v(ck4) val=$&high rise=1 td=1n
meas tran ck4_fall trig v(ck4) val=$&high fall=1 td=1n targ v(ck4) val=$&low fall=1 td=1n
meas tran ck2_rise trig v(ck2) val=$&low rise=1 td=1n targ v(ck2) val=$&high rise=1 td=1n
meas tran ck2_fall trig v(ck2) val=$&high fall=1 td=1n targ v(ck2) val=$&low fall=1 td=1n
let ck8_edge = 1e12*max(max(ck8_rise, ck8_fall), max(ck8b_rise, ck8b_fall))
let ck4_edge = 1e12*max(ck4_rise, ck4_fall)
let ck2_edge = 1e12*max(ck2_rise, ck2_fall)
echo "ck8_edge_max = $&ck8_edge"
echo "ck4_edge_max = $&ck4_edge"
echo "ck2_edge_max = $&ck2_edge"

* UI MISMATCH OF CK8 AGAINST CK8B, FOUR PERIODS
let ck8_diff = v(ck8) - v(ck8b)
let high_time = 0
let j = 1
while j <= 4
  meas tran rise_j when ck8_diff=0 rise=$&j td=1n
  meas tran fall_j when ck8_diff=0 fall=1 td=$&rise_j
  let high_time = high_time + fall_j - rise_j
  let j = j + 1
end
meas tran rise_first when ck8_diff=0 rise=1 td=1n
meas tran rise_last when ck8_diff=0 rise=5 td=1n
let ck8_mismatch = 1e12*(2*high_time/4 - (rise_last - rise_first)/4)
echo "ck8_mismatch = $&ck8_mismatch"

* POWER
meas tran clock_current avg i(Vclock) from=1n to=1.5n
let clock_power = -1e6*clock_current*v(vdd_clock)[0]
echo "clock_power_uw = $&clock_power"
.endc
.end
