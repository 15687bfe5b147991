* zapduo cascode_step: lna_cascode with its pair, load, bias and followers, high and low gain side by side
.include ../../spice/lna_pair.sp
.include ../../spice/lna_load.sp
.include ../../spice/lna_bias.sp
.include ../../spice/lna_follower.sp
.include ../board.sp

vvdd vdd 0 dc {vdd}

* hi: gs low
xibh hi_ibias vdd ibias_src
xseh hi_se ctl_drive level={vdd}
xgsh hi_gs ctl_drive level=0
vsh hi_sa 0 dc 0 ac 1
rsh hi_sa hi_exta 50
xbah hi_ina hi_exta 0 board_pin
xbbh hi_inb 0 board_choke
xpairh hi_ina hi_inb hi_da hi_db hi_vbn hi_se vdd 0 lna_pair
xcash hi_da hi_db hi_oa hi_ob hi_vcas hi_gs vdd 0 lna_cascode
xloadh hi_oa hi_ob vdd 0 lna_load
xbiash hi_ibias hi_vbn hi_vcas hi_vsf hi_vtail vdd 0 lna_bias
xfolh hi_oa hi_ob hi_outp hi_outn hi_vsf hi_vtail vdd 0 lna_follower
clph hi_outp 0 0.3p
clnh hi_outn 0 0.3p

* lo: gs high
xibl lo_ibias vdd ibias_src
xsel lo_se ctl_drive level={vdd}
xgsl lo_gs ctl_drive level={vdd}
vsl lo_sa 0 dc 0 ac 1
rsl lo_sa lo_exta 50
xbal lo_ina lo_exta 0 board_pin
xbbl lo_inb 0 board_choke
xpairl lo_ina lo_inb lo_da lo_db lo_vbn lo_se vdd 0 lna_pair
xcasl lo_da lo_db lo_oa lo_ob lo_vcas lo_gs vdd 0 lna_cascode
xloadl lo_oa lo_ob vdd 0 lna_load
xbiasl lo_ibias lo_vbn lo_vcas lo_vsf lo_vtail vdd 0 lna_bias
xfoll lo_oa lo_ob lo_outp lo_outn lo_vsf lo_vtail vdd 0 lna_follower
clpl lo_outp 0 0.3p
clnl lo_outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.dat v(hi_da) v(hi_db) v(lo_da) v(lo_db) v(hi_oa) v(lo_oa)
ac lin 5 0.4e9 0.6e9
wrdata ac.dat v(hi_ina) v(hi_oa) v(hi_ob) v(lo_ina) v(lo_oa) v(lo_ob)
.endc
.end
