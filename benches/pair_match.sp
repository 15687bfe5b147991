* zapduo pair_match: se input match of lna_pair with its cascode, loads and bias
.include ../spice/lna_cascode.sp
.include ../spice/lna_load.sp
.include ../spice/lna_bias.sp
.include board.sp

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vsa sa 0 dc 0 ac 1
rsa sa exta 50
xba ina exta 0 board_pin
xbb inb 0 board_choke
xpair ina inb da db vbn se vdd 0 lna_pair
xcas da db oa ob vcas 0 vdd 0 lna_cascode
xload oa ob vdd 0 lna_load
xbias ibias vbn vcas vsf vtail vdd 0 lna_bias
* wire loads outside the pair, as in the top level
cw_ina ina 0 30f
cw_inb inb 0 30f
cw_da da 0 10f
cw_db db 0 10f
cw_oa oa 0 30f
cw_ob ob 0 30f

.control
set wr_vecnames
set wr_singlescale
ac lin 111 0.1e9 1.2e9
wrdata ac.dat v(ina) i(v.xba.vprb)
.endc
.end
