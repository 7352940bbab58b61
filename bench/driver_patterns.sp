* written by bench/driver_patterns.py
* bits start at 2 ns, 62.5 ps each, 12 ps edges

* eight zeros, then PRBS7 twice
.subckt driver_prbs7 dmain dpost
vdmain dmain_source 0 pwl(
+ 0.0p 0 2875.0p 0 2887.0p {vdd} 2937.5p {vdd} 2949.5p 0 3250.0p 0 3262.0p {vdd} 3375.0p {vdd}
+ 3387.0p 0 3625.0p 0 3637.0p {vdd} 3687.5p {vdd} 3699.5p 0 3750.0p 0 3762.0p {vdd} 3812.5p {vdd}
+ 3824.5p 0 4000.0p 0 4012.0p {vdd} 4250.0p {vdd} 4262.0p 0 4375.0p 0 4387.0p {vdd} 4437.5p {vdd}
+ 4449.5p 0 4625.0p 0 4637.0p {vdd} 4687.5p {vdd} 4699.5p 0 4750.0p 0 4762.0p {vdd} 4875.0p {vdd}
+ 4887.0p 0 5000.0p 0 5012.0p {vdd} 5187.5p {vdd} 5199.5p 0 5250.0p 0 5262.0p {vdd} 5312.5p {vdd}
+ 5324.5p 0 5375.0p 0 5387.0p {vdd} 5437.5p {vdd} 5449.5p 0 5562.5p 0 5574.5p {vdd} 5875.0p {vdd}
+ 5887.0p 0 5937.5p 0 5949.5p {vdd} 6000.0p {vdd} 6012.0p 0 6250.0p 0 6262.0p {vdd} 6437.5p {vdd}
+ 6449.5p 0 6625.0p 0 6637.0p {vdd} 6687.5p {vdd} 6699.5p 0 6812.5p 0 6824.5p {vdd} 6875.0p {vdd}
+ 6887.0p 0 7000.0p 0 7012.0p {vdd} 7125.0p {vdd} 7137.0p 0 7187.5p 0 7199.5p {vdd} 7312.5p {vdd}
+ 7324.5p 0 7375.0p 0 7387.0p {vdd} 7437.5p {vdd} 7449.5p 0 7500.0p 0 7512.0p {vdd} 7625.0p {vdd}
+ 7637.0p 0 7687.5p 0 7699.5p {vdd} 7937.5p {vdd} 7949.5p 0 8000.0p 0 8012.0p {vdd} 8125.0p {vdd}
+ 8137.0p 0 8312.5p 0 8324.5p {vdd} 8437.5p {vdd} 8449.5p 0 8500.0p 0 8512.0p {vdd} 8562.5p {vdd}
+ 8574.5p 0 8687.5p 0 8699.5p {vdd} 8750.0p {vdd} 8762.0p 0 8812.5p 0 8824.5p {vdd} 9000.0p {vdd}
+ 9012.0p 0 9062.5p 0 9074.5p {vdd} 9250.0p {vdd} 9262.0p 0 9375.0p 0 9387.0p {vdd} 9500.0p {vdd}
+ 9512.0p 0 9625.0p 0 9637.0p {vdd} 9687.5p {vdd} 9699.5p 0 9750.0p 0 9762.0p {vdd} 9812.5p {vdd}
+ 9824.5p 0 9875.0p 0 9887.0p {vdd} 9937.5p {vdd} 9949.5p 0 10000.0p 0 10012.0p {vdd} 10437.5p {vdd}
+ 10449.5p 0 10812.5p 0 10824.5p {vdd} 10875.0p {vdd} 10887.0p 0 11187.5p 0 11199.5p {vdd} 11312.5p {vdd}
+ 11324.5p 0 11562.5p 0 11574.5p {vdd} 11625.0p {vdd} 11637.0p 0 11687.5p 0 11699.5p {vdd} 11750.0p {vdd}
+ 11762.0p 0 11937.5p 0 11949.5p {vdd} 12187.5p {vdd} 12199.5p 0 12312.5p 0 12324.5p {vdd} 12375.0p {vdd}
+ 12387.0p 0 12562.5p 0 12574.5p {vdd} 12625.0p {vdd} 12637.0p 0 12687.5p 0 12699.5p {vdd} 12812.5p {vdd}
+ 12824.5p 0 12937.5p 0 12949.5p {vdd} 13125.0p {vdd} 13137.0p 0 13187.5p 0 13199.5p {vdd} 13250.0p {vdd}
+ 13262.0p 0 13312.5p 0 13324.5p {vdd} 13375.0p {vdd} 13387.0p 0 13500.0p 0 13512.0p {vdd} 13812.5p {vdd}
+ 13824.5p 0 13875.0p 0 13887.0p {vdd} 13937.5p {vdd} 13949.5p 0 14187.5p 0 14199.5p {vdd} 14375.0p {vdd}
+ 14387.0p 0 14562.5p 0 14574.5p {vdd} 14625.0p {vdd} 14637.0p 0 14750.0p 0 14762.0p {vdd} 14812.5p {vdd}
+ 14824.5p 0 14937.5p 0 14949.5p {vdd} 15062.5p {vdd} 15074.5p 0 15125.0p 0 15137.0p {vdd} 15250.0p {vdd}
+ 15262.0p 0 15312.5p 0 15324.5p {vdd} 15375.0p {vdd} 15387.0p 0 15437.5p 0 15449.5p {vdd} 15562.5p {vdd}
+ 15574.5p 0 15625.0p 0 15637.0p {vdd} 15875.0p {vdd} 15887.0p 0 15937.5p 0 15949.5p {vdd} 16062.5p {vdd}
+ 16074.5p 0 16250.0p 0 16262.0p {vdd} 16375.0p {vdd} 16387.0p 0 16437.5p 0 16449.5p {vdd} 16500.0p {vdd}
+ 16512.0p 0 16625.0p 0 16637.0p {vdd} 16687.5p {vdd} 16699.5p 0 16750.0p 0 16762.0p {vdd} 16937.5p {vdd}
+ 16949.5p 0 17000.0p 0 17012.0p {vdd} 17187.5p {vdd} 17199.5p 0 17312.5p 0 17324.5p {vdd} 17437.5p {vdd}
+ 17449.5p 0 17562.5p 0 17574.5p {vdd} 17625.0p {vdd} 17637.0p 0 17687.5p 0 17699.5p {vdd} 17750.0p {vdd}
+ 17762.0p 0 17812.5p 0 17824.5p {vdd} 17875.0p {vdd} 17887.0p 0 17937.5p 0 17949.5p {vdd})
rdmain dmain_source dmain 50
vdpost dpost_source 0 pwl(
+ 0.0p 0 2937.5p 0 2949.5p {vdd} 3000.0p {vdd} 3012.0p 0 3312.5p 0 3324.5p {vdd} 3437.5p {vdd}
+ 3449.5p 0 3687.5p 0 3699.5p {vdd} 3750.0p {vdd} 3762.0p 0 3812.5p 0 3824.5p {vdd} 3875.0p {vdd}
+ 3887.0p 0 4062.5p 0 4074.5p {vdd} 4312.5p {vdd} 4324.5p 0 4437.5p 0 4449.5p {vdd} 4500.0p {vdd}
+ 4512.0p 0 4687.5p 0 4699.5p {vdd} 4750.0p {vdd} 4762.0p 0 4812.5p 0 4824.5p {vdd} 4937.5p {vdd}
+ 4949.5p 0 5062.5p 0 5074.5p {vdd} 5250.0p {vdd} 5262.0p 0 5312.5p 0 5324.5p {vdd} 5375.0p {vdd}
+ 5387.0p 0 5437.5p 0 5449.5p {vdd} 5500.0p {vdd} 5512.0p 0 5625.0p 0 5637.0p {vdd} 5937.5p {vdd}
+ 5949.5p 0 6000.0p 0 6012.0p {vdd} 6062.5p {vdd} 6074.5p 0 6312.5p 0 6324.5p {vdd} 6500.0p {vdd}
+ 6512.0p 0 6687.5p 0 6699.5p {vdd} 6750.0p {vdd} 6762.0p 0 6875.0p 0 6887.0p {vdd} 6937.5p {vdd}
+ 6949.5p 0 7062.5p 0 7074.5p {vdd} 7187.5p {vdd} 7199.5p 0 7250.0p 0 7262.0p {vdd} 7375.0p {vdd}
+ 7387.0p 0 7437.5p 0 7449.5p {vdd} 7500.0p {vdd} 7512.0p 0 7562.5p 0 7574.5p {vdd} 7687.5p {vdd}
+ 7699.5p 0 7750.0p 0 7762.0p {vdd} 8000.0p {vdd} 8012.0p 0 8062.5p 0 8074.5p {vdd} 8187.5p {vdd}
+ 8199.5p 0 8375.0p 0 8387.0p {vdd} 8500.0p {vdd} 8512.0p 0 8562.5p 0 8574.5p {vdd} 8625.0p {vdd}
+ 8637.0p 0 8750.0p 0 8762.0p {vdd} 8812.5p {vdd} 8824.5p 0 8875.0p 0 8887.0p {vdd} 9062.5p {vdd}
+ 9074.5p 0 9125.0p 0 9137.0p {vdd} 9312.5p {vdd} 9324.5p 0 9437.5p 0 9449.5p {vdd} 9562.5p {vdd}
+ 9574.5p 0 9687.5p 0 9699.5p {vdd} 9750.0p {vdd} 9762.0p 0 9812.5p 0 9824.5p {vdd} 9875.0p {vdd}
+ 9887.0p 0 9937.5p 0 9949.5p {vdd} 10000.0p {vdd} 10012.0p 0 10062.5p 0 10074.5p {vdd} 10500.0p {vdd}
+ 10512.0p 0 10875.0p 0 10887.0p {vdd} 10937.5p {vdd} 10949.5p 0 11250.0p 0 11262.0p {vdd} 11375.0p {vdd}
+ 11387.0p 0 11625.0p 0 11637.0p {vdd} 11687.5p {vdd} 11699.5p 0 11750.0p 0 11762.0p {vdd} 11812.5p {vdd}
+ 11824.5p 0 12000.0p 0 12012.0p {vdd} 12250.0p {vdd} 12262.0p 0 12375.0p 0 12387.0p {vdd} 12437.5p {vdd}
+ 12449.5p 0 12625.0p 0 12637.0p {vdd} 12687.5p {vdd} 12699.5p 0 12750.0p 0 12762.0p {vdd} 12875.0p {vdd}
+ 12887.0p 0 13000.0p 0 13012.0p {vdd} 13187.5p {vdd} 13199.5p 0 13250.0p 0 13262.0p {vdd} 13312.5p {vdd}
+ 13324.5p 0 13375.0p 0 13387.0p {vdd} 13437.5p {vdd} 13449.5p 0 13562.5p 0 13574.5p {vdd} 13875.0p {vdd}
+ 13887.0p 0 13937.5p 0 13949.5p {vdd} 14000.0p {vdd} 14012.0p 0 14250.0p 0 14262.0p {vdd} 14437.5p {vdd}
+ 14449.5p 0 14625.0p 0 14637.0p {vdd} 14687.5p {vdd} 14699.5p 0 14812.5p 0 14824.5p {vdd} 14875.0p {vdd}
+ 14887.0p 0 15000.0p 0 15012.0p {vdd} 15125.0p {vdd} 15137.0p 0 15187.5p 0 15199.5p {vdd} 15312.5p {vdd}
+ 15324.5p 0 15375.0p 0 15387.0p {vdd} 15437.5p {vdd} 15449.5p 0 15500.0p 0 15512.0p {vdd} 15625.0p {vdd}
+ 15637.0p 0 15687.5p 0 15699.5p {vdd} 15937.5p {vdd} 15949.5p 0 16000.0p 0 16012.0p {vdd} 16125.0p {vdd}
+ 16137.0p 0 16312.5p 0 16324.5p {vdd} 16437.5p {vdd} 16449.5p 0 16500.0p 0 16512.0p {vdd} 16562.5p {vdd}
+ 16574.5p 0 16687.5p 0 16699.5p {vdd} 16750.0p {vdd} 16762.0p 0 16812.5p 0 16824.5p {vdd} 17000.0p {vdd}
+ 17012.0p 0 17062.5p 0 17074.5p {vdd} 17250.0p {vdd} 17262.0p 0 17375.0p 0 17387.0p {vdd} 17500.0p {vdd}
+ 17512.0p 0 17625.0p 0 17637.0p {vdd} 17687.5p {vdd} 17699.5p 0 17750.0p 0 17762.0p {vdd} 17812.5p {vdd}
+ 17824.5p 0 17875.0p 0 17887.0p {vdd} 17937.5p {vdd} 17949.5p 0 18000.0p 0 18012.0p {vdd})
rdpost dpost_source dpost 50
.ends driver_prbs7

* eight zeros, then PRBS7 three times
.subckt driver_prbs7_long dmain dpost
vdmain dmain_source 0 pwl(
+ 0.0p 0 2875.0p 0 2887.0p {vdd} 2937.5p {vdd} 2949.5p 0 3250.0p 0 3262.0p {vdd} 3375.0p {vdd}
+ 3387.0p 0 3625.0p 0 3637.0p {vdd} 3687.5p {vdd} 3699.5p 0 3750.0p 0 3762.0p {vdd} 3812.5p {vdd}
+ 3824.5p 0 4000.0p 0 4012.0p {vdd} 4250.0p {vdd} 4262.0p 0 4375.0p 0 4387.0p {vdd} 4437.5p {vdd}
+ 4449.5p 0 4625.0p 0 4637.0p {vdd} 4687.5p {vdd} 4699.5p 0 4750.0p 0 4762.0p {vdd} 4875.0p {vdd}
+ 4887.0p 0 5000.0p 0 5012.0p {vdd} 5187.5p {vdd} 5199.5p 0 5250.0p 0 5262.0p {vdd} 5312.5p {vdd}
+ 5324.5p 0 5375.0p 0 5387.0p {vdd} 5437.5p {vdd} 5449.5p 0 5562.5p 0 5574.5p {vdd} 5875.0p {vdd}
+ 5887.0p 0 5937.5p 0 5949.5p {vdd} 6000.0p {vdd} 6012.0p 0 6250.0p 0 6262.0p {vdd} 6437.5p {vdd}
+ 6449.5p 0 6625.0p 0 6637.0p {vdd} 6687.5p {vdd} 6699.5p 0 6812.5p 0 6824.5p {vdd} 6875.0p {vdd}
+ 6887.0p 0 7000.0p 0 7012.0p {vdd} 7125.0p {vdd} 7137.0p 0 7187.5p 0 7199.5p {vdd} 7312.5p {vdd}
+ 7324.5p 0 7375.0p 0 7387.0p {vdd} 7437.5p {vdd} 7449.5p 0 7500.0p 0 7512.0p {vdd} 7625.0p {vdd}
+ 7637.0p 0 7687.5p 0 7699.5p {vdd} 7937.5p {vdd} 7949.5p 0 8000.0p 0 8012.0p {vdd} 8125.0p {vdd}
+ 8137.0p 0 8312.5p 0 8324.5p {vdd} 8437.5p {vdd} 8449.5p 0 8500.0p 0 8512.0p {vdd} 8562.5p {vdd}
+ 8574.5p 0 8687.5p 0 8699.5p {vdd} 8750.0p {vdd} 8762.0p 0 8812.5p 0 8824.5p {vdd} 9000.0p {vdd}
+ 9012.0p 0 9062.5p 0 9074.5p {vdd} 9250.0p {vdd} 9262.0p 0 9375.0p 0 9387.0p {vdd} 9500.0p {vdd}
+ 9512.0p 0 9625.0p 0 9637.0p {vdd} 9687.5p {vdd} 9699.5p 0 9750.0p 0 9762.0p {vdd} 9812.5p {vdd}
+ 9824.5p 0 9875.0p 0 9887.0p {vdd} 9937.5p {vdd} 9949.5p 0 10000.0p 0 10012.0p {vdd} 10437.5p {vdd}
+ 10449.5p 0 10812.5p 0 10824.5p {vdd} 10875.0p {vdd} 10887.0p 0 11187.5p 0 11199.5p {vdd} 11312.5p {vdd}
+ 11324.5p 0 11562.5p 0 11574.5p {vdd} 11625.0p {vdd} 11637.0p 0 11687.5p 0 11699.5p {vdd} 11750.0p {vdd}
+ 11762.0p 0 11937.5p 0 11949.5p {vdd} 12187.5p {vdd} 12199.5p 0 12312.5p 0 12324.5p {vdd} 12375.0p {vdd}
+ 12387.0p 0 12562.5p 0 12574.5p {vdd} 12625.0p {vdd} 12637.0p 0 12687.5p 0 12699.5p {vdd} 12812.5p {vdd}
+ 12824.5p 0 12937.5p 0 12949.5p {vdd} 13125.0p {vdd} 13137.0p 0 13187.5p 0 13199.5p {vdd} 13250.0p {vdd}
+ 13262.0p 0 13312.5p 0 13324.5p {vdd} 13375.0p {vdd} 13387.0p 0 13500.0p 0 13512.0p {vdd} 13812.5p {vdd}
+ 13824.5p 0 13875.0p 0 13887.0p {vdd} 13937.5p {vdd} 13949.5p 0 14187.5p 0 14199.5p {vdd} 14375.0p {vdd}
+ 14387.0p 0 14562.5p 0 14574.5p {vdd} 14625.0p {vdd} 14637.0p 0 14750.0p 0 14762.0p {vdd} 14812.5p {vdd}
+ 14824.5p 0 14937.5p 0 14949.5p {vdd} 15062.5p {vdd} 15074.5p 0 15125.0p 0 15137.0p {vdd} 15250.0p {vdd}
+ 15262.0p 0 15312.5p 0 15324.5p {vdd} 15375.0p {vdd} 15387.0p 0 15437.5p 0 15449.5p {vdd} 15562.5p {vdd}
+ 15574.5p 0 15625.0p 0 15637.0p {vdd} 15875.0p {vdd} 15887.0p 0 15937.5p 0 15949.5p {vdd} 16062.5p {vdd}
+ 16074.5p 0 16250.0p 0 16262.0p {vdd} 16375.0p {vdd} 16387.0p 0 16437.5p 0 16449.5p {vdd} 16500.0p {vdd}
+ 16512.0p 0 16625.0p 0 16637.0p {vdd} 16687.5p {vdd} 16699.5p 0 16750.0p 0 16762.0p {vdd} 16937.5p {vdd}
+ 16949.5p 0 17000.0p 0 17012.0p {vdd} 17187.5p {vdd} 17199.5p 0 17312.5p 0 17324.5p {vdd} 17437.5p {vdd}
+ 17449.5p 0 17562.5p 0 17574.5p {vdd} 17625.0p {vdd} 17637.0p 0 17687.5p 0 17699.5p {vdd} 17750.0p {vdd}
+ 17762.0p 0 17812.5p 0 17824.5p {vdd} 17875.0p {vdd} 17887.0p 0 17937.5p 0 17949.5p {vdd} 18375.0p {vdd}
+ 18387.0p 0 18750.0p 0 18762.0p {vdd} 18812.5p {vdd} 18824.5p 0 19125.0p 0 19137.0p {vdd} 19250.0p {vdd}
+ 19262.0p 0 19500.0p 0 19512.0p {vdd} 19562.5p {vdd} 19574.5p 0 19625.0p 0 19637.0p {vdd} 19687.5p {vdd}
+ 19699.5p 0 19875.0p 0 19887.0p {vdd} 20125.0p {vdd} 20137.0p 0 20250.0p 0 20262.0p {vdd} 20312.5p {vdd}
+ 20324.5p 0 20500.0p 0 20512.0p {vdd} 20562.5p {vdd} 20574.5p 0 20625.0p 0 20637.0p {vdd} 20750.0p {vdd}
+ 20762.0p 0 20875.0p 0 20887.0p {vdd} 21062.5p {vdd} 21074.5p 0 21125.0p 0 21137.0p {vdd} 21187.5p {vdd}
+ 21199.5p 0 21250.0p 0 21262.0p {vdd} 21312.5p {vdd} 21324.5p 0 21437.5p 0 21449.5p {vdd} 21750.0p {vdd}
+ 21762.0p 0 21812.5p 0 21824.5p {vdd} 21875.0p {vdd} 21887.0p 0 22125.0p 0 22137.0p {vdd} 22312.5p {vdd}
+ 22324.5p 0 22500.0p 0 22512.0p {vdd} 22562.5p {vdd} 22574.5p 0 22687.5p 0 22699.5p {vdd} 22750.0p {vdd}
+ 22762.0p 0 22875.0p 0 22887.0p {vdd} 23000.0p {vdd} 23012.0p 0 23062.5p 0 23074.5p {vdd} 23187.5p {vdd}
+ 23199.5p 0 23250.0p 0 23262.0p {vdd} 23312.5p {vdd} 23324.5p 0 23375.0p 0 23387.0p {vdd} 23500.0p {vdd}
+ 23512.0p 0 23562.5p 0 23574.5p {vdd} 23812.5p {vdd} 23824.5p 0 23875.0p 0 23887.0p {vdd} 24000.0p {vdd}
+ 24012.0p 0 24187.5p 0 24199.5p {vdd} 24312.5p {vdd} 24324.5p 0 24375.0p 0 24387.0p {vdd} 24437.5p {vdd}
+ 24449.5p 0 24562.5p 0 24574.5p {vdd} 24625.0p {vdd} 24637.0p 0 24687.5p 0 24699.5p {vdd} 24875.0p {vdd}
+ 24887.0p 0 24937.5p 0 24949.5p {vdd} 25125.0p {vdd} 25137.0p 0 25250.0p 0 25262.0p {vdd} 25375.0p {vdd}
+ 25387.0p 0 25500.0p 0 25512.0p {vdd} 25562.5p {vdd} 25574.5p 0 25625.0p 0 25637.0p {vdd} 25687.5p {vdd}
+ 25699.5p 0 25750.0p 0 25762.0p {vdd} 25812.5p {vdd} 25824.5p 0 25875.0p 0 25887.0p {vdd})
rdmain dmain_source dmain 50
vdpost dpost_source 0 pwl(
+ 0.0p 0 2937.5p 0 2949.5p {vdd} 3000.0p {vdd} 3012.0p 0 3312.5p 0 3324.5p {vdd} 3437.5p {vdd}
+ 3449.5p 0 3687.5p 0 3699.5p {vdd} 3750.0p {vdd} 3762.0p 0 3812.5p 0 3824.5p {vdd} 3875.0p {vdd}
+ 3887.0p 0 4062.5p 0 4074.5p {vdd} 4312.5p {vdd} 4324.5p 0 4437.5p 0 4449.5p {vdd} 4500.0p {vdd}
+ 4512.0p 0 4687.5p 0 4699.5p {vdd} 4750.0p {vdd} 4762.0p 0 4812.5p 0 4824.5p {vdd} 4937.5p {vdd}
+ 4949.5p 0 5062.5p 0 5074.5p {vdd} 5250.0p {vdd} 5262.0p 0 5312.5p 0 5324.5p {vdd} 5375.0p {vdd}
+ 5387.0p 0 5437.5p 0 5449.5p {vdd} 5500.0p {vdd} 5512.0p 0 5625.0p 0 5637.0p {vdd} 5937.5p {vdd}
+ 5949.5p 0 6000.0p 0 6012.0p {vdd} 6062.5p {vdd} 6074.5p 0 6312.5p 0 6324.5p {vdd} 6500.0p {vdd}
+ 6512.0p 0 6687.5p 0 6699.5p {vdd} 6750.0p {vdd} 6762.0p 0 6875.0p 0 6887.0p {vdd} 6937.5p {vdd}
+ 6949.5p 0 7062.5p 0 7074.5p {vdd} 7187.5p {vdd} 7199.5p 0 7250.0p 0 7262.0p {vdd} 7375.0p {vdd}
+ 7387.0p 0 7437.5p 0 7449.5p {vdd} 7500.0p {vdd} 7512.0p 0 7562.5p 0 7574.5p {vdd} 7687.5p {vdd}
+ 7699.5p 0 7750.0p 0 7762.0p {vdd} 8000.0p {vdd} 8012.0p 0 8062.5p 0 8074.5p {vdd} 8187.5p {vdd}
+ 8199.5p 0 8375.0p 0 8387.0p {vdd} 8500.0p {vdd} 8512.0p 0 8562.5p 0 8574.5p {vdd} 8625.0p {vdd}
+ 8637.0p 0 8750.0p 0 8762.0p {vdd} 8812.5p {vdd} 8824.5p 0 8875.0p 0 8887.0p {vdd} 9062.5p {vdd}
+ 9074.5p 0 9125.0p 0 9137.0p {vdd} 9312.5p {vdd} 9324.5p 0 9437.5p 0 9449.5p {vdd} 9562.5p {vdd}
+ 9574.5p 0 9687.5p 0 9699.5p {vdd} 9750.0p {vdd} 9762.0p 0 9812.5p 0 9824.5p {vdd} 9875.0p {vdd}
+ 9887.0p 0 9937.5p 0 9949.5p {vdd} 10000.0p {vdd} 10012.0p 0 10062.5p 0 10074.5p {vdd} 10500.0p {vdd}
+ 10512.0p 0 10875.0p 0 10887.0p {vdd} 10937.5p {vdd} 10949.5p 0 11250.0p 0 11262.0p {vdd} 11375.0p {vdd}
+ 11387.0p 0 11625.0p 0 11637.0p {vdd} 11687.5p {vdd} 11699.5p 0 11750.0p 0 11762.0p {vdd} 11812.5p {vdd}
+ 11824.5p 0 12000.0p 0 12012.0p {vdd} 12250.0p {vdd} 12262.0p 0 12375.0p 0 12387.0p {vdd} 12437.5p {vdd}
+ 12449.5p 0 12625.0p 0 12637.0p {vdd} 12687.5p {vdd} 12699.5p 0 12750.0p 0 12762.0p {vdd} 12875.0p {vdd}
+ 12887.0p 0 13000.0p 0 13012.0p {vdd} 13187.5p {vdd} 13199.5p 0 13250.0p 0 13262.0p {vdd} 13312.5p {vdd}
+ 13324.5p 0 13375.0p 0 13387.0p {vdd} 13437.5p {vdd} 13449.5p 0 13562.5p 0 13574.5p {vdd} 13875.0p {vdd}
+ 13887.0p 0 13937.5p 0 13949.5p {vdd} 14000.0p {vdd} 14012.0p 0 14250.0p 0 14262.0p {vdd} 14437.5p {vdd}
+ 14449.5p 0 14625.0p 0 14637.0p {vdd} 14687.5p {vdd} 14699.5p 0 14812.5p 0 14824.5p {vdd} 14875.0p {vdd}
+ 14887.0p 0 15000.0p 0 15012.0p {vdd} 15125.0p {vdd} 15137.0p 0 15187.5p 0 15199.5p {vdd} 15312.5p {vdd}
+ 15324.5p 0 15375.0p 0 15387.0p {vdd} 15437.5p {vdd} 15449.5p 0 15500.0p 0 15512.0p {vdd} 15625.0p {vdd}
+ 15637.0p 0 15687.5p 0 15699.5p {vdd} 15937.5p {vdd} 15949.5p 0 16000.0p 0 16012.0p {vdd} 16125.0p {vdd}
+ 16137.0p 0 16312.5p 0 16324.5p {vdd} 16437.5p {vdd} 16449.5p 0 16500.0p 0 16512.0p {vdd} 16562.5p {vdd}
+ 16574.5p 0 16687.5p 0 16699.5p {vdd} 16750.0p {vdd} 16762.0p 0 16812.5p 0 16824.5p {vdd} 17000.0p {vdd}
+ 17012.0p 0 17062.5p 0 17074.5p {vdd} 17250.0p {vdd} 17262.0p 0 17375.0p 0 17387.0p {vdd} 17500.0p {vdd}
+ 17512.0p 0 17625.0p 0 17637.0p {vdd} 17687.5p {vdd} 17699.5p 0 17750.0p 0 17762.0p {vdd} 17812.5p {vdd}
+ 17824.5p 0 17875.0p 0 17887.0p {vdd} 17937.5p {vdd} 17949.5p 0 18000.0p 0 18012.0p {vdd} 18437.5p {vdd}
+ 18449.5p 0 18812.5p 0 18824.5p {vdd} 18875.0p {vdd} 18887.0p 0 19187.5p 0 19199.5p {vdd} 19312.5p {vdd}
+ 19324.5p 0 19562.5p 0 19574.5p {vdd} 19625.0p {vdd} 19637.0p 0 19687.5p 0 19699.5p {vdd} 19750.0p {vdd}
+ 19762.0p 0 19937.5p 0 19949.5p {vdd} 20187.5p {vdd} 20199.5p 0 20312.5p 0 20324.5p {vdd} 20375.0p {vdd}
+ 20387.0p 0 20562.5p 0 20574.5p {vdd} 20625.0p {vdd} 20637.0p 0 20687.5p 0 20699.5p {vdd} 20812.5p {vdd}
+ 20824.5p 0 20937.5p 0 20949.5p {vdd} 21125.0p {vdd} 21137.0p 0 21187.5p 0 21199.5p {vdd} 21250.0p {vdd}
+ 21262.0p 0 21312.5p 0 21324.5p {vdd} 21375.0p {vdd} 21387.0p 0 21500.0p 0 21512.0p {vdd} 21812.5p {vdd}
+ 21824.5p 0 21875.0p 0 21887.0p {vdd} 21937.5p {vdd} 21949.5p 0 22187.5p 0 22199.5p {vdd} 22375.0p {vdd}
+ 22387.0p 0 22562.5p 0 22574.5p {vdd} 22625.0p {vdd} 22637.0p 0 22750.0p 0 22762.0p {vdd} 22812.5p {vdd}
+ 22824.5p 0 22937.5p 0 22949.5p {vdd} 23062.5p {vdd} 23074.5p 0 23125.0p 0 23137.0p {vdd} 23250.0p {vdd}
+ 23262.0p 0 23312.5p 0 23324.5p {vdd} 23375.0p {vdd} 23387.0p 0 23437.5p 0 23449.5p {vdd} 23562.5p {vdd}
+ 23574.5p 0 23625.0p 0 23637.0p {vdd} 23875.0p {vdd} 23887.0p 0 23937.5p 0 23949.5p {vdd} 24062.5p {vdd}
+ 24074.5p 0 24250.0p 0 24262.0p {vdd} 24375.0p {vdd} 24387.0p 0 24437.5p 0 24449.5p {vdd} 24500.0p {vdd}
+ 24512.0p 0 24625.0p 0 24637.0p {vdd} 24687.5p {vdd} 24699.5p 0 24750.0p 0 24762.0p {vdd} 24937.5p {vdd}
+ 24949.5p 0 25000.0p 0 25012.0p {vdd} 25187.5p {vdd} 25199.5p 0 25312.5p 0 25324.5p {vdd} 25437.5p {vdd}
+ 25449.5p 0 25562.5p 0 25574.5p {vdd} 25625.0p {vdd} 25637.0p 0 25687.5p 0 25699.5p {vdd} 25750.0p {vdd}
+ 25762.0p 0 25812.5p 0 25824.5p {vdd} 25875.0p {vdd} 25887.0p 0 25937.5p 0 25949.5p {vdd})
rdpost dpost_source dpost 50
.ends driver_prbs7_long

* eight zeros, then 0011 repeated
.subckt driver_0011 dmain dpost
vdmain dmain_source 0 pwl(
+ 0.0p 0 2625.0p 0 2637.0p {vdd} 2750.0p {vdd} 2762.0p 0 2875.0p 0 2887.0p {vdd} 3000.0p {vdd}
+ 3012.0p 0 3125.0p 0 3137.0p {vdd} 3250.0p {vdd} 3262.0p 0 3375.0p 0 3387.0p {vdd} 3500.0p {vdd}
+ 3512.0p 0 3625.0p 0 3637.0p {vdd} 3750.0p {vdd} 3762.0p 0 3875.0p 0 3887.0p {vdd} 4000.0p {vdd}
+ 4012.0p 0 4125.0p 0 4137.0p {vdd} 4250.0p {vdd} 4262.0p 0 4375.0p 0 4387.0p {vdd} 4500.0p {vdd}
+ 4512.0p 0 4625.0p 0 4637.0p {vdd} 4750.0p {vdd} 4762.0p 0 4875.0p 0 4887.0p {vdd} 5000.0p {vdd}
+ 5012.0p 0 5125.0p 0 5137.0p {vdd} 5250.0p {vdd} 5262.0p 0 5375.0p 0 5387.0p {vdd} 5500.0p {vdd}
+ 5512.0p 0 5625.0p 0 5637.0p {vdd} 5750.0p {vdd} 5762.0p 0 5875.0p 0 5887.0p {vdd} 6000.0p {vdd}
+ 6012.0p 0 6125.0p 0 6137.0p {vdd} 6250.0p {vdd} 6262.0p 0 6375.0p 0 6387.0p {vdd} 6500.0p {vdd}
+ 6512.0p 0 6625.0p 0 6637.0p {vdd} 6750.0p {vdd} 6762.0p 0 6875.0p 0 6887.0p {vdd} 7000.0p {vdd}
+ 7012.0p 0 7125.0p 0 7137.0p {vdd} 7250.0p {vdd} 7262.0p 0 7375.0p 0 7387.0p {vdd} 7500.0p {vdd}
+ 7512.0p 0 7625.0p 0 7637.0p {vdd} 7750.0p {vdd} 7762.0p 0 7875.0p 0 7887.0p {vdd} 8000.0p {vdd}
+ 8012.0p 0 8125.0p 0 8137.0p {vdd} 8250.0p {vdd} 8262.0p 0 8375.0p 0 8387.0p {vdd})
rdmain dmain_source dmain 50
vdpost dpost_source 0 pwl(
+ 0.0p 0 2687.5p 0 2699.5p {vdd} 2812.5p {vdd} 2824.5p 0 2937.5p 0 2949.5p {vdd} 3062.5p {vdd}
+ 3074.5p 0 3187.5p 0 3199.5p {vdd} 3312.5p {vdd} 3324.5p 0 3437.5p 0 3449.5p {vdd} 3562.5p {vdd}
+ 3574.5p 0 3687.5p 0 3699.5p {vdd} 3812.5p {vdd} 3824.5p 0 3937.5p 0 3949.5p {vdd} 4062.5p {vdd}
+ 4074.5p 0 4187.5p 0 4199.5p {vdd} 4312.5p {vdd} 4324.5p 0 4437.5p 0 4449.5p {vdd} 4562.5p {vdd}
+ 4574.5p 0 4687.5p 0 4699.5p {vdd} 4812.5p {vdd} 4824.5p 0 4937.5p 0 4949.5p {vdd} 5062.5p {vdd}
+ 5074.5p 0 5187.5p 0 5199.5p {vdd} 5312.5p {vdd} 5324.5p 0 5437.5p 0 5449.5p {vdd} 5562.5p {vdd}
+ 5574.5p 0 5687.5p 0 5699.5p {vdd} 5812.5p {vdd} 5824.5p 0 5937.5p 0 5949.5p {vdd} 6062.5p {vdd}
+ 6074.5p 0 6187.5p 0 6199.5p {vdd} 6312.5p {vdd} 6324.5p 0 6437.5p 0 6449.5p {vdd} 6562.5p {vdd}
+ 6574.5p 0 6687.5p 0 6699.5p {vdd} 6812.5p {vdd} 6824.5p 0 6937.5p 0 6949.5p {vdd} 7062.5p {vdd}
+ 7074.5p 0 7187.5p 0 7199.5p {vdd} 7312.5p {vdd} 7324.5p 0 7437.5p 0 7449.5p {vdd} 7562.5p {vdd}
+ 7574.5p 0 7687.5p 0 7699.5p {vdd} 7812.5p {vdd} 7824.5p 0 7937.5p 0 7949.5p {vdd} 8062.5p {vdd}
+ 8074.5p 0 8187.5p 0 8199.5p {vdd} 8312.5p {vdd} 8324.5p 0 8437.5p 0 8449.5p {vdd})
rdpost dpost_source dpost 50
.ends driver_0011
