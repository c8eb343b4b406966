channel: configure, wake, six hits, read out
.include $ROOT/bench/common.spice
.include $ROOT/build/channel/hits.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/cestot_afe.spice
.include $ROOT/spice/cestot_channel.spice
.option num_threads=1
.param thit=1 qhit=0 ileak=0

* the system's reference follows pd
biref vdd iref i={iref_a/(1 + exp((v(pd) - vdd/2)/0.02))}

* host: a digital clock, so the analog solver does not resolve its edges, rising at 5 ns + k 10 ns
vclock_control clock_control 0 0
aclock clock_control clk clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)
ahost [rst_n enable cfg_shift cfg_din rd_shift] host
.model host d_source(input_file="$ROOT/build/channel/stimulus.txt")

xchannel clk rst_n enable cfg_shift cfg_din rd_shift rd_dout overflow pd
+ in tp vtp_lo vtp_hi vgnd vfbk vth iref vdd 0 cestot_channel

.model channel_logic d_cosim(simulation="$ROOT/build/logic/cestot_logic_cosim.so" delay=100p)
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=2.103f t_rise=150p t_fall=150p)

* readout to the bench
aread [rd_dout overflow] [read_analog overflow_analog] to_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save read_analog overflow_analog xchannel.disc xchannel.xafe.out
tran 10n 127700n
let read = read_analog
let overflow_level = overflow_analog
let disc = xchannel.disc
let out = xchannel.xafe.out
wrdata channel.dat read overflow_level disc out
.endc
.end
