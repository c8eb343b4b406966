tot_code3: time over threshold at the highest Krummenacher tail code
.include $ROOT/bench/tot_body.spice
.param tail_code1=1 tail_code0=1
.end
