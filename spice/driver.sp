* durbridge bridge driver
.subckt driver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss

* PREDRIVERS
* The four main predrivers share their outputs, one for every 8 units. The four post
* predrivers share theirs too, one for every 4 units, so that every post group switches
* on the same edge whatever its size.
xpremain0 dmain mainp mainn vdd vss predriver
xpremain1 dmain mainp mainn vdd vss predriver
xpremain2 dmain mainp mainn vdd vss predriver
xpremain3 dmain mainp mainn vdd vss predriver
xprepost0 dpost postp postn vdd vss predriver
xprepost1 dpost postp postn vdd vss predriver
xprepost2 dpost postp postn vdd vss predriver
xprepost3 dpost postp postn vdd vss predriver

* MAIN TAP
xmain0 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain1 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain2 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain3 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain4 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain5 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain6 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain7 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain8 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain9 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain10 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain11 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain12 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain13 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain14 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain15 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain16 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain17 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain18 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain19 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain20 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain21 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain22 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain23 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain24 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain25 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain26 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain27 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain28 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain29 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain30 mainp mainn txp txn pmain nmain vdd vss bridge_unit
xmain31 mainp mainn txp txn pmain nmain vdd vss bridge_unit

* POST TAP
* The post tap is driven inverted, so its true and complement inputs are swapped.
xpost0_0 postn postp txp txn ppost0 npost0 vdd vss bridge_unit
xpost1_0 postn postp txp txn ppost1 npost1 vdd vss bridge_unit
xpost1_1 postn postp txp txn ppost1 npost1 vdd vss bridge_unit
xpost2_0 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost2_1 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost2_2 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost2_3 postn postp txp txn ppost2 npost2 vdd vss bridge_unit
xpost3_0 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_1 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_2 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_3 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_4 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_5 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_6 postn postp txp txn ppost3 npost3 vdd vss bridge_unit
xpost3_7 postn postp txp txn ppost3 npost3 vdd vss bridge_unit

* BIAS AND COMMON MODE
xtail iref tail0 tail1 tail2 en post0 post1 post2 post3 nmain npost0 npost1 npost2 npost3
+ post0_n post1_n post2_n post3_n vdd vss tail_dac
xcmfb tapp tapn vref nmain en post0 post1 post2 post3 post0_n post1_n post2_n post3_n
+ pmain ppost0 ppost1 ppost2 ppost3 vdd vss cmfb
xcmref cm0 cm1 vref vdd vss cm_ref

* TERMINATION AND PADS
xterm txp txn tapp tapn centre vss termination
xpadp txp vss pad
xpadn txn vss pad

* WIRE LOADS
cw1 mainp 0 {0.15f*cfac*wfac}
cw2 mainn 0 {0.15f*cfac*wfac}
cw3 postp 0 {0.15f*cfac*wfac}
cw4 postn 0 {0.15f*cfac*wfac}
cw11 pmain 0 {0.15f*cfac*wfac}
cw12 nmain 0 {0.15f*cfac*wfac}
cw13 ppost0 0 {0.15f*cfac*wfac}
cw14 ppost1 0 {0.15f*cfac*wfac}
cw15 ppost2 0 {0.15f*cfac*wfac}
cw16 ppost3 0 {0.15f*cfac*wfac}
cw17 npost0 0 {0.15f*cfac*wfac}
cw18 npost1 0 {0.15f*cfac*wfac}
cw19 npost2 0 {0.15f*cfac*wfac}
cw20 npost3 0 {0.15f*cfac*wfac}
cw21 post0_n 0 {0.15f*cfac*wfac}
cw22 post1_n 0 {0.15f*cfac*wfac}
cw23 post2_n 0 {0.15f*cfac*wfac}
cw24 post3_n 0 {0.15f*cfac*wfac}
cw25 vref 0 {0.15f*cfac*wfac}
cw26 tapp 0 {0.15f*cfac*wfac}
cw27 tapn 0 {0.15f*cfac*wfac}
cw28 centre 0 {0.15f*cfac*wfac}
.ends driver
