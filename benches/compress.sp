* zapduo compress: input 1 db compression at 500 mhz, one amplitude staircase from the operating point
.param diff=0 glow=0
.param f0=500meg p_step=1.5 n_steps=20 t_step=40n p_first={-30 + 8*glow}
.param t_on=0.2u t_stop={t_on + n_steps*t_step} t_save={t_on - 60n} r_src={50*(1 + diff)}
.options method=gear
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

vvdd vdd 0 dc {vdd}
vto pto 0 dc {t_on}
vtt ptt 0 dc {t_step}
vtn ptn 0 dc {n_steps}
vf0 pf0 0 dc {f0}
vtr ptr 0 dc {r_src}
vdf pdf 0 dc {diff}
* available power p_first + k p_step dbm; emf peak sqrt(8 r p)
bst stair 0 v = u(time - {t_on}) * pow(10, ({p_first} + {p_step}*floor((time - {t_on})/{t_step}))/20)
bea emfa 0 v = {sqrt(0.008*r_src)/(1 + diff)} * v(stair) * sin({2*pi*f0}*(time - {t_on}))
beb emfb 0 v = {-diff} * v(emfa)

xib ibias vdd ibias_src ramp=0
xse se ctl_drive level={(1 - diff)*vdd} ramp=0
xgs gs ctl_drive level={glow*vdd} ramp=0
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

* replica reference: rs2's size, known current
irs 0 rrs {1.14*ibias}
xrrs rrs 0 0 rppd w=1u l=7.7u b=0
virs pirs 0 dc {1.14*ibias}

.control
set wr_vecnames
set wr_singlescale
* followers and replica found by their nets
set fp_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_follower ga vdd outp` )
set fn_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_follower gb vdd outn` )
set m1r_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_bias vbn d1r vss` )
op
let dsel = v(pdf)
* pair currents: pin ammeters; in se, m2 from the loads
let op_dut_m1 = i(v.xba.xch.vchk) + v(ina)/13.8e3
if dsel > 0.5
  let op_dut_m2 = i(v.xbb.xch.vchk) + v(inb)/13.8e3
else
  let op_dut_m2 = op_dut_m1 * (v(vdd) - v(xdut.ob))/(v(vdd) - v(xdut.oa))
  let gl_dut = op_dut_m1/(v(vdd) - v(xdut.oa))
  set gl_dut = "$&gl_dut"
end
let op_dut_fp = 0
foreach d $fp_dev
let op_dut_fp = op_dut_fp + @n.xdut.xfol.{$d}[ids]
save @n.xdut.xfol.{$d}[ids]
end
let op_dut_fn = 0
foreach d $fn_dev
let op_dut_fn = op_dut_fn + @n.xdut.xfol.{$d}[ids]
save @n.xdut.xfol.{$d}[ids]
end
let op_dut_rep = v(pirs) * v(xdut.xbias.sb)/v(rrs)
let op_dut_m1r = 0
foreach d $m1r_dev
let op_dut_m1r = op_dut_m1r + @n.xdut.xbias.{$d}[ids]
save @n.xdut.xbias.{$d}[ids]
end
wrdata op.dat op_dut_m1 op_dut_m2 op_dut_fp op_dut_fn op_dut_rep op_dut_m1r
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
save v(emfa) v(emfb) v(outp) v(outn) v(vdd) v(ina) i(v.xba.xch.vchk) v(xdut.xbias.sb) v(rrs) v(pirs) v(pdf)
if dsel > 0.5
  save v(inb) i(v.xbb.xch.vchk)
else
  save v(xdut.ob)
end
tran 10p $tstop $tsave 100p
let dsel = v(pdf)
let i_dut_m1 = i(v.xba.xch.vchk) + v(ina)/13.8e3
if dsel > 0.5
  let i_dut_m2 = i(v.xbb.xch.vchk) + v(inb)/13.8e3
else
  let i_dut_m2 = $gl_dut * (v(vdd) - v(xdut.ob))
end
let i_dut_fp = 0
foreach d $fp_dev
let i_dut_fp = i_dut_fp + @n.xdut.xfol.{$d}[ids]
end
let i_dut_fn = 0
foreach d $fn_dev
let i_dut_fn = i_dut_fn + @n.xdut.xfol.{$d}[ids]
end
let i_dut_rep = v(pirs) * v(xdut.xbias.sb)/v(rrs)
let i_dut_m1r = 0
foreach d $m1r_dev
let i_dut_m1r = i_dut_m1r + @n.xdut.xbias.{$d}[ids]
end
wrdata tran.dat v(emfa) v(emfb) v(outp) v(outn) i_dut_m1 i_dut_m2 i_dut_fp i_dut_fn i_dut_rep i_dut_m1r
.endc
.end
