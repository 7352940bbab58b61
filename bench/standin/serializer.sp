* behavioural stand-in: the serial streams come from the host's Verilog through global nodes
.global l_sa_main l_sa_post
.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dmain dpost vdd vss
rm l_sa_main dmain 1
rp l_sa_post dpost 1
.ends serializer
