gain of the amplifier core alone: peak excursion against charge, biased from the bench
.include $ROOT/bench/common.spice
.include $ROOT/bench/core_bias.spice
.option num_threads=1
.param thit=1u qhit=0 ileak=0

xafe in vgnd vfbk vdd core_bench

.include $ROOT/bench/gain_body.spice
.end
