* durbridge bridge driver
.subckt driver_core dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2
+ cm0 cm1 en iref tapp tapn sensep sensen txp txn vdd vss

* PREDRIVERS
* The four main predrivers share their outputs, one for every 8 units. The pre and post
* predrivers share theirs within their tap, about one for every 4 units, so that every group
* of a tap switches on the same edge whatever its size. Each predriver drives the PMOS and
* NMOS switches apart, so that their crossings overlap, and holds every switch on while disabled.
xpremain0 dmain en mainp_pgate mainn_pgate mainp_ngate mainn_ngate vdd vss predriver
xpremain1 dmain en mainp_pgate mainn_pgate mainp_ngate mainn_ngate vdd vss predriver
xpremain2 dmain en mainp_pgate mainn_pgate mainp_ngate mainn_ngate vdd vss predriver
xpremain3 dmain en mainp_pgate mainn_pgate mainp_ngate mainn_ngate vdd vss predriver
xprepre0 dpre en prep_pgate pren_pgate prep_ngate pren_ngate vdd vss predriver
xprepre1 dpre en prep_pgate pren_pgate prep_ngate pren_ngate vdd vss predriver
xprepost0 dpost en postp_pgate postn_pgate postp_ngate postn_ngate vdd vss predriver
xprepost1 dpost en postp_pgate postn_pgate postp_ngate postn_ngate vdd vss predriver
xprepost2 dpost en postp_pgate postn_pgate postp_ngate postn_ngate vdd vss predriver
xprepost3 dpost en postp_pgate postn_pgate postp_ngate postn_ngate vdd vss predriver
xprepost4 dpost en postp_pgate postn_pgate postp_ngate postn_ngate vdd vss predriver

* MAIN TAP
xmain0 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain1 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain2 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain3 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain4 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain5 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain6 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain7 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain8 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain9 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain10 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain11 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain12 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain13 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain14 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain15 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain16 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain17 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain18 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain19 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain20 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain21 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain22 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain23 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain24 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain25 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain26 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain27 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain28 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain29 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain30 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit
xmain31 mainp_pgate mainn_pgate mainp_ngate mainn_ngate corep coren pmain nmain vdd vss bridge_unit

* PRE TAP
* The pre and post taps are driven inverted, so their true and complement inputs are swapped.
xpre0_0 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre0 npre0 vdd vss bridge_unit
xpre1_0 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre1 npre1 vdd vss bridge_unit
xpre1_1 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre1 npre1 vdd vss bridge_unit
xpre2_0 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre2 npre2 vdd vss bridge_unit
xpre2_1 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre2 npre2 vdd vss bridge_unit
xpre2_2 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre2 npre2 vdd vss bridge_unit
xpre2_3 pren_pgate prep_pgate pren_ngate prep_ngate corep coren ppre2 npre2 vdd vss bridge_unit

* POST TAP
xpost0_0 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost0 npost0 vdd vss bridge_unit
xpost1_0 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost1 npost1 vdd vss bridge_unit
xpost1_1 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost1 npost1 vdd vss bridge_unit
xpost2_0 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost2 npost2 vdd vss bridge_unit
xpost2_1 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost2 npost2 vdd vss bridge_unit
xpost2_2 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost2 npost2 vdd vss bridge_unit
xpost2_3 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost2 npost2 vdd vss bridge_unit
xpost3_0 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_1 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_2 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_3 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_4 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_5 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_6 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost3_7 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost3 npost3 vdd vss bridge_unit
xpost4_0 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost4 npost4 vdd vss bridge_unit
xpost4_1 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost4 npost4 vdd vss bridge_unit
xpost4_2 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost4 npost4 vdd vss bridge_unit
xpost4_3 postn_pgate postp_pgate postn_ngate postp_ngate corep coren ppost4 npost4 vdd vss bridge_unit

* BIAS AND COMMON MODE
xtail iref tail0 tail1 tail2 pre0 pre1 pre2 post0 post1 post2 post3 post4 nmain npre0 npre1 npre2 npost0 npost1 npost2 npost3 npost4
+ pre0_n pre1_n pre2_n post0_n post1_n post2_n post3_n post4_n pcode vdd vss tail_dac
xcmfb sensep sensen vref nmain pre0 pre1 pre2 post0 post1 post2 post3 post4 pre0_n pre1_n pre2_n post0_n post1_n post2_n post3_n post4_n
+ pcode pmain ppre0 ppre1 ppre2 ppost0 ppost1 ppost2 ppost3 ppost4 vdd vss cmfb
xcmref cm0 cm1 vref vdd vss cm_ref

* TERMINATION AND PADS
* The bridge and the termination sit behind the pads' series resistors, which take 5 ohm
* of each 50 ohm side. The resistance brings the real part of the pads' impedance back up at
* 8 GHz, where the capacitance at the core side pulls it down.
xterm corep coren tapp tapn centre vss termination
xpadp txp corep vss pad
xpadn txn coren vss pad

* WIRE LOADS
cw1 mainp_pgate 0 {0.15f*cfac*wfac}
cw2 mainn_pgate 0 {0.15f*cfac*wfac}
cw3 mainp_ngate 0 {0.15f*cfac*wfac}
cw4 mainn_ngate 0 {0.15f*cfac*wfac}
cw5 prep_pgate 0 {0.15f*cfac*wfac}
cw6 pren_pgate 0 {0.15f*cfac*wfac}
cw7 prep_ngate 0 {0.15f*cfac*wfac}
cw8 pren_ngate 0 {0.15f*cfac*wfac}
cw9 postp_pgate 0 {0.15f*cfac*wfac}
cw10 postn_pgate 0 {0.15f*cfac*wfac}
cw11 postp_ngate 0 {0.15f*cfac*wfac}
cw12 postn_ngate 0 {0.15f*cfac*wfac}
cw13 pmain 0 {0.15f*cfac*wfac}
cw14 nmain 0 {0.15f*cfac*wfac}
cw15 ppre0 0 {0.15f*cfac*wfac}
cw16 ppre1 0 {0.15f*cfac*wfac}
cw17 ppre2 0 {0.15f*cfac*wfac}
cw18 ppost0 0 {0.15f*cfac*wfac}
cw19 ppost1 0 {0.15f*cfac*wfac}
cw20 ppost2 0 {0.15f*cfac*wfac}
cw21 ppost3 0 {0.15f*cfac*wfac}
cw22 ppost4 0 {0.15f*cfac*wfac}
cw23 npre0 0 {0.15f*cfac*wfac}
cw24 npre1 0 {0.15f*cfac*wfac}
cw25 npre2 0 {0.15f*cfac*wfac}
cw26 npost0 0 {0.15f*cfac*wfac}
cw27 npost1 0 {0.15f*cfac*wfac}
cw28 npost2 0 {0.15f*cfac*wfac}
cw29 npost3 0 {0.15f*cfac*wfac}
cw30 npost4 0 {0.15f*cfac*wfac}
cw31 pre0_n 0 {0.15f*cfac*wfac}
cw32 pre1_n 0 {0.15f*cfac*wfac}
cw33 pre2_n 0 {0.15f*cfac*wfac}
cw34 post0_n 0 {0.15f*cfac*wfac}
cw35 post1_n 0 {0.15f*cfac*wfac}
cw36 post2_n 0 {0.15f*cfac*wfac}
cw37 post3_n 0 {0.15f*cfac*wfac}
cw38 post4_n 0 {0.15f*cfac*wfac}
cw39 vref 0 {0.15f*cfac*wfac}
cw40 pcode 0 {0.15f*cfac*wfac}
cw41 centre 0 {0.15f*cfac*wfac}
cw42 corep 0 {0.15f*cfac*wfac}
cw43 coren 0 {0.15f*cfac*wfac}
.ends driver_core

* PRODUCT LEVEL
* The sense gates are pins of driver_core, so that the loop bench opens the loop on
* this same netlist.
.subckt driver dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss
xcore dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en iref
+ tapp tapn tapp tapn txp txn vdd vss driver_core
cw1 tapp 0 {0.15f*cfac*wfac}
cw2 tapn 0 {0.15f*cfac*wfac}
.ends driver
