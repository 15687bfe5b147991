* test case: balanced pad (20 ohm in each leg, 150 ohm across, 20 ohm in each leg) into 300 ohm
* across, behind the DIFF board, written like ac_diff
.param rload=300
.include $ROOT/benches/board.sp
vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180
rsa sa exta 50
rsb sb extb 50
xba ina exta 0 board_pin
xbb inb extb 0 board_pin
ra1 ina ma 20
rb1 inb mb 20
rsh ma mb 150
ra2 ma outp 20
rb2 mb outn 20
rl outp outn {rload}
.control
set wr_vecnames
set wr_singlescale
ac lin 18 0.15e9 1e9
wrdata ac.dat v(ina) v(inb) v(outp) v(outn) i(v.xba.vprb) i(v.xbb.vprb)
* the low-gain run: a quarter of the load
alterparam rload=75
reset
ac lin 18 0.15e9 1e9
wrdata ac_low.dat v(ina) v(inb) v(outp) v(outn) i(v.xba.vprb) i(v.xbb.vprb)
.endc
.end
