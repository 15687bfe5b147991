* zapduo ac_diff: differential mode, ac 0.1-1.2 ghz in both gains, gain over v(ina,inb) and sdd11 re 100 ohm
.param glow=0
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level=0
vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180
rsa sa exta 50
rsb sb extb 50
xba ina exta 0 board_pin
xbb inb extb 0 board_pin
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level={glow*vdd}
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
* high gain
op
* pair currents: pin ammeters
let id1 = (i(v.xba.xch.vchk) + v(ina)/13.8e3) * 1e3
let id2 = (i(v.xbb.xch.vchk) + v(inb)/13.8e3) * 1e3
echo "id_m1_ma = $&id1"
echo "id_m2_ma = $&id2"
ac lin 111 0.1e9 1.2e9
wrdata ac.dat v(ina) v(inb) v(outp) v(outn) i(v.xba.vprb) i(v.xbb.vprb)
* low gain
alterparam glow=1
reset
op
let id1 = (i(v.xba.xch.vchk) + v(ina)/13.8e3) * 1e3
echo "id_m1_low_ma = $&id1"
ac lin 111 0.1e9 1.2e9
wrdata ac_low.dat v(ina) v(inb) v(outp) v(outn) i(v.xba.vprb) i(v.xbb.vprb)
.endc
.end
