* zapduo tran: whole circuit, 500 MHz at -40 dBm, se and diff side by side
.param t_meas=2u t_stop={t_meas + 20n} t_save={t_meas - 10n} t_on={t_meas - 300n}
* 0: op pass, 1: logic in
.param logic=0
* host timing, se low window
.param tck=40n tr=100p t_rst=30n t_sen=40n t_r1=50n
.param t_r8={t_r1 + 7*tck} t_se0=20n t_se1={t_r8 - 2n}
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vtm ptm 0 dc {t_meas}
vts pts 0 dc {t_stop}
vtv ptv 0 dc {t_save}
vt0 pt0 0 dc {t_se0}
vt1 pt1 0 dc {t_se1}

* se copy, its pins from the logic
xib1 se_ibias vdd ibias_src
.if (logic == 1)
* host writes 0x01
vhrst h_rst 0 pwl(0 0 {t_rst} 0 {t_rst + tr} {vdd})
vhsen h_sen 0 pwl(0 0 {t_sen} 0 {t_sen + tr} {vdd} {t_r8 + tck/2 + 5n} {vdd} {t_r8 + tck/2 + 5n + tr} 0)
vhsck h_sck 0 pwl(0 0
+ {t_r1 - tr/2} 0 {t_r1 + tr/2} {vdd} {t_r1 + tck/2 - tr/2} {vdd} {t_r1 + tck/2 + tr/2} 0
+ {t_r1 + 1*tck - tr/2} 0 {t_r1 + 1*tck + tr/2} {vdd} {t_r1 + 1*tck + tck/2 - tr/2} {vdd} {t_r1 + 1*tck + tck/2 + tr/2} 0
+ {t_r1 + 2*tck - tr/2} 0 {t_r1 + 2*tck + tr/2} {vdd} {t_r1 + 2*tck + tck/2 - tr/2} {vdd} {t_r1 + 2*tck + tck/2 + tr/2} 0
+ {t_r1 + 3*tck - tr/2} 0 {t_r1 + 3*tck + tr/2} {vdd} {t_r1 + 3*tck + tck/2 - tr/2} {vdd} {t_r1 + 3*tck + tck/2 + tr/2} 0
+ {t_r1 + 4*tck - tr/2} 0 {t_r1 + 4*tck + tr/2} {vdd} {t_r1 + 4*tck + tck/2 - tr/2} {vdd} {t_r1 + 4*tck + tck/2 + tr/2} 0
+ {t_r1 + 5*tck - tr/2} 0 {t_r1 + 5*tck + tr/2} {vdd} {t_r1 + 5*tck + tck/2 - tr/2} {vdd} {t_r1 + 5*tck + tck/2 + tr/2} 0
+ {t_r1 + 6*tck - tr/2} 0 {t_r1 + 6*tck + tr/2} {vdd} {t_r1 + 6*tck + tck/2 - tr/2} {vdd} {t_r1 + 6*tck + tck/2 + tr/2} 0
+ {t_r1 + 7*tck - tr/2} 0 {t_r1 + 7*tck + tr/2} {vdd} {t_r1 + 7*tck + tck/2 - tr/2} {vdd} {t_r1 + 7*tck + tck/2 + tr/2} 0)
vhsdi h_sdi 0 pwl(0 0 {t_r8 - tck/2} 0 {t_r8 - tck/2 + tr} {vdd} {t_r8 + tck/2} {vdd} {t_r8 + tck/2 + tr} 0)
* pins, 50 ohm and 0.5 pf
rhrst h_rst p_rst 50
rhsen h_sen p_sen 50
rhsck h_sck p_sck 50
rhsdi h_sdi p_sdi 50
chrst p_rst 0 0.5p
chsen p_sen 0 0.5p
chsck p_sck 0 0.5p
chsdi p_sdi 0 0.5p
* one threshold at vdd/2
aadc [p_rst p_sck p_sen p_sdi] [d_rst d_sck d_sen d_sdi] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* zapduo_ctrl in icarus
actl [d_rst d_sck d_sen d_sdi] [d_sdo d_gs d_se] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zapduo_ctrl_cosim.vvp"] delay=1n
* se and gs out, as ctl_drive
adac [d_se] [se_drv] ctl_out
adacg [d_gs] [gs_drv] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rse1 se_drv se_se 1k
rgs1 gs_drv se_gs 1k
.else
* op pass: se mode, high gain
xse1 se_se ctl_drive level={vdd}
xgs1 se_gs ctl_drive level=0
.endif
vsa1 se_sa 0 dc 0 sin(0 6.32m 500meg {t_on})
rsa1 se_sa se_exta 50
xba1 se_ina se_exta 0 board_pin
xbb1 se_inb 0 board_choke
xse_dut se_ina se_inb se_outp se_outn se_ibias se_se se_gs vdd 0 zapduo
clp1 se_outp 0 0.3p
cln1 se_outn 0 0.3p

* diff copy
xib2 df_ibias vdd ibias_src
xse2 df_se ctl_drive level=0
vsa2 df_sa 0 dc 0 sin(0 4.47m 500meg {t_on})
vsb2 df_sb 0 dc 0 sin(0 -4.47m 500meg {t_on})
rsa2 df_sa df_exta 50
rsb2 df_sb df_extb 50
xba2 df_ina df_exta 0 board_pin
xbb2 df_inb df_extb 0 board_pin
xdf_dut df_ina df_inb df_outp df_outn df_ibias df_se df_gs vdd 0 zapduo
xgs2 df_gs ctl_drive level=0
clp2 df_outp 0 0.3p
cln2 df_outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
* pass 1: operating point
* followers and replica found by their nets
set fp_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_follower ga vdd outp` )
set fn_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_follower gb vdd outn` )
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
wrdata op.dat op_se_m1 op_se_m2 op_se_fp op_se_fn op_df_m1 op_df_m2 op_df_fp op_df_fn
let t_meas = v(ptm)
let t_stop = v(pts)
let t_save = v(ptv)
let t_se0 = v(pt0)
let t_se1 = v(pt1)
wrdata times.dat t_meas t_stop t_save t_se0 t_se1
set tstop = "$&t_stop"
set tsave = "$&t_save"
* pass 2: logic in, transient
alterparam logic=1
reset
set xtrtol=7
save v(vdd) v(se_se) v(se_gs) v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn) i(v.xba1.xch.vchk) v(xse_dut.ob) i(v.xba2.xch.vchk) i(v.xbb2.xch.vchk)
foreach d $fp_dev $fn_dev
save @n.xse_dut.xfol.{$d}[ids] @n.xdf_dut.xfol.{$d}[ids]
end
tran 10p $tstop 0 100p
* se pin whole run, rest from t_save
wrdata se.dat v(se_se) v(se_gs) v(vdd)
set tp = $curplot
let n = length(time)
let i0 = n - mean(time ge $tsave)*n
let i1 = n - 1
let w_time = time[i0,i1]
let w_se_ina = v(se_ina)[i0,i1]
let w_se_outp = v(se_outp)[i0,i1]
let w_se_outn = v(se_outn)[i0,i1]
let w_df_ina = v(df_ina)[i0,i1]
let w_df_inb = v(df_inb)[i0,i1]
let w_df_outp = v(df_outp)[i0,i1]
let w_df_outn = v(df_outn)[i0,i1]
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
let w_se_m1 = i_se_m1[i0,i1]
let w_se_m2 = i_se_m2[i0,i1]
let w_se_fp = i_se_fp[i0,i1]
let w_se_fn = i_se_fn[i0,i1]
let w_df_m1 = i_df_m1[i0,i1]
let w_df_m2 = i_df_m2[i0,i1]
let w_df_fp = i_df_fp[i0,i1]
let w_df_fn = i_df_fn[i0,i1]
setplot new
let time = {$tp}.w_time
setscale time
let v(se_ina) = {$tp}.w_se_ina
let v(se_outp) = {$tp}.w_se_outp
let v(se_outn) = {$tp}.w_se_outn
let v(df_ina) = {$tp}.w_df_ina
let v(df_inb) = {$tp}.w_df_inb
let v(df_outp) = {$tp}.w_df_outp
let v(df_outn) = {$tp}.w_df_outn
let i_se_m1 = {$tp}.w_se_m1
let i_se_m2 = {$tp}.w_se_m2
let i_se_fp = {$tp}.w_se_fp
let i_se_fn = {$tp}.w_se_fn
let i_df_m1 = {$tp}.w_df_m1
let i_df_m2 = {$tp}.w_df_m2
let i_df_fp = {$tp}.w_df_fp
let i_df_fn = {$tp}.w_df_fn
wrdata tran.dat v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn) i_se_m1 i_se_m2 i_se_fp i_se_fn i_df_m1 i_df_m2 i_df_fp i_df_fn
.endc
.end
