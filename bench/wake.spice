* power-down until ten, the logic's wake sequence (boost 1.5 us, park 2 us), power-down again at tsleep
.param ten=0.1u tsleep=1 tail_code1=0 tail_code0=0

vpd pd_drive 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
rpd pd_drive pd 1k
vboost boost_drive 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {ten+1.5u} {vdd} {ten+1.5u+1n} 0)
rboost boost_drive boost 1k
vpark park_drive 0 pwl(0 {vdd} {ten+2u} {vdd} {ten+2u+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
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
iiref vdd iref pwl(0 0 {ten} 0 {ten+1n} {iref_a} {tsleep} {iref_a} {tsleep+1n} 0)
