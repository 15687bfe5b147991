* zapduo balance: se output phase and amplitude imbalance at 1 ghz, with mismatch, both gains
.param glow=0
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vsa sa 0 dc 0 ac 1
rsa sa exta 50
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level={glow*vdd}
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
ac lin 3 0.99e9 1.01e9
wrdata ac.dat v(outp) v(outn)
* low gain
alterparam glow=1
reset
ac lin 3 0.99e9 1.01e9
wrdata ac_low.dat v(outp) v(outn)
.endc
.end
