* zapduo pair_match: SE input match of lna_pair alone, AC 0.1-1.2 GHz: S11 at INA re 50 ohm
* The pair is the cell under test (its extracted netlist once drawn); the cascode, loads and bias are
* their schematics from spice/.  50 ohm source at INA through the board; INB on its choke and pad
* only; SE = VDD through 1 kohm.  The followers are left out: the cascode stands between them and the
* input.  Figure: s11_max_db (post.py), the most over 0.15-1 GHz.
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
* Wiring outside the pair, as estimated in spice/zapduo.sp: the pad-to-pair routes (30 fF each; the
* pair's own wiring and its caps' bottom plates are in its extracted netlist), the pair-to-cascode
* straps, and the cascode-load-follower routes with the followers' coupling-cap bottom plates.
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
