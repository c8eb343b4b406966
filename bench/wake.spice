* power-down until ten, the logic's wake sequence (boost 1.5 us, park 2 us), power-down again at tsleep
* awake=1 holds the channel awake from the start, so that the operating point is the settled state
* pd falls three clocks after enable, behind the logic's enable synchroniser
.param ten=0.1u tsleep=1 awake=0 latency=30n

vpd pd_drive 0 pwl(0 {vdd*(1-awake)} {ten+latency} {vdd*(1-awake)} {ten+latency+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
rpd pd_drive pd 1k
vboost boost_drive 0 pwl(0 0 {ten+latency} 0 {ten+latency+1n} {vdd*(1-awake)} {ten+latency+1.5u} {vdd*(1-awake)} {ten+latency+1.5u+1n} 0)
rboost boost_drive boost 1k
vpark park_drive 0 pwl(0 {vdd*(1-awake)} {ten+latency+2u} {vdd*(1-awake)} {ten+latency+2u+1n} 0 {tsleep} 0 {tsleep+1n} {vdd})
rpark park_drive park 1k
iiref vdd iref pwl(0 {iref_a*awake} {ten+latency} {iref_a*awake} {ten+latency+1n} {iref_a} {tsleep} {iref_a} {tsleep+1n} 0)
.include settings.spice
