* zapduo ac_se: single-ended mode, ac 0.1-1.2 ghz in both gains, gain over v(ina) and s11 re 50 ohm
.param glow=0
.include ../spice/zapduo.sp
.include board.sp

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
* high gain
op
* pair currents: ina's ammeter; m2 from the loads
let id1 = (i(v.xba.xch.vchk) + v(ina)/13.8e3) * 1e3
let id2 = id1 * (v(vdd) - v(xdut.ob))/(v(vdd) - v(xdut.oa))
echo "id_m1_ma = $&id1"
echo "id_m2_ma = $&id2"
ac lin 111 0.1e9 1.2e9
wrdata ac.dat v(ina) v(outp) v(outn) i(v.xba.vprb)
* low gain
alterparam glow=1
reset
op
let id1 = (i(v.xba.xch.vchk) + v(ina)/13.8e3) * 1e3
echo "id_m1_low_ma = $&id1"
ac lin 111 0.1e9 1.2e9
wrdata ac_low.dat v(ina) v(outp) v(outn) i(v.xba.vprb)
.endc
.end
