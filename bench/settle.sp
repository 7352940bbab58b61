driver settling after a supply ramp, an enable, the start of data and a post-code step

.include $ROOT/spice/driver.sp
.include $ROOT/build/bench/channel.sp
.include $ROOT/bench/parts/receiver.sp

* CODE LEVELS FROM THE LOGIC
.subckt levels_reset post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/reset.sp
.ends levels_reset
.subckt levels_disabled post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/disabled.sp
.ends levels_disabled
.subckt levels_post15 post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en
.include $ROOT/build/codes/post15.sp
.ends levels_post15
xreset r_post0 r_post1 r_post2 r_post3 r_tail0 r_tail1 r_tail2 r_cm0 r_cm1 r_en levels_reset
xdisabled d_post0 d_post1 d_post2 d_post3 d_tail0 d_tail1 d_tail2 d_cm0 d_cm1 d_en levels_disabled
xpost15 p_post0 p_post1 p_post2 p_post3 p_tail0 p_tail1 p_tail2 p_cm0 p_cm1 p_en levels_post15

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 0.3n {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 0.3n 50u)

* EVENTS
* disabled from 40 to 44 ns, PRBS7 from 60 ns, post code 0 to 15 at 76.5 ns
* Code edges are 50 ps. With 20 ps edges the solver stopped at the enable edge at
* ss_cold (timestep too small), with no sign of it in the circuit.
venable enable_step 0 pwl(0 0 40n 0 40.05n 1 44n 1 44.05n 0)
vpost post_step 0 pwl(0 0 76.5n 0 76.55n 1)

* CODES
* Each pin moves between two level sets that the logic wrote, and follows the supply
* during the ramp as a logic output would.
bpost0 post0_source 0 v = (v(r_post0) + (v(p_post0) - v(r_post0))*v(post_step))*v(vdd)/{vdd}
bpost1 post1_source 0 v = (v(r_post1) + (v(p_post1) - v(r_post1))*v(post_step))*v(vdd)/{vdd}
bpost2 post2_source 0 v = (v(r_post2) + (v(p_post2) - v(r_post2))*v(post_step))*v(vdd)/{vdd}
bpost3 post3_source 0 v = (v(r_post3) + (v(p_post3) - v(r_post3))*v(post_step))*v(vdd)/{vdd}
ben en_source 0 v = (v(r_en) + (v(d_en) - v(r_en))*v(enable_step))*v(vdd)/{vdd}
btail0 tail0_source 0 v = v(r_tail0)*v(vdd)/{vdd}
btail1 tail1_source 0 v = v(r_tail1)*v(vdd)/{vdd}
btail2 tail2_source 0 v = v(r_tail2)*v(vdd)/{vdd}
bcm0 cm0_source 0 v = v(r_cm0)*v(vdd)/{vdd}
bcm1 cm1_source 0 v = v(r_cm1)*v(vdd)/{vdd}
rpost0 post0_source post0 50
rpost1 post1_source post1 50
rpost2 post2_source post2 50
rpost3 post3_source post3 50
ren en_source en 50
rtail0 tail0_source tail0 50
rtail1 tail1_source tail1 50
rtail2 tail2_source tail2 50
rcm0 cm0_source cm0 50
rcm1 cm1_source cm1 50

* DATA
* static zeros, then PRBS7 from 60 ns, dpost one UI behind dmain
vdmain dmain_source 0 pwl(
+ 0.0p 0 60375.0p 0 60387.0p {vdd} 60437.5p {vdd} 60449.5p 0 60750.0p 0 60762.0p {vdd} 60875.0p {vdd}
+ 60887.0p 0 61125.0p 0 61137.0p {vdd} 61187.5p {vdd} 61199.5p 0 61250.0p 0 61262.0p {vdd} 61312.5p {vdd}
+ 61324.5p 0 61500.0p 0 61512.0p {vdd} 61750.0p {vdd} 61762.0p 0 61875.0p 0 61887.0p {vdd} 61937.5p {vdd}
+ 61949.5p 0 62125.0p 0 62137.0p {vdd} 62187.5p {vdd} 62199.5p 0 62250.0p 0 62262.0p {vdd} 62375.0p {vdd}
+ 62387.0p 0 62500.0p 0 62512.0p {vdd} 62687.5p {vdd} 62699.5p 0 62750.0p 0 62762.0p {vdd} 62812.5p {vdd}
+ 62824.5p 0 62875.0p 0 62887.0p {vdd} 62937.5p {vdd} 62949.5p 0 63062.5p 0 63074.5p {vdd} 63375.0p {vdd}
+ 63387.0p 0 63437.5p 0 63449.5p {vdd} 63500.0p {vdd} 63512.0p 0 63750.0p 0 63762.0p {vdd} 63937.5p {vdd}
+ 63949.5p 0 64125.0p 0 64137.0p {vdd} 64187.5p {vdd} 64199.5p 0 64312.5p 0 64324.5p {vdd} 64375.0p {vdd}
+ 64387.0p 0 64500.0p 0 64512.0p {vdd} 64625.0p {vdd} 64637.0p 0 64687.5p 0 64699.5p {vdd} 64812.5p {vdd}
+ 64824.5p 0 64875.0p 0 64887.0p {vdd} 64937.5p {vdd} 64949.5p 0 65000.0p 0 65012.0p {vdd} 65125.0p {vdd}
+ 65137.0p 0 65187.5p 0 65199.5p {vdd} 65437.5p {vdd} 65449.5p 0 65500.0p 0 65512.0p {vdd} 65625.0p {vdd}
+ 65637.0p 0 65812.5p 0 65824.5p {vdd} 65937.5p {vdd} 65949.5p 0 66000.0p 0 66012.0p {vdd} 66062.5p {vdd}
+ 66074.5p 0 66187.5p 0 66199.5p {vdd} 66250.0p {vdd} 66262.0p 0 66312.5p 0 66324.5p {vdd} 66500.0p {vdd}
+ 66512.0p 0 66562.5p 0 66574.5p {vdd} 66750.0p {vdd} 66762.0p 0 66875.0p 0 66887.0p {vdd} 67000.0p {vdd}
+ 67012.0p 0 67125.0p 0 67137.0p {vdd} 67187.5p {vdd} 67199.5p 0 67250.0p 0 67262.0p {vdd} 67312.5p {vdd}
+ 67324.5p 0 67375.0p 0 67387.0p {vdd} 67437.5p {vdd} 67449.5p 0 67500.0p 0 67512.0p {vdd} 67937.5p {vdd}
+ 67949.5p 0 68312.5p 0 68324.5p {vdd} 68375.0p {vdd} 68387.0p 0 68687.5p 0 68699.5p {vdd} 68812.5p {vdd}
+ 68824.5p 0 69062.5p 0 69074.5p {vdd} 69125.0p {vdd} 69137.0p 0 69187.5p 0 69199.5p {vdd} 69250.0p {vdd}
+ 69262.0p 0 69437.5p 0 69449.5p {vdd} 69687.5p {vdd} 69699.5p 0 69812.5p 0 69824.5p {vdd} 69875.0p {vdd}
+ 69887.0p 0 70062.5p 0 70074.5p {vdd} 70125.0p {vdd} 70137.0p 0 70187.5p 0 70199.5p {vdd} 70312.5p {vdd}
+ 70324.5p 0 70437.5p 0 70449.5p {vdd} 70625.0p {vdd} 70637.0p 0 70687.5p 0 70699.5p {vdd} 70750.0p {vdd}
+ 70762.0p 0 70812.5p 0 70824.5p {vdd} 70875.0p {vdd} 70887.0p 0 71000.0p 0 71012.0p {vdd} 71312.5p {vdd}
+ 71324.5p 0 71375.0p 0 71387.0p {vdd} 71437.5p {vdd} 71449.5p 0 71687.5p 0 71699.5p {vdd} 71875.0p {vdd}
+ 71887.0p 0 72062.5p 0 72074.5p {vdd} 72125.0p {vdd} 72137.0p 0 72250.0p 0 72262.0p {vdd} 72312.5p {vdd}
+ 72324.5p 0 72437.5p 0 72449.5p {vdd} 72562.5p {vdd} 72574.5p 0 72625.0p 0 72637.0p {vdd} 72750.0p {vdd}
+ 72762.0p 0 72812.5p 0 72824.5p {vdd} 72875.0p {vdd} 72887.0p 0 72937.5p 0 72949.5p {vdd} 73062.5p {vdd}
+ 73074.5p 0 73125.0p 0 73137.0p {vdd} 73375.0p {vdd} 73387.0p 0 73437.5p 0 73449.5p {vdd} 73562.5p {vdd}
+ 73574.5p 0 73750.0p 0 73762.0p {vdd} 73875.0p {vdd} 73887.0p 0 73937.5p 0 73949.5p {vdd} 74000.0p {vdd}
+ 74012.0p 0 74125.0p 0 74137.0p {vdd} 74187.5p {vdd} 74199.5p 0 74250.0p 0 74262.0p {vdd} 74437.5p {vdd}
+ 74449.5p 0 74500.0p 0 74512.0p {vdd} 74687.5p {vdd} 74699.5p 0 74812.5p 0 74824.5p {vdd} 74937.5p {vdd}
+ 74949.5p 0 75062.5p 0 75074.5p {vdd} 75125.0p {vdd} 75137.0p 0 75187.5p 0 75199.5p {vdd} 75250.0p {vdd}
+ 75262.0p 0 75312.5p 0 75324.5p {vdd} 75375.0p {vdd} 75387.0p 0 75437.5p 0 75449.5p {vdd} 75875.0p {vdd}
+ 75887.0p 0 76250.0p 0 76262.0p {vdd} 76312.5p {vdd} 76324.5p 0 76625.0p 0 76637.0p {vdd} 76750.0p {vdd}
+ 76762.0p 0 77000.0p 0 77012.0p {vdd} 77062.5p {vdd} 77074.5p 0 77125.0p 0 77137.0p {vdd} 77187.5p {vdd}
+ 77199.5p 0 77375.0p 0 77387.0p {vdd} 77625.0p {vdd} 77637.0p 0 77750.0p 0 77762.0p {vdd} 77812.5p {vdd}
+ 77824.5p 0 78000.0p 0 78012.0p {vdd} 78062.5p {vdd} 78074.5p 0 78125.0p 0 78137.0p {vdd} 78250.0p {vdd}
+ 78262.0p 0 78375.0p 0 78387.0p {vdd} 78562.5p {vdd} 78574.5p 0 78625.0p 0 78637.0p {vdd} 78687.5p {vdd}
+ 78699.5p 0 78750.0p 0 78762.0p {vdd} 78812.5p {vdd} 78824.5p 0 78937.5p 0 78949.5p {vdd} 79250.0p {vdd}
+ 79262.0p 0 79312.5p 0 79324.5p {vdd} 79375.0p {vdd} 79387.0p 0 79625.0p 0 79637.0p {vdd} 79812.5p {vdd}
+ 79824.5p 0 80000.0p 0 80012.0p {vdd} 80062.5p {vdd} 80074.5p 0 80187.5p 0 80199.5p {vdd} 80250.0p {vdd}
+ 80262.0p 0 80375.0p 0 80387.0p {vdd} 80500.0p {vdd} 80512.0p 0 80562.5p 0 80574.5p {vdd} 80687.5p {vdd}
+ 80699.5p 0 80750.0p 0 80762.0p {vdd} 80812.5p {vdd} 80824.5p 0 80875.0p 0 80887.0p {vdd} 81000.0p {vdd}
+ 81012.0p 0 81062.5p 0 81074.5p {vdd} 81312.5p {vdd} 81324.5p 0 81375.0p 0 81387.0p {vdd} 81500.0p {vdd}
+ 81512.0p 0 81687.5p 0 81699.5p {vdd} 81812.5p {vdd} 81824.5p 0 81875.0p 0 81887.0p {vdd} 81937.5p {vdd}
+ 81949.5p 0 82062.5p 0 82074.5p {vdd} 82125.0p {vdd} 82137.0p 0 82187.5p 0 82199.5p {vdd} 82375.0p {vdd}
+ 82387.0p 0 82437.5p 0 82449.5p {vdd} 82625.0p {vdd} 82637.0p 0 82750.0p 0 82762.0p {vdd} 82875.0p {vdd}
+ 82887.0p 0 83000.0p 0 83012.0p {vdd} 83062.5p {vdd} 83074.5p 0 83125.0p 0 83137.0p {vdd} 83187.5p {vdd}
+ 83199.5p 0 83250.0p 0 83262.0p {vdd} 83312.5p {vdd} 83324.5p 0 83375.0p 0 83387.0p {vdd} 83812.5p {vdd}
+ 83824.5p 0 84187.5p 0 84199.5p {vdd} 84250.0p {vdd} 84262.0p 0 84562.5p 0 84574.5p {vdd} 84687.5p {vdd}
+ 84699.5p 0 84937.5p 0 84949.5p {vdd} 85000.0p {vdd} 85012.0p 0 85062.5p 0 85074.5p {vdd} 85125.0p {vdd}
+ 85137.0p 0 85312.5p 0 85324.5p {vdd} 85562.5p {vdd} 85574.5p 0 85687.5p 0 85699.5p {vdd} 85750.0p {vdd}
+ 85762.0p 0 85937.5p 0 85949.5p {vdd} 86000.0p {vdd} 86012.0p 0 86062.5p 0 86074.5p {vdd} 86187.5p {vdd}
+ 86199.5p 0 86312.5p 0 86324.5p {vdd} 86500.0p {vdd} 86512.0p 0 86562.5p 0 86574.5p {vdd} 86625.0p {vdd}
+ 86637.0p 0 86687.5p 0 86699.5p {vdd} 86750.0p {vdd} 86762.0p 0 86875.0p 0 86887.0p {vdd} 87187.5p {vdd}
+ 87199.5p 0 87250.0p 0 87262.0p {vdd} 87312.5p {vdd} 87324.5p 0 87562.5p 0 87574.5p {vdd} 87750.0p {vdd}
+ 87762.0p 0 87937.5p 0 87949.5p {vdd} 88000.0p {vdd} 88012.0p 0 88125.0p 0 88137.0p {vdd} 88187.5p {vdd}
+ 88199.5p 0 88312.5p 0 88324.5p {vdd} 88437.5p {vdd} 88449.5p 0 88500.0p 0 88512.0p {vdd} 88625.0p {vdd}
+ 88637.0p 0 88687.5p 0 88699.5p {vdd} 88750.0p {vdd} 88762.0p 0 88812.5p 0 88824.5p {vdd} 88937.5p {vdd}
+ 88949.5p 0 89000.0p 0 89012.0p {vdd} 89250.0p {vdd} 89262.0p 0 89312.5p 0 89324.5p {vdd} 89437.5p {vdd}
+ 89449.5p 0 89625.0p 0 89637.0p {vdd} 89750.0p {vdd} 89762.0p 0 89812.5p 0 89824.5p {vdd} 89875.0p {vdd}
+ 89887.0p 0 90000.0p 0 90012.0p {vdd} 90062.5p {vdd} 90074.5p 0 90125.0p 0 90137.0p {vdd} 90312.5p {vdd}
+ 90324.5p 0 90375.0p 0 90387.0p {vdd} 90562.5p {vdd} 90574.5p 0 90687.5p 0 90699.5p {vdd} 90812.5p {vdd}
+ 90824.5p 0 90937.5p 0 90949.5p {vdd} 91000.0p {vdd} 91012.0p 0 91062.5p 0 91074.5p {vdd} 91125.0p {vdd}
+ 91137.0p 0 91187.5p 0 91199.5p {vdd} 91250.0p {vdd} 91262.0p 0 91312.5p 0 91324.5p {vdd} 91750.0p {vdd}
+ 91762.0p 0 92125.0p 0 92137.0p {vdd} 92187.5p {vdd} 92199.5p 0 92500.0p 0 92512.0p {vdd})
rdmain dmain_source dmain 50
vdpost dpost_source 0 pwl(
+ 0.0p 0 60437.5p 0 60449.5p {vdd} 60500.0p {vdd} 60512.0p 0 60812.5p 0 60824.5p {vdd} 60937.5p {vdd}
+ 60949.5p 0 61187.5p 0 61199.5p {vdd} 61250.0p {vdd} 61262.0p 0 61312.5p 0 61324.5p {vdd} 61375.0p {vdd}
+ 61387.0p 0 61562.5p 0 61574.5p {vdd} 61812.5p {vdd} 61824.5p 0 61937.5p 0 61949.5p {vdd} 62000.0p {vdd}
+ 62012.0p 0 62187.5p 0 62199.5p {vdd} 62250.0p {vdd} 62262.0p 0 62312.5p 0 62324.5p {vdd} 62437.5p {vdd}
+ 62449.5p 0 62562.5p 0 62574.5p {vdd} 62750.0p {vdd} 62762.0p 0 62812.5p 0 62824.5p {vdd} 62875.0p {vdd}
+ 62887.0p 0 62937.5p 0 62949.5p {vdd} 63000.0p {vdd} 63012.0p 0 63125.0p 0 63137.0p {vdd} 63437.5p {vdd}
+ 63449.5p 0 63500.0p 0 63512.0p {vdd} 63562.5p {vdd} 63574.5p 0 63812.5p 0 63824.5p {vdd} 64000.0p {vdd}
+ 64012.0p 0 64187.5p 0 64199.5p {vdd} 64250.0p {vdd} 64262.0p 0 64375.0p 0 64387.0p {vdd} 64437.5p {vdd}
+ 64449.5p 0 64562.5p 0 64574.5p {vdd} 64687.5p {vdd} 64699.5p 0 64750.0p 0 64762.0p {vdd} 64875.0p {vdd}
+ 64887.0p 0 64937.5p 0 64949.5p {vdd} 65000.0p {vdd} 65012.0p 0 65062.5p 0 65074.5p {vdd} 65187.5p {vdd}
+ 65199.5p 0 65250.0p 0 65262.0p {vdd} 65500.0p {vdd} 65512.0p 0 65562.5p 0 65574.5p {vdd} 65687.5p {vdd}
+ 65699.5p 0 65875.0p 0 65887.0p {vdd} 66000.0p {vdd} 66012.0p 0 66062.5p 0 66074.5p {vdd} 66125.0p {vdd}
+ 66137.0p 0 66250.0p 0 66262.0p {vdd} 66312.5p {vdd} 66324.5p 0 66375.0p 0 66387.0p {vdd} 66562.5p {vdd}
+ 66574.5p 0 66625.0p 0 66637.0p {vdd} 66812.5p {vdd} 66824.5p 0 66937.5p 0 66949.5p {vdd} 67062.5p {vdd}
+ 67074.5p 0 67187.5p 0 67199.5p {vdd} 67250.0p {vdd} 67262.0p 0 67312.5p 0 67324.5p {vdd} 67375.0p {vdd}
+ 67387.0p 0 67437.5p 0 67449.5p {vdd} 67500.0p {vdd} 67512.0p 0 67562.5p 0 67574.5p {vdd} 68000.0p {vdd}
+ 68012.0p 0 68375.0p 0 68387.0p {vdd} 68437.5p {vdd} 68449.5p 0 68750.0p 0 68762.0p {vdd} 68875.0p {vdd}
+ 68887.0p 0 69125.0p 0 69137.0p {vdd} 69187.5p {vdd} 69199.5p 0 69250.0p 0 69262.0p {vdd} 69312.5p {vdd}
+ 69324.5p 0 69500.0p 0 69512.0p {vdd} 69750.0p {vdd} 69762.0p 0 69875.0p 0 69887.0p {vdd} 69937.5p {vdd}
+ 69949.5p 0 70125.0p 0 70137.0p {vdd} 70187.5p {vdd} 70199.5p 0 70250.0p 0 70262.0p {vdd} 70375.0p {vdd}
+ 70387.0p 0 70500.0p 0 70512.0p {vdd} 70687.5p {vdd} 70699.5p 0 70750.0p 0 70762.0p {vdd} 70812.5p {vdd}
+ 70824.5p 0 70875.0p 0 70887.0p {vdd} 70937.5p {vdd} 70949.5p 0 71062.5p 0 71074.5p {vdd} 71375.0p {vdd}
+ 71387.0p 0 71437.5p 0 71449.5p {vdd} 71500.0p {vdd} 71512.0p 0 71750.0p 0 71762.0p {vdd} 71937.5p {vdd}
+ 71949.5p 0 72125.0p 0 72137.0p {vdd} 72187.5p {vdd} 72199.5p 0 72312.5p 0 72324.5p {vdd} 72375.0p {vdd}
+ 72387.0p 0 72500.0p 0 72512.0p {vdd} 72625.0p {vdd} 72637.0p 0 72687.5p 0 72699.5p {vdd} 72812.5p {vdd}
+ 72824.5p 0 72875.0p 0 72887.0p {vdd} 72937.5p {vdd} 72949.5p 0 73000.0p 0 73012.0p {vdd} 73125.0p {vdd}
+ 73137.0p 0 73187.5p 0 73199.5p {vdd} 73437.5p {vdd} 73449.5p 0 73500.0p 0 73512.0p {vdd} 73625.0p {vdd}
+ 73637.0p 0 73812.5p 0 73824.5p {vdd} 73937.5p {vdd} 73949.5p 0 74000.0p 0 74012.0p {vdd} 74062.5p {vdd}
+ 74074.5p 0 74187.5p 0 74199.5p {vdd} 74250.0p {vdd} 74262.0p 0 74312.5p 0 74324.5p {vdd} 74500.0p {vdd}
+ 74512.0p 0 74562.5p 0 74574.5p {vdd} 74750.0p {vdd} 74762.0p 0 74875.0p 0 74887.0p {vdd} 75000.0p {vdd}
+ 75012.0p 0 75125.0p 0 75137.0p {vdd} 75187.5p {vdd} 75199.5p 0 75250.0p 0 75262.0p {vdd} 75312.5p {vdd}
+ 75324.5p 0 75375.0p 0 75387.0p {vdd} 75437.5p {vdd} 75449.5p 0 75500.0p 0 75512.0p {vdd} 75937.5p {vdd}
+ 75949.5p 0 76312.5p 0 76324.5p {vdd} 76375.0p {vdd} 76387.0p 0 76687.5p 0 76699.5p {vdd} 76812.5p {vdd}
+ 76824.5p 0 77062.5p 0 77074.5p {vdd} 77125.0p {vdd} 77137.0p 0 77187.5p 0 77199.5p {vdd} 77250.0p {vdd}
+ 77262.0p 0 77437.5p 0 77449.5p {vdd} 77687.5p {vdd} 77699.5p 0 77812.5p 0 77824.5p {vdd} 77875.0p {vdd}
+ 77887.0p 0 78062.5p 0 78074.5p {vdd} 78125.0p {vdd} 78137.0p 0 78187.5p 0 78199.5p {vdd} 78312.5p {vdd}
+ 78324.5p 0 78437.5p 0 78449.5p {vdd} 78625.0p {vdd} 78637.0p 0 78687.5p 0 78699.5p {vdd} 78750.0p {vdd}
+ 78762.0p 0 78812.5p 0 78824.5p {vdd} 78875.0p {vdd} 78887.0p 0 79000.0p 0 79012.0p {vdd} 79312.5p {vdd}
+ 79324.5p 0 79375.0p 0 79387.0p {vdd} 79437.5p {vdd} 79449.5p 0 79687.5p 0 79699.5p {vdd} 79875.0p {vdd}
+ 79887.0p 0 80062.5p 0 80074.5p {vdd} 80125.0p {vdd} 80137.0p 0 80250.0p 0 80262.0p {vdd} 80312.5p {vdd}
+ 80324.5p 0 80437.5p 0 80449.5p {vdd} 80562.5p {vdd} 80574.5p 0 80625.0p 0 80637.0p {vdd} 80750.0p {vdd}
+ 80762.0p 0 80812.5p 0 80824.5p {vdd} 80875.0p {vdd} 80887.0p 0 80937.5p 0 80949.5p {vdd} 81062.5p {vdd}
+ 81074.5p 0 81125.0p 0 81137.0p {vdd} 81375.0p {vdd} 81387.0p 0 81437.5p 0 81449.5p {vdd} 81562.5p {vdd}
+ 81574.5p 0 81750.0p 0 81762.0p {vdd} 81875.0p {vdd} 81887.0p 0 81937.5p 0 81949.5p {vdd} 82000.0p {vdd}
+ 82012.0p 0 82125.0p 0 82137.0p {vdd} 82187.5p {vdd} 82199.5p 0 82250.0p 0 82262.0p {vdd} 82437.5p {vdd}
+ 82449.5p 0 82500.0p 0 82512.0p {vdd} 82687.5p {vdd} 82699.5p 0 82812.5p 0 82824.5p {vdd} 82937.5p {vdd}
+ 82949.5p 0 83062.5p 0 83074.5p {vdd} 83125.0p {vdd} 83137.0p 0 83187.5p 0 83199.5p {vdd} 83250.0p {vdd}
+ 83262.0p 0 83312.5p 0 83324.5p {vdd} 83375.0p {vdd} 83387.0p 0 83437.5p 0 83449.5p {vdd} 83875.0p {vdd}
+ 83887.0p 0 84250.0p 0 84262.0p {vdd} 84312.5p {vdd} 84324.5p 0 84625.0p 0 84637.0p {vdd} 84750.0p {vdd}
+ 84762.0p 0 85000.0p 0 85012.0p {vdd} 85062.5p {vdd} 85074.5p 0 85125.0p 0 85137.0p {vdd} 85187.5p {vdd}
+ 85199.5p 0 85375.0p 0 85387.0p {vdd} 85625.0p {vdd} 85637.0p 0 85750.0p 0 85762.0p {vdd} 85812.5p {vdd}
+ 85824.5p 0 86000.0p 0 86012.0p {vdd} 86062.5p {vdd} 86074.5p 0 86125.0p 0 86137.0p {vdd} 86250.0p {vdd}
+ 86262.0p 0 86375.0p 0 86387.0p {vdd} 86562.5p {vdd} 86574.5p 0 86625.0p 0 86637.0p {vdd} 86687.5p {vdd}
+ 86699.5p 0 86750.0p 0 86762.0p {vdd} 86812.5p {vdd} 86824.5p 0 86937.5p 0 86949.5p {vdd} 87250.0p {vdd}
+ 87262.0p 0 87312.5p 0 87324.5p {vdd} 87375.0p {vdd} 87387.0p 0 87625.0p 0 87637.0p {vdd} 87812.5p {vdd}
+ 87824.5p 0 88000.0p 0 88012.0p {vdd} 88062.5p {vdd} 88074.5p 0 88187.5p 0 88199.5p {vdd} 88250.0p {vdd}
+ 88262.0p 0 88375.0p 0 88387.0p {vdd} 88500.0p {vdd} 88512.0p 0 88562.5p 0 88574.5p {vdd} 88687.5p {vdd}
+ 88699.5p 0 88750.0p 0 88762.0p {vdd} 88812.5p {vdd} 88824.5p 0 88875.0p 0 88887.0p {vdd} 89000.0p {vdd}
+ 89012.0p 0 89062.5p 0 89074.5p {vdd} 89312.5p {vdd} 89324.5p 0 89375.0p 0 89387.0p {vdd} 89500.0p {vdd}
+ 89512.0p 0 89687.5p 0 89699.5p {vdd} 89812.5p {vdd} 89824.5p 0 89875.0p 0 89887.0p {vdd} 89937.5p {vdd}
+ 89949.5p 0 90062.5p 0 90074.5p {vdd} 90125.0p {vdd} 90137.0p 0 90187.5p 0 90199.5p {vdd} 90375.0p {vdd}
+ 90387.0p 0 90437.5p 0 90449.5p {vdd} 90625.0p {vdd} 90637.0p 0 90750.0p 0 90762.0p {vdd} 90875.0p {vdd}
+ 90887.0p 0 91000.0p 0 91012.0p {vdd} 91062.5p {vdd} 91074.5p 0 91125.0p 0 91137.0p {vdd} 91187.5p {vdd}
+ 91199.5p 0 91250.0p 0 91262.0p {vdd} 91312.5p {vdd} 91324.5p 0 91375.0p 0 91387.0p {vdd} 91812.5p {vdd}
+ 91824.5p 0 92187.5p 0 92199.5p {vdd} 92250.0p {vdd} 92262.0p 0 92562.5p 0 92574.5p {vdd})
rdpost dpost_source dpost 50

* DRIVER, CHANNEL AND RECEIVER
xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver
xchannel txp txn rxp rxn channel
xreceiver rxp rxn rxload

* PORT WIRE LOADS
cwdmain dmain 0 {0.15f*cfac*wfac}
cwdpost dpost 0 {0.15f*cfac*wfac}
cwiref iref 0 {0.15f*cfac*wfac}
cwtxp txp 0 {0.15f*cfac*wfac}
cwtxn txn 0 {0.15f*cfac*wfac}
cwpost0 post0 0 {0.15f*cfac*wfac}
cwpost1 post1 0 {0.15f*cfac*wfac}
cwpost2 post2 0 {0.15f*cfac*wfac}
cwpost3 post3 0 {0.15f*cfac*wfac}
cwen en 0 {0.15f*cfac*wfac}
cwtail0 tail0 0 {0.15f*cfac*wfac}
cwtail1 tail1 0 {0.15f*cfac*wfac}
cwtail2 tail2 0 {0.15f*cfac*wfac}
cwcm0 cm0 0 {0.15f*cfac*wfac}
cwcm1 cm1 0 {0.15f*cfac*wfac}

* The run starts from zero on every node (uic), so the supply ramp is the first event.
* Gear with a 10 ps step ceiling. At 25 ps the solver stopped at the enable edge
* (timestep too small at node iref) at tt and ss_cold.
.options klu method=gear reltol=3e-3 vntol=1e-5 abstol=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(txp) v(txn) v(en) v(post0) v(dmain)
tran 1p 92.5n 0 10p uic
wrdata settle.dat v(vdd) v(txp) v(txn) v(en) v(post0) v(dmain)
.endc
.end
