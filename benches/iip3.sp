* zapduo iip3: se two-tone, 500 and 510 mhz, -25 dbm a tone in high gain, -13 dbm in low gain
.param glow=0
.param vtone={35.6m * (1 + 3 * glow)}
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
xgs gs ctl_drive level={glow*vdd}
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
