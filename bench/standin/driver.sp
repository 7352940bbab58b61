* behavioural stand-in: current-mode bridge with an additive post tap, ideal common mode
.subckt driver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss
bcode code vss v = (v(post0) > 0.35 ? 1 : 0) + 2*(v(post1) > 0.35 ? 1 : 0) + 4*(v(post2) > 0.35 ? 1 : 0) + 8*(v(post3) > 0.35 ? 1 : 0)
btail main vss v = 2m + 0.5m*((v(tail0) > 0.35 ? 1 : 0) + 2*(v(tail1) > 0.35 ? 1 : 0) + 4*(v(tail2) > 0.35 ? 1 : 0))
bout txn txp i = v(main)*(tanh(10*(v(dmain) - 0.35)) - v(code)/32*tanh(10*(v(dpost) - 0.35)))
rtp txp cm 50
rtn txn cm 50
vcm cm vss 0.35
cpp txp vss 150f
cpn txn vss 150f
riref iref vss 6k
bsupply vdd vss i = v(main)
.ends driver
