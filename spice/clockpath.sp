.subckt clockpath clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss

* 8 GHZ
* dcc_adjust returns the complement of its input, and clkbuf8 takes its ck from the inverting side.
Xreceive8 clk8p clk8n rx8p rx8n rx8x vdd vss clkrx
Xadjust rx8p dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 adjusted vdd vss dcc_adjust
Xbuffer8 adjusted ck8 ck8b vdd vss clkbuf8

* 4 AND 2 GHZ
Xreceive4 clk4p clk4n ck4 ck4b rx4x vdd vss clkrx
Xreceive2 clk2p clk2n ck2 ck2b clk2out vdd vss clkrx

* WIRE LOADS
Cw1 rx8p 0 {0.15f*cfac*wfac}
Cw2 rx8n 0 {0.15f*cfac*wfac}
Cw3 rx8x 0 {0.15f*cfac*wfac}
Cw4 adjusted 0 {0.15f*cfac*wfac}
Cw5 rx4x 0 {0.15f*cfac*wfac}
.ends
