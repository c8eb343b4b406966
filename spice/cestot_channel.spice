* cestot channel: the analog channel with its logic
* channel_logic (d_cosim on the Verilated cestot_logic) and the bridge models to_digital and
* to_analog are defined by the deck, which knows where the build put the shared library

.subckt cestot_channel clk rst_n enable cfg_shift cfg_din rd_shift rd_dout overflow pd
+ in tp vtp_lo vtp_hi vgnd vfbk vth iref vdd vss

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd vss cestot_afe

* logic
alogic [clk rst_n enable disc_logic cfg_shift cfg_din rd_shift]
+ [rd_dout pd_logic boost_logic park_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ krum1_logic krum0_logic overflow] channel_logic

* discriminator into the synchroniser
xdisc_buffer disc vss vss vdd vdd disc_pin sky130_fd_sc_hd__buf_1
adisc [disc_pin] [disc_logic] to_digital

* logic outputs onto the analog pins through kit buffers
apd [pd_logic] [pd_drive] to_analog
aboost [boost_logic] [boost_drive] to_analog
apark [park_logic] [park_drive] to_analog
atrim3 [trim3_logic] [trim3_drive] to_analog
atrim2 [trim2_logic] [trim2_drive] to_analog
atrim1 [trim1_logic] [trim1_drive] to_analog
atrim0 [trim0_logic] [trim0_drive] to_analog
akrum1 [krum1_logic] [krum1_drive] to_analog
akrum0 [krum0_logic] [krum0_drive] to_analog
xpd_buffer pd_drive vss vss vdd vdd pd sky130_fd_sc_hd__buf_1
xboost_buffer boost_drive vss vss vdd vdd boost sky130_fd_sc_hd__buf_1
xpark_buffer park_drive vss vss vdd vdd park sky130_fd_sc_hd__buf_1
xtrim3_buffer trim3_drive vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim2_buffer trim2_drive vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim1_buffer trim1_drive vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim0_buffer trim0_drive vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xkrum1_buffer krum1_drive vss vss vdd vdd krum1 sky130_fd_sc_hd__buf_1
xkrum0_buffer krum0_drive vss vss vdd vdd krum0 sky130_fd_sc_hd__buf_1

.ends cestot_channel
