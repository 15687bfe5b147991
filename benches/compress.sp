* zapduo compress: input 1 db compression at 500 mhz, one amplitude staircase
.param diff=0 glow=0
.param f0=500meg p_step=1.5 n_steps=20 t_step=40n p_first={-30 + 8*glow}
.param t_on=1.8u t_stop={t_on + n_steps*t_step} t_save={t_on - 60n} r_src={50*(1 + diff)}
.options method=gear
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vto pto 0 dc {t_on}
vtt ptt 0 dc {t_step}
vtn ptn 0 dc {n_steps}
vf0 pf0 0 dc {f0}
vtr ptr 0 dc {r_src}
* available power p_first + k p_step dbm; emf peak sqrt(8 r p)
bst stair 0 v = u(time - {t_on}) * pow(10, ({p_first} + {p_step}*floor((time - {t_on})/{t_step}))/20)
bea emfa 0 v = {sqrt(0.008*r_src)/(1 + diff)} * v(stair) * sin({2*pi*f0}*(time - {t_on}))
beb emfb 0 v = {-diff} * v(emfa)

xib ibias vdd ibias_src
xse se ctl_drive level={(1 - diff)*vdd}
xgs gs ctl_drive level={glow*vdd}
rsa emfa exta 50
xba ina exta 0 board_pin
.if (diff == 1)
rsb emfb extb 50
xbb inb extb 0 board_pin
.else
xbb inb 0 board_choke
.endif
xdut ina inb outp outn ibias se gs vdd 0 zapduo
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
op
let op_dut_m1 = (@n.xdut.xcas.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids])
let op_dut_fp = @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
wrdata op.dat op_dut_m1 op_dut_fp
let t_on = v(pto)
let t_step = v(ptt)
let n_steps = v(ptn)
let f0 = v(pf0)
let r_src = v(ptr)
wrdata times.dat t_on t_step n_steps f0 r_src
let t_stop = v(pto) + v(ptn) * v(ptt)
let t_save = v(pto) - 60e-9
set tstop = "$&t_stop"
set tsave = "$&t_save"
save v(emfa) v(emfb) v(outp) v(outn) @n.xdut.xcas.xm3.nsg13_lv_nmos[ids] @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids] @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
tran 10p $tstop $tsave 100p
let i_dut_m1 = (@n.xdut.xcas.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids])
let i_dut_fp = @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
wrdata tran.dat v(emfa) v(emfb) v(outp) v(outn) i_dut_m1 i_dut_fp
.endc
.end
