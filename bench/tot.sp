tot: time over threshold from 4 to 25 ke- at 0 and 1 nA
.include $ROOT/bench/tot_body.spice
.end
