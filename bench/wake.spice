* power-down until ten, the logic's wake sequence (boost 1.5 us, park 2 us), power-down again at tsleep
.param ten=0.1u tsleep=1

vpd pd_drive 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
rpd pd_drive pd 1k
vboost boost_drive 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {ten+1.5u} {vdd} {ten+1.5u+1n} 0)
rboost boost_drive boost 1k
vpark park_drive 0 pwl(0 {vdd} {ten+2u} {vdd} {ten+2u+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
rpark park_drive park 1k
iiref vdd iref pwl(0 0 {ten} 0 {ten+1n} {iref_a} {tsleep} {iref_a} {tsleep+1n} 0)
.include settings.spice
