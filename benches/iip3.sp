* zapduo iip3: single-ended two-tone test, 500 and 510 MHz, -25 dBm available per tone
* M1 and M2 currents are read in the cascode devices M3 and M4, which carry the same DC current,
* so that the probes hold when the pair is simulated as its extracted layout.
* 50 ohm source at INA (EMF 35.6 mV peak per tone), INB on its choke, SE = VDD.  From a 20 ns supply
* ramp; the tones start at t_on, 300 ns before the measurement (the DC block and choke settle in
* well under 100 ns).  post.py checks that the M1, M2 and follower currents are within 2 % of their
* operating point over the 50 ns before t_on (with the tones on, their mean moves by itself: at
* -25 dBm per tone M1's mean current moves by about 3 %), then takes a 100 ns rectangular-window DFT
* (every tone and IM3 product on a bin) of v(outp)-v(outn) and of the source EMF:
* IIP3 = P_tone + (P_fund - P_IM3)/2, the weaker fundamental against the stronger product.
* vtone: the EMF per tone (35.6 mV: -25 dBm available from 50 ohm); `make twotone` also runs it at
* 11.26 mV (-35 dBm) through `--at vtone=11.26m`.
.param vtone=35.6m
.param t_meas=2u t_stop={t_meas + 100n} t_on={t_meas - 300n} t_save={t_on - 60n}
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vtm ptm 0 dc {t_meas}
vts pts 0 dc {t_stop}
vtv ptv 0 dc {t_save}
vto pto 0 dc {t_on}
vf1 pf1 0 dc 500meg
vf2 pf2 0 dc 510meg

xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vs1 sa s2 dc 0 sin(0 {vtone} 500meg {t_on})
vs2 s2 0 dc 0 sin(0 {vtone} 510meg {t_on})
rsa sa exta 50
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level=0
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
op
let op_dut_m1 = (@n.xdut.xcas.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids])
let op_dut_m2 = (@n.xdut.xcas.xm4.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4d.nsg13_lv_nmos[ids])
let op_dut_fp = @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
let op_dut_fn = @n.xdut.xfol.xmfb.nsg13_lv_nmos[ids]
wrdata op.dat op_dut_m1 op_dut_m2 op_dut_fp op_dut_fn
let t_meas = v(ptm)
let t_stop = v(pts)
let t_save = v(ptv)
let t_on = v(pto)
let f1 = v(pf1)
let f2 = v(pf2)
wrdata times.dat t_meas t_stop t_save t_on f1 f2
save v(sa) v(outp) v(outn) @n.xdut.xcas.xm3.nsg13_lv_nmos[ids] @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids] @n.xdut.xcas.xm4.nsg13_lv_nmos[ids] @n.xdut.xcas.xm4o.nsg13_lv_nmos[ids] @n.xdut.xcas.xm4d.nsg13_lv_nmos[ids] @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids] @n.xdut.xfol.xmfb.nsg13_lv_nmos[ids]
tran 10p $&t_stop $&t_save 10p
let i_dut_m1 = (@n.xdut.xcas.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids])
let i_dut_m2 = (@n.xdut.xcas.xm4.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4d.nsg13_lv_nmos[ids])
let i_dut_fp = @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
let i_dut_fn = @n.xdut.xfol.xmfb.nsg13_lv_nmos[ids]
wrdata tran.dat v(sa) v(outp) v(outn) i_dut_m1 i_dut_m2 i_dut_fp i_dut_fn
.endc
.end
