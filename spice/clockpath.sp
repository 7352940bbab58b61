.subckt clockpath clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss

* 8 GHZ
* dcc_adjust returns the complement of its input, and clkbuf8 takes its ck from the inverting side.
Xdelay8 clk8p clk8n delayed8p delayed8n vdd vss clkdelay
Xreceive8 delayed8p delayed8n rx8p rx8n rx8x vdd vss clkrx
Xadjust rx8p dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 adjusted vdd vss dcc_adjust
Xbuffer8 adjusted ck8 ck8b vdd vss clkbuf8

* 4 AND 2 GHZ
* The 4 GHz muxes take bits that the first stage sends a clock-to-output after ck2b, so ck4 is
* delayed ahead of its receiver. ck8 carries the same delay cell, which keeps the 8 GHz muxes
* where they were against the 4 GHz bits.
Xdelay4 clk4p clk4n delayed4p delayed4n vdd vss clkdelay
Xreceive4 delayed4p delayed4n ck4 ck4b rx4x vdd vss clkrx
Xreceive2 clk2p clk2n ck2 ck2b clk2out vdd vss clkrx

* WIRE LOADS
Cw1 rx8p 0 {0.15f*cfac*wfac}
Cw2 rx8n 0 {0.15f*cfac*wfac}
Cw3 rx8x 0 {0.15f*cfac*wfac}
Cw4 adjusted 0 {0.15f*cfac*wfac}
Cw5 rx4x 0 {0.15f*cfac*wfac}
Cw6 delayed8p 0 {0.15f*cfac*wfac}
Cw7 delayed8n 0 {0.15f*cfac*wfac}
Cw8 delayed4p 0 {0.15f*cfac*wfac}
Cw9 delayed4n 0 {0.15f*cfac*wfac}
.ends
