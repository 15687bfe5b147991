* zapduo ac_diff: differential mode, AC 0.1-1.2 GHz: gain over the pin voltage INA-INB, Sdd11 re 100 ohm
* M1 and M2 currents are read in the cascode devices M3 and M4, which carry the same DC current,
* so that the probes hold when the pair is simulated as its extracted layout.
* Two 50 ohm legs in antiphase through the board; SE = 0 through 1 kohm; 0.3 pF per output.
* Figures: gain_min_db, s11_max_db (post.py), id_m1_ma, id_m2_ma (op).
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se se_drive level=0
vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180
rsa sa exta 50
rsb sb extb 50
xba ina exta 0 board_pin
xbb inb extb 0 board_pin
xdut ina inb outp outn ibias se vdd 0 zapduo
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
op
let id1 = @n.xdut.xcas.xm3.nsg13_lv_nmos[ids] * 1e3
let id2 = @n.xdut.xcas.xm4.nsg13_lv_nmos[ids] * 1e3
echo "id_m1_ma = $&id1"
echo "id_m2_ma = $&id2"
ac lin 111 0.1e9 1.2e9
wrdata ac.dat v(ina) v(inb) v(outp) v(outn) i(v.xba.vprb) i(v.xbb.vprb)
.endc
.end
