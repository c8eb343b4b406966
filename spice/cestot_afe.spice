* cestot analog channel above the xschem leaves

.subckt cestot_afe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd vss

xamp in out vgnd vfbk lk vpre park vbn_tail vbp_src vbp_casc vbn_casc vbn_krum vdd vss disc vbn_timer csa_core

xbias iref pd boost park krum1 krum0 vbn_tail vbp_src vbp_casc vbn_casc vbn_krum vpre
+ vbn_disc vbn_dac vdd vss vbn_timer bias_gen

xdisc out vth trim_p trim_n vbn_disc disc pd vdd vss disc

xtrim trim3 trim2 trim1 trim0 vbn_dac trim_p trim_n vdd vss trim_dac

xinject tp vtp_lo vtp_hi in vdd vss injector

.ends cestot_afe
