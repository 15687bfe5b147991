* zapduo settle: gain step through both gs edges, se and diff side by side, gs from the register, from the operating point
.param tck=40n tr=100p t_rst=30n t_f1=0.2u t_e1={t_f1 + 7*tck} t_e2={t_e1 + 2u} t_f2={t_e2 - 7*tck}
.param t_a={t_e1 - 60n} t_w=20n t_stop={t_e2 + 1u + t_w} t_save={t_f1 - 60n}
.param logic=0
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

vvdd vdd 0 dc {vdd}
vta pta 0 dc {t_a}
vte1 pte1 0 dc {t_e1}
vte2 pte2 0 dc {t_e2}
vtw ptw 0 dc {t_w}
vtf ptf 0 dc {t_f1}

.if (logic == 1)
* host: 0x02 (gs = 1) in frame 1, 0x00 in frame 2
vhrst h_rst 0 pwl(0 0 {t_rst} 0 {t_rst + tr} {vdd})
vhsen h_sen 0 pwl(0 0 {t_f1 - 10n} 0 {t_f1 - 10n + tr} {vdd} {t_e1 + tck/2 + 5n} {vdd} {t_e1 + tck/2 + 5n + tr} 0
+ {t_f2 - 10n} 0 {t_f2 - 10n + tr} {vdd} {t_e2 + tck/2 + 5n} {vdd} {t_e2 + tck/2 + 5n + tr} 0)
vhsck h_sck 0 pwl(0 0
+ {t_f1 + 0*tck - tr/2} 0 {t_f1 + 0*tck + tr/2} {vdd} {t_f1 + 0*tck + tck/2 - tr/2} {vdd} {t_f1 + 0*tck + tck/2 + tr/2} 0
+ {t_f1 + 1*tck - tr/2} 0 {t_f1 + 1*tck + tr/2} {vdd} {t_f1 + 1*tck + tck/2 - tr/2} {vdd} {t_f1 + 1*tck + tck/2 + tr/2} 0
+ {t_f1 + 2*tck - tr/2} 0 {t_f1 + 2*tck + tr/2} {vdd} {t_f1 + 2*tck + tck/2 - tr/2} {vdd} {t_f1 + 2*tck + tck/2 + tr/2} 0
+ {t_f1 + 3*tck - tr/2} 0 {t_f1 + 3*tck + tr/2} {vdd} {t_f1 + 3*tck + tck/2 - tr/2} {vdd} {t_f1 + 3*tck + tck/2 + tr/2} 0
+ {t_f1 + 4*tck - tr/2} 0 {t_f1 + 4*tck + tr/2} {vdd} {t_f1 + 4*tck + tck/2 - tr/2} {vdd} {t_f1 + 4*tck + tck/2 + tr/2} 0
+ {t_f1 + 5*tck - tr/2} 0 {t_f1 + 5*tck + tr/2} {vdd} {t_f1 + 5*tck + tck/2 - tr/2} {vdd} {t_f1 + 5*tck + tck/2 + tr/2} 0
+ {t_f1 + 6*tck - tr/2} 0 {t_f1 + 6*tck + tr/2} {vdd} {t_f1 + 6*tck + tck/2 - tr/2} {vdd} {t_f1 + 6*tck + tck/2 + tr/2} 0
+ {t_f1 + 7*tck - tr/2} 0 {t_f1 + 7*tck + tr/2} {vdd} {t_f1 + 7*tck + tck/2 - tr/2} {vdd} {t_f1 + 7*tck + tck/2 + tr/2} 0
+ {t_f2 + 0*tck - tr/2} 0 {t_f2 + 0*tck + tr/2} {vdd} {t_f2 + 0*tck + tck/2 - tr/2} {vdd} {t_f2 + 0*tck + tck/2 + tr/2} 0
+ {t_f2 + 1*tck - tr/2} 0 {t_f2 + 1*tck + tr/2} {vdd} {t_f2 + 1*tck + tck/2 - tr/2} {vdd} {t_f2 + 1*tck + tck/2 + tr/2} 0
+ {t_f2 + 2*tck - tr/2} 0 {t_f2 + 2*tck + tr/2} {vdd} {t_f2 + 2*tck + tck/2 - tr/2} {vdd} {t_f2 + 2*tck + tck/2 + tr/2} 0
+ {t_f2 + 3*tck - tr/2} 0 {t_f2 + 3*tck + tr/2} {vdd} {t_f2 + 3*tck + tck/2 - tr/2} {vdd} {t_f2 + 3*tck + tck/2 + tr/2} 0
+ {t_f2 + 4*tck - tr/2} 0 {t_f2 + 4*tck + tr/2} {vdd} {t_f2 + 4*tck + tck/2 - tr/2} {vdd} {t_f2 + 4*tck + tck/2 + tr/2} 0
+ {t_f2 + 5*tck - tr/2} 0 {t_f2 + 5*tck + tr/2} {vdd} {t_f2 + 5*tck + tck/2 - tr/2} {vdd} {t_f2 + 5*tck + tck/2 + tr/2} 0
+ {t_f2 + 6*tck - tr/2} 0 {t_f2 + 6*tck + tr/2} {vdd} {t_f2 + 6*tck + tck/2 - tr/2} {vdd} {t_f2 + 6*tck + tck/2 + tr/2} 0
+ {t_f2 + 7*tck - tr/2} 0 {t_f2 + 7*tck + tr/2} {vdd} {t_f2 + 7*tck + tck/2 - tr/2} {vdd} {t_f2 + 7*tck + tck/2 + tr/2} 0)
vhsdi h_sdi 0 pwl(0 0 {t_f1 + 5.5*tck} 0 {t_f1 + 5.5*tck + tr} {vdd} {t_f1 + 6.5*tck} {vdd} {t_f1 + 6.5*tck + tr} 0)
rhrst h_rst p_rst 50
rhsen h_sen p_sen 50
rhsck h_sck p_sck 50
rhsdi h_sdi p_sdi 50
chrst p_rst 0 0.5p
chsen p_sen 0 0.5p
chsck p_sck 0 0.5p
chsdi p_sdi 0 0.5p
* register: input buffers at vdd/2, 1 ns clock to output, 50 ps output edges
aadc [p_rst p_sck p_sen p_sdi] [d_rst d_sck d_sen d_sdi] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actl [d_rst d_sck d_sen d_sdi] [d_sdo d_gs d_se] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zapduo_ctrl_cosim.vvp"] delay=1n
adac [d_gs d_se] [gs_drv se_drv] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rgs1 gs_drv se_gs 1k
rgs2 gs_drv df_gs 1k
rse2 se_drv df_se 1k
.else
xgs1 se_gs ctl_drive level=0 ramp=0
xgs2 df_gs ctl_drive level=0 ramp=0
xse2 df_se ctl_drive level=0 ramp=0
.endif

* se copy: 50 ohm at ina, -40 dbm
xib1 se_ibias vdd ibias_src ramp=0
xse1 se_se ctl_drive level={vdd} ramp=0
vsa1 se_sa 0 dc 0 sin(0 6.32m 500meg 0)
rsa1 se_sa se_exta 50
xba1 se_ina se_exta 0 board_pin
xbb1 se_inb 0 board_choke
xse_dut se_ina se_inb se_outp se_outn se_ibias se_se se_gs vdd 0 zapduo
clp1 se_outp 0 0.3p
cln1 se_outn 0 0.3p

* diff copy: balanced 100 ohm, -40 dbm
xib2 df_ibias vdd ibias_src ramp=0
vsa2 df_sa 0 dc 0 sin(0 4.47m 500meg 0)
vsb2 df_sb 0 dc 0 sin(0 -4.47m 500meg 0)
rsa2 df_sa df_exta 50
rsb2 df_sb df_extb 50
xba2 df_ina df_exta 0 board_pin
xbb2 df_inb df_extb 0 board_pin
xdf_dut df_ina df_inb df_outp df_outn df_ibias df_se df_gs vdd 0 zapduo
clp2 df_outp 0 0.3p
cln2 df_outn 0 0.3p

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
* operating point, high gain
op
* pair currents: pin ammeters; in se, m2 from the loads
let op_se_m1 = i(v.xba1.xch.vchk) + v(se_ina)/13.8e3
let op_se_m2 = op_se_m1 * (v(vdd) - v(xse_dut.ob))/(v(vdd) - v(xse_dut.oa))
let gl_se = op_se_m1/(v(vdd) - v(xse_dut.oa))
set gl_se = "$&gl_se"
let op_se_fp = 0
foreach d $fp_dev
let op_se_fp = op_se_fp + @n.xse_dut.xfol.{$d}[ids]
end
let op_se_fn = 0
foreach d $fn_dev
let op_se_fn = op_se_fn + @n.xse_dut.xfol.{$d}[ids]
end
let op_se_rep = v(pirs) * v(xse_dut.xbias.sb)/v(rrs)
let op_se_m1r = 0
foreach d $m1r_dev
let op_se_m1r = op_se_m1r + @n.xse_dut.xbias.{$d}[ids]
end
let op_df_m1 = i(v.xba2.xch.vchk) + v(df_ina)/13.8e3
let op_df_m2 = i(v.xbb2.xch.vchk) + v(df_inb)/13.8e3
let op_df_fp = 0
foreach d $fp_dev
let op_df_fp = op_df_fp + @n.xdf_dut.xfol.{$d}[ids]
end
let op_df_fn = 0
foreach d $fn_dev
let op_df_fn = op_df_fn + @n.xdf_dut.xfol.{$d}[ids]
end
let op_df_rep = v(pirs) * v(xdf_dut.xbias.sb)/v(rrs)
let op_df_m1r = 0
foreach d $m1r_dev
let op_df_m1r = op_df_m1r + @n.xdf_dut.xbias.{$d}[ids]
end
wrdata op.dat op_se_m1 op_se_m2 op_se_fp op_se_fn op_se_rep op_se_m1r op_df_m1 op_df_m2 op_df_fp op_df_fn op_df_rep op_df_m1r
let t_a = v(pta)
let t_e1 = v(pte1)
let t_e2 = v(pte2)
let t_w = v(ptw)
let t_f1 = v(ptf)
wrdata times.dat t_a t_e1 t_e2 t_w t_f1
let t_stop = v(pte2) + 1e-6 + v(ptw)
let t_save = v(ptf) - 60e-9
set tstop = "$&t_stop"
set tsave = "$&t_save"
* the transient with the register in
alterparam logic=1
reset
set xtrtol=7
save v(vdd) v(se_gs) v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn) v(xse_dut.vcas) v(xse_dut.da) v(xse_dut.db) v(xdf_dut.vcas) v(xdf_dut.da) v(xdf_dut.db) i(v.xba1.xch.vchk) v(xse_dut.ob) i(v.xba2.xch.vchk) i(v.xbb2.xch.vchk) v(xse_dut.xbias.sb) v(xdf_dut.xbias.sb) v(rrs) v(pirs)
foreach d $fp_dev $fn_dev
save @n.xse_dut.xfol.{$d}[ids] @n.xdf_dut.xfol.{$d}[ids]
end
foreach d $m1r_dev
save @n.xse_dut.xbias.{$d}[ids] @n.xdf_dut.xbias.{$d}[ids]
end
tran 10p $tstop $tsave 100p
let i_se_m1 = i(v.xba1.xch.vchk) + v(se_ina)/13.8e3
let i_se_m2 = $gl_se * (v(vdd) - v(xse_dut.ob))
let i_se_fp = 0
foreach d $fp_dev
let i_se_fp = i_se_fp + @n.xse_dut.xfol.{$d}[ids]
end
let i_se_fn = 0
foreach d $fn_dev
let i_se_fn = i_se_fn + @n.xse_dut.xfol.{$d}[ids]
end
let i_se_rep = v(pirs) * v(xse_dut.xbias.sb)/v(rrs)
let i_se_m1r = 0
foreach d $m1r_dev
let i_se_m1r = i_se_m1r + @n.xse_dut.xbias.{$d}[ids]
end
let i_df_m1 = i(v.xba2.xch.vchk) + v(df_ina)/13.8e3
let i_df_m2 = i(v.xbb2.xch.vchk) + v(df_inb)/13.8e3
let i_df_fp = 0
foreach d $fp_dev
let i_df_fp = i_df_fp + @n.xdf_dut.xfol.{$d}[ids]
end
let i_df_fn = 0
foreach d $fn_dev
let i_df_fn = i_df_fn + @n.xdf_dut.xfol.{$d}[ids]
end
let i_df_rep = v(pirs) * v(xdf_dut.xbias.sb)/v(rrs)
let i_df_m1r = 0
foreach d $m1r_dev
let i_df_m1r = i_df_m1r + @n.xdf_dut.xbias.{$d}[ids]
end
wrdata tran.dat v(vdd) v(se_gs) v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn) v(xse_dut.vcas) v(xse_dut.da) v(xse_dut.db) v(xdf_dut.vcas) v(xdf_dut.da) v(xdf_dut.db) i_se_m1 i_se_m2 i_se_fp i_se_fn i_se_rep i_se_m1r i_df_m1 i_df_m2 i_df_fp i_df_fn i_df_rep i_df_m1r
.endc
.end
