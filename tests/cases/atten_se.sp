* test case: 6 dB T-pad (16.61, 66.93, 16.61 ohm) into 100 ohm behind the SE board, written like ac_se
.param rload=100
.include $ROOT/benches/board.sp
vsa sa 0 dc 0 ac 1
rsa sa exta 50
xba ina exta 0 board_pin
ra1 ina m 16.61
rb m 0 66.93
ra2 m outp 16.61
rl outp 0 {rload}
vgn outn 0 0
.control
set wr_vecnames
set wr_singlescale
ac lin 18 0.15e9 1e9
wrdata ac.dat v(ina) v(outp) v(outn) i(v.xba.vprb)
* the low-gain run: a quarter of the load
alterparam rload=25
reset
ac lin 18 0.15e9 1e9
wrdata ac_low.dat v(ina) v(outp) v(outn) i(v.xba.vprb)
.endc
.end
