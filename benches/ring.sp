* zapduo ring: zero-area kick into ina, five port set-ups, one transient from the operating point
.param t_kick=0.2u t_stop={t_kick + 210n} t_save={t_kick - 150n}
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

vvdd vdd 0 dc {vdd}
vtk ptk 0 dc {t_kick}
vts pts 0 dc {t_stop}
vtv ptv 0 dc {t_save}

* s1: se
xib1 s1_ibias vdd ibias_src ramp=0
xse1 s1_se ctl_drive level={vdd} ramp=0
rsa1 s1_exta 0 50
xba1 s1_ina s1_exta 0 board_pin
xbb1 s1_inb 0 board_choke
ik1 0 s1_ina pwl(0 0 {t_kick} 0 {t_kick+10p} 0.2m {t_kick+100p} 0.2m {t_kick+110p} -0.2m {t_kick+200p} -0.2m {t_kick+210p} 0)
xs1 s1_ina s1_inb s1_outp s1_outn s1_ibias s1_se s1_gs vdd 0 zapduo
xgs1 s1_gs ctl_drive level=0 ramp=0
clp1 s1_outp 0 0.3p
cln1 s1_outn 0 0.3p

* s2: diff, legs grounded
xib2 s2_ibias vdd ibias_src ramp=0
xse2 s2_se ctl_drive level=0 ramp=0
rsa2 s2_exta 0 50
rsb2 s2_extb 0 50
xba2 s2_ina s2_exta 0 board_pin
xbb2 s2_inb s2_extb 0 board_pin
ik2 0 s2_ina pwl(0 0 {t_kick} 0 {t_kick+10p} 0.2m {t_kick+100p} 0.2m {t_kick+110p} -0.2m {t_kick+200p} -0.2m {t_kick+210p} 0)
xs2 s2_ina s2_inb s2_outp s2_outn s2_ibias s2_se s2_gs vdd 0 zapduo
xgs2 s2_gs ctl_drive level=0 ramp=0
clp2 s2_outp 0 0.3p
cln2 s2_outn 0 0.3p

* s3: diff, floating 100 ohm source
xib3 s3_ibias vdd ibias_src ramp=0
xse3 s3_se ctl_drive level=0 ramp=0
rsd3 s3_exta s3_extb 100
rlk3 s3_exta 0 1g
xba3 s3_ina s3_exta 0 board_pin
xbb3 s3_inb s3_extb 0 board_pin
ik3 0 s3_ina pwl(0 0 {t_kick} 0 {t_kick+10p} 0.2m {t_kick+100p} 0.2m {t_kick+110p} -0.2m {t_kick+200p} -0.2m {t_kick+210p} 0)
xs3 s3_ina s3_inb s3_outp s3_outn s3_ibias s3_se s3_gs vdd 0 zapduo
xgs3 s3_gs ctl_drive level=0 ramp=0
clp3 s3_outp 0 0.3p
cln3 s3_outn 0 0.3p

* s4: se board left in diff
xib4 s4_ibias vdd ibias_src ramp=0
xse4 s4_se ctl_drive level=0 ramp=0
rsa4 s4_exta 0 50
xba4 s4_ina s4_exta 0 board_pin
xbb4 s4_inb 0 board_choke
ik4 0 s4_ina pwl(0 0 {t_kick} 0 {t_kick+10p} 0.2m {t_kick+100p} 0.2m {t_kick+110p} -0.2m {t_kick+200p} -0.2m {t_kick+210p} 0)
xs4 s4_ina s4_inb s4_outp s4_outn s4_ibias s4_se s4_gs vdd 0 zapduo
xgs4 s4_gs ctl_drive level=0 ramp=0
clp4 s4_outp 0 0.3p
cln4 s4_outn 0 0.3p

* s5: diff board in se
xib5 s5_ibias vdd ibias_src ramp=0
xse5 s5_se ctl_drive level={vdd} ramp=0
rsa5 s5_exta 0 50
rsb5 s5_extb 0 50
xba5 s5_ina s5_exta 0 board_pin
xbb5 s5_inb s5_extb 0 board_pin
ik5 0 s5_ina pwl(0 0 {t_kick} 0 {t_kick+10p} 0.2m {t_kick+100p} 0.2m {t_kick+110p} -0.2m {t_kick+200p} -0.2m {t_kick+210p} 0)
xs5 s5_ina s5_inb s5_outp s5_outn s5_ibias s5_se s5_gs vdd 0 zapduo
xgs5 s5_gs ctl_drive level=0 ramp=0
clp5 s5_outp 0 0.3p
cln5 s5_outn 0 0.3p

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
* pair currents: pin ammeters; in se, m2 from the loads
let op_s1_m1 = i(v.xba1.xch.vchk) + v(s1_ina)/13.8e3
let op_s1_m2 = op_s1_m1 * (v(vdd) - v(xs1.ob))/(v(vdd) - v(xs1.oa))
let gl_s1 = op_s1_m1/(v(vdd) - v(xs1.oa))
set gl_s1 = "$&gl_s1"
let op_s1_rep = v(pirs) * v(xs1.xbias.sb)/v(rrs)
let op_s2_m1 = i(v.xba2.xch.vchk) + v(s2_ina)/13.8e3
let op_s2_m2 = i(v.xbb2.xch.vchk) + v(s2_inb)/13.8e3
let op_s2_rep = v(pirs) * v(xs2.xbias.sb)/v(rrs)
let op_s3_m1 = i(v.xba3.xch.vchk) + v(s3_ina)/13.8e3
let op_s3_m2 = i(v.xbb3.xch.vchk) + v(s3_inb)/13.8e3
let op_s3_rep = v(pirs) * v(xs3.xbias.sb)/v(rrs)
let op_s4_m1 = i(v.xba4.xch.vchk) + v(s4_ina)/13.8e3
let op_s4_m2 = i(v.xbb4.vchk) + v(s4_inb)/13.8e3
let op_s4_rep = v(pirs) * v(xs4.xbias.sb)/v(rrs)
let op_s5_m1 = i(v.xba5.xch.vchk) + v(s5_ina)/13.8e3
let op_s5_m2 = op_s5_m1 * (v(vdd) - v(xs5.ob))/(v(vdd) - v(xs5.oa))
let gl_s5 = op_s5_m1/(v(vdd) - v(xs5.oa))
set gl_s5 = "$&gl_s5"
let op_s5_rep = v(pirs) * v(xs5.xbias.sb)/v(rrs)
* followers and replica, every copy
foreach s 1 2 3 4 5
let op_s{$s}_fp = 0
foreach d $fp_dev
let op_s{$s}_fp = op_s{$s}_fp + @n.xs{$s}.xfol.{$d}[ids]
save @n.xs{$s}.xfol.{$d}[ids]
end
let op_s{$s}_fn = 0
foreach d $fn_dev
let op_s{$s}_fn = op_s{$s}_fn + @n.xs{$s}.xfol.{$d}[ids]
save @n.xs{$s}.xfol.{$d}[ids]
end
let op_s{$s}_m1r = 0
foreach d $m1r_dev
let op_s{$s}_m1r = op_s{$s}_m1r + @n.xs{$s}.xbias.{$d}[ids]
save @n.xs{$s}.xbias.{$d}[ids]
end
end
wrdata op.dat op_s1_m1 op_s1_m2 op_s1_fp op_s1_fn op_s1_rep op_s1_m1r op_s2_m1 op_s2_m2 op_s2_fp op_s2_fn op_s2_rep op_s2_m1r op_s3_m1 op_s3_m2 op_s3_fp op_s3_fn op_s3_rep op_s3_m1r op_s4_m1 op_s4_m2 op_s4_fp op_s4_fn op_s4_rep op_s4_m1r op_s5_m1 op_s5_m2 op_s5_fp op_s5_fn op_s5_rep op_s5_m1r
let t_kick = v(ptk)
let t_stop = v(pts)
let t_save = v(ptv)
wrdata times.dat t_kick t_stop
save v(vdd) v(rrs) v(pirs) v(s1_outp) v(s1_outn) v(s1_ina) v(s1_inb) i(v.xba1.xch.vchk) v(xs1.ob) v(xs1.xbias.sb) v(s2_outp) v(s2_outn) v(s2_ina) v(s2_inb) i(v.xba2.xch.vchk) i(v.xbb2.xch.vchk) v(xs2.xbias.sb) v(s3_outp) v(s3_outn) v(s3_ina) v(s3_inb) i(v.xba3.xch.vchk) i(v.xbb3.xch.vchk) v(xs3.xbias.sb) v(s4_outp) v(s4_outn) v(s4_ina) v(s4_inb) i(v.xba4.xch.vchk) i(v.xbb4.vchk) v(xs4.xbias.sb) v(s5_outp) v(s5_outn) v(s5_ina) v(s5_inb) i(v.xba5.xch.vchk) v(xs5.ob) v(xs5.xbias.sb)
tran 10p $&t_stop $&t_save 100p
let i_s1_m1 = i(v.xba1.xch.vchk) + v(s1_ina)/13.8e3
let i_s1_m2 = $gl_s1 * (v(vdd) - v(xs1.ob))
let i_s1_rep = v(pirs) * v(xs1.xbias.sb)/v(rrs)
let i_s2_m1 = i(v.xba2.xch.vchk) + v(s2_ina)/13.8e3
let i_s2_m2 = i(v.xbb2.xch.vchk) + v(s2_inb)/13.8e3
let i_s2_rep = v(pirs) * v(xs2.xbias.sb)/v(rrs)
let i_s3_m1 = i(v.xba3.xch.vchk) + v(s3_ina)/13.8e3
let i_s3_m2 = i(v.xbb3.xch.vchk) + v(s3_inb)/13.8e3
let i_s3_rep = v(pirs) * v(xs3.xbias.sb)/v(rrs)
let i_s4_m1 = i(v.xba4.xch.vchk) + v(s4_ina)/13.8e3
let i_s4_m2 = i(v.xbb4.vchk) + v(s4_inb)/13.8e3
let i_s4_rep = v(pirs) * v(xs4.xbias.sb)/v(rrs)
let i_s5_m1 = i(v.xba5.xch.vchk) + v(s5_ina)/13.8e3
let i_s5_m2 = $gl_s5 * (v(vdd) - v(xs5.ob))
let i_s5_rep = v(pirs) * v(xs5.xbias.sb)/v(rrs)
foreach s 1 2 3 4 5
let i_s{$s}_fp = 0
foreach d $fp_dev
let i_s{$s}_fp = i_s{$s}_fp + @n.xs{$s}.xfol.{$d}[ids]
end
let i_s{$s}_fn = 0
foreach d $fn_dev
let i_s{$s}_fn = i_s{$s}_fn + @n.xs{$s}.xfol.{$d}[ids]
end
let i_s{$s}_m1r = 0
foreach d $m1r_dev
let i_s{$s}_m1r = i_s{$s}_m1r + @n.xs{$s}.xbias.{$d}[ids]
end
end
wrdata tran.dat v(s1_outp) v(s1_outn) v(s1_ina) v(s1_inb) v(s2_outp) v(s2_outn) v(s2_ina) v(s2_inb) v(s3_outp) v(s3_outn) v(s3_ina) v(s3_inb) v(s4_outp) v(s4_outn) v(s4_ina) v(s4_inb) v(s5_outp) v(s5_outn) v(s5_ina) v(s5_inb) i_s1_m1 i_s1_m2 i_s1_fp i_s1_fn i_s1_rep i_s1_m1r i_s2_m1 i_s2_m2 i_s2_fp i_s2_fn i_s2_rep i_s2_m1r i_s3_m1 i_s3_m2 i_s3_fp i_s3_fn i_s3_rep i_s3_m1r i_s4_m1 i_s4_m2 i_s4_fp i_s4_fn i_s4_rep i_s4_m1r i_s5_m1 i_s5_m2 i_s5_fp i_s5_fn i_s5_rep i_s5_m1r
.endc
.end
