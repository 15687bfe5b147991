* zapduo iip3: se two-tone, 500 and 510 mhz, -25 dbm a tone in high gain, -13 dbm in low gain, from the operating point
.param glow=0
.param vtone={35.6m * (1 + 3 * glow)}
.param t_on=0.2u t_meas={t_on + 300n} t_stop={t_meas + 100n} t_save={t_on - 60n}
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

vvdd vdd 0 dc {vdd}
vtm ptm 0 dc {t_meas}
vts pts 0 dc {t_stop}
vtv ptv 0 dc {t_save}
vto pto 0 dc {t_on}
vf1 pf1 0 dc 500meg
vf2 pf2 0 dc 510meg

xib ibias vdd ibias_src ramp=0
xse se ctl_drive level={vdd} ramp=0
vs1 sa s2 dc 0 sin(0 {vtone} 500meg {t_on})
vs2 s2 0 dc 0 sin(0 {vtone} 510meg {t_on})
rsa sa exta 50
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level={glow*vdd} ramp=0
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
* pair currents: ina's ammeter; m2 from the loads
let op_dut_m1 = i(v.xba.xch.vchk) + v(ina)/13.8e3
let op_dut_m2 = op_dut_m1 * (v(vdd) - v(xdut.ob))/(v(vdd) - v(xdut.oa))
let gl_dut = op_dut_m1/(v(vdd) - v(xdut.oa))
set gl_dut = "$&gl_dut"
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
let t_meas = v(ptm)
let t_stop = v(pts)
let t_save = v(ptv)
let t_on = v(pto)
let f1 = v(pf1)
let f2 = v(pf2)
wrdata times.dat t_meas t_stop t_save t_on f1 f2
save v(sa) v(outp) v(outn) v(vdd) v(ina) i(v.xba.xch.vchk) v(xdut.ob) v(xdut.xbias.sb) v(rrs) v(pirs)
tran 10p $&t_stop $&t_save 10p
let i_dut_m1 = i(v.xba.xch.vchk) + v(ina)/13.8e3
let i_dut_m2 = $gl_dut * (v(vdd) - v(xdut.ob))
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
wrdata tran.dat v(sa) v(outp) v(outn) i_dut_m1 i_dut_m2 i_dut_fp i_dut_fn i_dut_rep i_dut_m1r
.endc
.end
