dcc_adjust bench: UI mismatch of the 8 GHz muxes against the DCC code

.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/interface.sp
.include $ROOT/spice/serializer.sp

.param code=128
.param lead=94p

* SUPPLY
Vsupply vdd 0 {vdd}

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

* CODE FROM THE LOGIC
* Each file holds the levels that the logic drives after reset and a DCC write with override.
* alterparam and reset pick one, so code must be one of these seven.
.if (code == 0)
.include $ROOT/build/codes/dcc0.sp
.elseif (code == 64)
.include $ROOT/build/codes/dcc64.sp
.elseif (code == 90)
.include $ROOT/build/codes/dcc90.sp
.elseif (code == 108)
.include $ROOT/build/codes/dcc108.sp
.elseif (code == 128)
.include $ROOT/build/codes/dcc128.sp
.elseif (code == 192)
.include $ROOT/build/codes/dcc192.sp
.elseif (code == 255)
.include $ROOT/build/codes/dcc255.sp
.endif

* CLOCK PATH
Xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd 0 clockpath

* 8 GHZ STAGE OF THE SERIALIZER
* even is tied high and odd low, so the pre mux shows a high level while ck8 is high and dpre
* carries the UIs of the lane, as the main mux did before the pre tap.
Xback vdd 0 ck8 ck8b dpre dmain dpost vdd 0 serializer_back
Cpre dpre 0 3f
Cmain dmain 0 3f
Cpost dpost 0 3f

* SLOWER CLOCKS, LOADED AS BY THE SERIALIZER
Cck4 ck4 0 2f
Cck4b ck4b 0 2f
Cck2 ck2 0 4f
Cck2b ck2b 0 4f
Cclk2out clk2out 0 {clk2out_load}

* WIRE LOADS
Cw1 ck8 0 {0.15f*cfac*wfac}
Cw2 ck8b 0 {0.15f*cfac*wfac}
Cw3 ck4 0 {0.15f*cfac*wfac}
Cw4 ck4b 0 {0.15f*cfac*wfac}
Cw5 ck2 0 {0.15f*cfac*wfac}
Cw6 ck2b 0 {0.15f*cfac*wfac}
Cw7 clk2out 0 {0.15f*cfac*wfac}
Cw8 dpre 0 {0.15f*cfac*wfac}
Cw9 dmain 0 {0.15f*cfac*wfac}
Cw10 dpost 0 {0.15f*cfac*wfac}

.control
set num_threads=1

compose codes values 0 64 90 108 128 192 255
let ncodes = length(codes)
let table = vector(ncodes)
let k = 0
while k < ncodes
  let c = codes[k]
  alterparam code = $&c
  reset
  tran 1p 1.1n 0 1p

  * UI MISMATCH OF DPRE
  * High minus low time over four periods after 0.4 ns of start-up.
  let half = v(vdd)[0]/2
  let high = 0
  let j = 1
  while j <= 4
    meas tran rise_j when v(dpre)=$&half rise=$&j td=0.4n
    meas tran fall_j when v(dpre)=$&half fall=1 td=$&rise_j
    let high = high + fall_j - rise_j
    let j = j + 1
  end
  meas tran rise_first when v(dpre)=$&half rise=1 td=0.4n
  meas tran rise_last when v(dpre)=$&half rise=5 td=0.4n
  let period = (rise_last - rise_first)/4
  let table[k] = 1e12*(2*high/4 - period)
  let m = table[k]
  echo "dcc_mismatch_$&c = $&m"
  let k = k + 1
end

* STEP AND RANGE ABOUT CODE 128
* The step is the mean over the whole range, from codes 0 and 255.
let lsb_ps = (table[6] - table[0])/255
let range_low_ps = table[0] - table[4]
let range_high_ps = table[6] - table[4]
echo "lsb_ps = $&lsb_ps"
echo "range_low_ps = $&range_low_ps"
echo "range_high_ps = $&range_high_ps"
let reach_ps = -range_low_ps
if range_high_ps lt reach_ps
  let reach_ps = range_high_ps
end
echo "reach_ps = $&reach_ps"

* CODE THAT CANCELS THE BENCH MISMATCH
* Linear between the two listed codes on either side of zero.
let symmetric = -1
let j = 0
while j < ncodes - 1
  if table[j] <= 0
    if table[j+1] > 0
      let symmetric = codes[j] + (codes[j+1] - codes[j])*table[j]/(table[j] - table[j+1])
    end
  end
  let j = j + 1
end
if symmetric < 0
  echo "no code from 0 to 255 cancels the bench mismatch"
else
  echo "dcc_symmetric_code = $&symmetric"
end
.endc
.end
