* channel awake from the start: pd, boost and park low, tail code 0, trim mid-scale
.param tail_code1=0 tail_code0=0

vpd pd_drive 0 0
rpd pd_drive pd 1k
vboost boost_drive 0 0
rboost boost_drive boost 1k
vpark park_drive 0 0
rpark park_drive park 1k
vkrum1 krum1_drive 0 {tail_code1*vdd}
rkrum1 krum1_drive krum1 1k
vkrum0 krum0_drive 0 {tail_code0*vdd}
rkrum0 krum0_drive krum0 1k
vtrim3 trim3_drive 0 {vdd}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
iiref vdd iref dc {iref_a}
