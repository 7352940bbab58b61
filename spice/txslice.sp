* durbridge transmitter slice
.subckt txslice clk8p clk8n clk4p clk4n clk2p clk2n iref d0 d1 d2 d3 d4 d5 d6 d7
+ pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 en
+ swap strobe clk2out decision txp txn vdd vss
xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss clockpath
xserial d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost vdd vss serializer
xdriver dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver
* The main mux follows the pre mux, so on 1010 the pads are high in the odd UI; the detector
* takes them crossed, so that its output still rises with the even UI as the duty loop reads it.
xdetect txn txp swap detectp detectn vdd vss duty_detect
xcompare detectp detectn strobe decision vdd vss strongarm

* WIRE LOADS
cw1 ck8 0 {0.15f*cfac*wfac}
cw2 ck8b 0 {0.15f*cfac*wfac}
cw3 ck4 0 {0.15f*cfac*wfac}
cw4 ck4b 0 {0.15f*cfac*wfac}
cw5 ck2 0 {0.15f*cfac*wfac}
cw6 ck2b 0 {0.15f*cfac*wfac}
cw7 dpre 0 {0.15f*cfac*wfac}
cw8 dmain 0 {0.15f*cfac*wfac}
cw9 dpost 0 {0.15f*cfac*wfac}
cw10 detectp 0 {0.15f*cfac*wfac}
cw11 detectn 0 {0.15f*cfac*wfac}

* the slice is the top of the IP, so its own pins carry their loads here
cp1 clk8p 0 {0.15f*cfac*wfac}
cp2 clk8n 0 {0.15f*cfac*wfac}
cp3 clk4p 0 {0.15f*cfac*wfac}
cp4 clk4n 0 {0.15f*cfac*wfac}
cp5 clk2p 0 {0.15f*cfac*wfac}
cp6 clk2n 0 {0.15f*cfac*wfac}
cp7 iref 0 {0.15f*cfac*wfac}
cp8 d0 0 {0.15f*cfac*wfac}
cp9 d1 0 {0.15f*cfac*wfac}
cp10 d2 0 {0.15f*cfac*wfac}
cp11 d3 0 {0.15f*cfac*wfac}
cp12 d4 0 {0.15f*cfac*wfac}
cp13 d5 0 {0.15f*cfac*wfac}
cp14 d6 0 {0.15f*cfac*wfac}
cp15 d7 0 {0.15f*cfac*wfac}
cp16 pre0 0 {0.15f*cfac*wfac}
cp17 pre1 0 {0.15f*cfac*wfac}
cp18 pre2 0 {0.15f*cfac*wfac}
cp19 post0 0 {0.15f*cfac*wfac}
cp20 post1 0 {0.15f*cfac*wfac}
cp21 post2 0 {0.15f*cfac*wfac}
cp22 post3 0 {0.15f*cfac*wfac}
cp23 post4 0 {0.15f*cfac*wfac}
cp24 tail0 0 {0.15f*cfac*wfac}
cp25 tail1 0 {0.15f*cfac*wfac}
cp26 tail2 0 {0.15f*cfac*wfac}
cp27 cm0 0 {0.15f*cfac*wfac}
cp28 cm1 0 {0.15f*cfac*wfac}
cp29 dcc0 0 {0.15f*cfac*wfac}
cp30 dcc1 0 {0.15f*cfac*wfac}
cp31 dcc2 0 {0.15f*cfac*wfac}
cp32 dcc3 0 {0.15f*cfac*wfac}
cp33 dcc4 0 {0.15f*cfac*wfac}
cp34 dcc5 0 {0.15f*cfac*wfac}
cp35 dcc6 0 {0.15f*cfac*wfac}
cp36 dcc7 0 {0.15f*cfac*wfac}
cp37 en 0 {0.15f*cfac*wfac}
cp38 swap 0 {0.15f*cfac*wfac}
cp39 strobe 0 {0.15f*cfac*wfac}
cp40 clk2out 0 {0.15f*cfac*wfac}
cp41 decision 0 {0.15f*cfac*wfac}
cp42 txp 0 {0.15f*cfac*wfac}
cp43 txn 0 {0.15f*cfac*wfac}
.ends txslice
