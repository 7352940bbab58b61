.subckt rxload inp inn
* bench part, so no rfac or cfac
Rp inp ctr 50
Rn ctr inn 50
Cp inp 0 150f
Cn inn 0 150f
.ends rxload
