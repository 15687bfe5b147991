* zapduo tran: the whole circuit in transient, a 500 MHz tone at -40 dBm, SE and DIFF side by side
* M1 and M2 currents are read in the cascode devices M3 and M4, which carry the same DC current,
* so that the probes hold when the pair is simulated as its extracted layout.
* Copy se_: 50 ohm source at INA (EMF 6.32 mV peak: -40 dBm available), INB on its choke, SE = VDD.
* Copy df_: balanced 100 ohm source, two 50 ohm legs in antiphase (EMF 4.47 mV peak each, 8.94 mV
* across: -40 dBm available), SE = 0.  Both start from a 20 ns supply ramp with the tone on; post.py
* checks that the M1, M2 and follower currents of both copies are within 2 % of their operating
* point at t_meas (and fails otherwise), then takes the 500 MHz phasors over t_meas..t_stop (ten
* periods): gain = |v(outp)-v(outn)| over the port voltage, gain_db the worse of the two modes.
.param t_meas=2u t_stop={t_meas + 20n} t_save={t_meas - 10n}
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vtm ptm 0 dc {t_meas}
vts pts 0 dc {t_stop}
vtv ptv 0 dc {t_save}

xib1 se_ibias vdd ibias_src
xse1 se_se se_drive level={vdd}
vsa1 se_sa 0 dc 0 sin(0 6.32m 500meg)
rsa1 se_sa se_exta 50
xba1 se_ina se_exta 0 board_pin
xbb1 se_inb 0 board_choke
xse_dut se_ina se_inb se_outp se_outn se_ibias se_se vdd 0 zapduo
clp1 se_outp 0 0.3p
cln1 se_outn 0 0.3p

xib2 df_ibias vdd ibias_src
xse2 df_se se_drive level=0
vsa2 df_sa 0 dc 0 sin(0 4.47m 500meg)
vsb2 df_sb 0 dc 0 sin(0 -4.47m 500meg)
rsa2 df_sa df_exta 50
rsb2 df_sb df_extb 50
xba2 df_ina df_exta 0 board_pin
xbb2 df_inb df_extb 0 board_pin
xdf_dut df_ina df_inb df_outp df_outn df_ibias df_se vdd 0 zapduo
clp2 df_outp 0 0.3p
cln2 df_outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
op
let op_se_m1 = @n.xse_dut.xcas.xm3.nsg13_lv_nmos[ids]
let op_se_m2 = @n.xse_dut.xcas.xm4.nsg13_lv_nmos[ids]
let op_se_fp = @n.xse_dut.xfol.xmfa.nsg13_lv_nmos[ids]
let op_se_fn = @n.xse_dut.xfol.xmfb.nsg13_lv_nmos[ids]
let op_df_m1 = @n.xdf_dut.xcas.xm3.nsg13_lv_nmos[ids]
let op_df_m2 = @n.xdf_dut.xcas.xm4.nsg13_lv_nmos[ids]
let op_df_fp = @n.xdf_dut.xfol.xmfa.nsg13_lv_nmos[ids]
let op_df_fn = @n.xdf_dut.xfol.xmfb.nsg13_lv_nmos[ids]
wrdata op.dat op_se_m1 op_se_m2 op_se_fp op_se_fn op_df_m1 op_df_m2 op_df_fp op_df_fn
let t_meas = v(ptm)
let t_stop = v(pts)
let t_save = v(ptv)
wrdata times.dat t_meas t_stop t_save
save v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn) @n.xse_dut.xcas.xm3.nsg13_lv_nmos[ids] @n.xse_dut.xcas.xm4.nsg13_lv_nmos[ids] @n.xse_dut.xfol.xmfa.nsg13_lv_nmos[ids] @n.xse_dut.xfol.xmfb.nsg13_lv_nmos[ids] @n.xdf_dut.xcas.xm3.nsg13_lv_nmos[ids] @n.xdf_dut.xcas.xm4.nsg13_lv_nmos[ids] @n.xdf_dut.xfol.xmfa.nsg13_lv_nmos[ids] @n.xdf_dut.xfol.xmfb.nsg13_lv_nmos[ids]
tran 10p $&t_stop $&t_save 50p
let i_se_m1 = @n.xse_dut.xcas.xm3.nsg13_lv_nmos[ids]
let i_se_m2 = @n.xse_dut.xcas.xm4.nsg13_lv_nmos[ids]
let i_se_fp = @n.xse_dut.xfol.xmfa.nsg13_lv_nmos[ids]
let i_se_fn = @n.xse_dut.xfol.xmfb.nsg13_lv_nmos[ids]
let i_df_m1 = @n.xdf_dut.xcas.xm3.nsg13_lv_nmos[ids]
let i_df_m2 = @n.xdf_dut.xcas.xm4.nsg13_lv_nmos[ids]
let i_df_fp = @n.xdf_dut.xfol.xmfa.nsg13_lv_nmos[ids]
let i_df_fn = @n.xdf_dut.xfol.xmfb.nsg13_lv_nmos[ids]
wrdata tran.dat v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn) i_se_m1 i_se_m2 i_se_fp i_se_fn i_df_m1 i_df_m2 i_df_fp i_df_fn
.endc
.end
