dcc_adjust bench: UI mismatch of the 8 GHz muxes against the DCC code

.include $ROOT/spice/clockpath.sp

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

* CODE
Vdcc0 dcc0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vdcc1 dcc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vdcc2 dcc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vdcc3 dcc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vdcc4 dcc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vdcc5 dcc5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vdcc6 dcc6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vdcc7 dcc7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* CLOCK PATH
Xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd 0 clockpath

* 8 GHZ LOAD AS IN THE SERIALIZER
* The main mux shows its tied-high input while ck8 is high, so dmain carries the UIs of the lane.
Xmain vdd 0 ck8 ck8b dmain vdd 0 latch_mux_hs
Xdelay 0 ck8 ck8b odd_late vdd 0 latch_pair
Xpost odd_late vdd ck8 ck8b dpost vdd 0 latch_mux_hs
Cmain dmain 0 3f
Cpost dpost 0 3f

* SLOWER CLOCKS, LOADED AS BY THE SERIALIZER
Cck4 ck4 0 2f
Cck4b ck4b 0 2f
Cck2 ck2 0 4f
Cck2b ck2b 0 4f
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
Cw10 odd_late 0 {0.15f*cfac*wfac}

.control
set num_threads=1

* The sweep runs the listed codes, then eight more that search bit by bit for the
* largest code whose mismatch is still negative, then that code plus one.
compose codes values 0 1 2 127 128 129 254 255
let nc = length(codes)
let table = vector(nc)
let trip = 0
let best = 0
let k = 0
while k < nc + 9

  * CODE OF THIS RUN
  if k < nc
    let c = codes[k]
  else
    let bit = nc + 7 - k
    if bit >= 0
      let c = trip + 2^bit
    else
      let c = trip + 1
    end
  end
  alterparam code = $&c
  reset
  tran 0.5p 1.6n 0 0.5p

  * UI MISMATCH OF DMAIN
  * High minus low time, averaged over six periods after 0.7 ns of start-up.
  let half = v(vdd)[0]/2
  let high = 0
  let j = 1
  while j <= 6
    meas tran rise_j when v(dmain)=$&half rise=$&j td=0.7n
    meas tran fall_j when v(dmain)=$&half fall=1 td=$&rise_j
    let high = high + fall_j - rise_j
    let j = j + 1
  end
  meas tran rise_first when v(dmain)=$&half rise=1 td=0.7n
  meas tran rise_last when v(dmain)=$&half rise=7 td=0.7n
  let period = (rise_last - rise_first)/6
  let m = 1e12*(2*high/6 - period)

  * RECORD
  if k < nc
    let table[k] = m
    echo "dcc_mismatch_$&c = $&m"
  else
    if k < nc + 8
      if m < 0
        let trip = c
        let best = m
      end
    else
      if abs(m) < abs(best)
        let trip = c
        let best = m
      end
    end
  end
  let k = k + 1
end

* STEP, RANGE ABOUT CODE 128, AND THE CODE THAT CANCELS THE BENCH MISMATCH
let lsb = (table[7] - table[0])/255
let high_side = table[7] - table[4]
let low_side = table[0] - table[4]
echo "dcc_lsb = $&lsb"
echo "dcc_range_high = $&high_side"
echo "dcc_range_low = $&low_side"
echo "dcc_cancel_code = $&trip"
echo "dcc_cancel_residual = $&best"
.endc
.end
