gain: peak excursion against charge
.include $ROOT/bench/common.spice
.include $ROOT/bench/awake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1
.param thit=1u qhit=0 ileak=0

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.include $ROOT/bench/gain_body.spice
.end
