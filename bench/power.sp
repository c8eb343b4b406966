power: active power after wake-up, then power-down current
.include $ROOT/bench/common.spice
.include $ROOT/bench/wake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1
.param thit=1 qhit=0 ileak=0 tsleep=14u

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
tran 5n 24u
meas tran supply avg v(vdd) from=11u to=13u
meas tran current_active avg i(vdd) from=11u to=13u
meas tran current_down avg i(vdd) from=20u to=24u
let active_uw = -current_active*supply*1e6
let pd_na = -current_down*1e9
print active_uw
print pd_na
.endc
.end
