* behavioural stand-in: clock receivers as smooth comparators, no duty adjustment
.subckt clockpath clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss
b8 ck8 vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(clk8p) - v(clk8n))))
b8b ck8b vss v = v(vdd)*(0.5 - 0.5*tanh(20*(v(clk8p) - v(clk8n))))
b4 ck4 vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(clk4p) - v(clk4n))))
b4b ck4b vss v = v(vdd)*(0.5 - 0.5*tanh(20*(v(clk4p) - v(clk4n))))
b2 ck2 vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(clk2p) - v(clk2n))))
b2b ck2b vss v = v(vdd)*(0.5 - 0.5*tanh(20*(v(clk2p) - v(clk2n))))
b2o clk2out vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(clk2p) - v(clk2n))))
.ends clockpath
