* core_tb: lna_pair + lna_cascode + lna_load of zapduo at tt, SE and DIFF copies side by side

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/lna_pair.sp
.include ../../spice/lna_cascode.sp
.include ../../spice/lna_load.sp

.temp 27
* vbn: 1.25 mA a side in diff; vcas: da, db near 0.25 v
.param vdd_v=1.2 vbn_v=0.538 vcas_v=0.828

vdd_se vdd_se 0 {vdd_v}
vdd_df vdd_df 0 {vdd_v}
vbn vbn 0 {vbn_v} ac 0
vcas vcas 0 {vcas_v}

* se copy
xpair_se ina_se inb_se da_se db_se vbn se_se vdd_se 0 lna_pair
xcas_se da_se db_se oa_se ob_se vcas 0 vdd_se 0 lna_cascode
xload_se oa_se ob_se vdd_se 0 lna_load
cfa_se oa_se 0 150f
cfb_se ob_se 0 150f
vsel_se sel_se 0 1.2
rsel_se sel_se se_se 1k
* 50 ohm source at 290 k
vs_se ns_se 0 dc 0 ac 1
rs_se ns_se ns1_se 50 temp=-10.15
cdc_a_se ns1_se ns2_se 1n
vpt_a_se ns2_se pa_se 0
* board at ina
lch_a_se pa_se cha_se 220n
rdcr_a_se cha_se 0 1.5
rp_a_se pa_se 0 13.8k
vpin_a_se pa_se ina_se 0
cpad_a_se ina_se 0 0.15p
* board at inb
lch_b_se pb_se chb_se 220n
rdcr_b_se chb_se 0 1.5
rp_b_se pb_se 0 13.8k
vpin_b_se pb_se inb_se 0
cpad_b_se inb_se 0 0.15p

* diff copy
xpair_df ina_df inb_df da_df db_df vbn se_df vdd_df 0 lna_pair
xcas_df da_df db_df oa_df ob_df vcas 0 vdd_df 0 lna_cascode
xload_df oa_df ob_df vdd_df 0 lna_load
cfa_df oa_df 0 150f
cfb_df ob_df 0 150f
vsel_df sel_df 0 0
rsel_df sel_df se_df 1k
* 50 ohm legs in antiphase
vs_a_df nsa_df 0 dc 0 ac 0.5
rs_a_df nsa_df nsa1_df 50 temp=-10.15
cdc_a_df nsa1_df nsa2_df 1n
vpt_a_df nsa2_df pa_df 0
vs_b_df nsb_df 0 dc 0 ac 0.5 180
rs_b_df nsb_df nsb1_df 50 temp=-10.15
cdc_b_df nsb1_df nsb2_df 1n
vpt_b_df nsb2_df pb_df 0
lch_a_df pa_df cha_df 220n
rdcr_a_df cha_df 0 1.5
rp_a_df pa_df 0 13.8k
vpin_a_df pa_df ina_df 0
cpad_a_df ina_df 0 0.15p
lch_b_df pb_df chb_df 220n
rdcr_b_df chb_df 0 1.5
rp_b_df pb_df 0 13.8k
vpin_b_df pb_df inb_df 0
cpad_b_df inb_df 0 0.15p

* estimated wire loads
.param cw_pin=50f cw_gate=10f cw_d=10f cw_o=10f
cw_ina_se ina_se 0 {cw_pin}
cw_inb_se inb_se 0 {cw_pin}
cw_g1_se xpair_se.g1 0 {cw_gate}
cw_g2_se xpair_se.g2 0 {cw_gate}
cw_da_se da_se 0 {cw_d}
cw_db_se db_se 0 {cw_d}
cw_oa_se oa_se 0 {cw_o}
cw_ob_se ob_se 0 {cw_o}
cw_ina_df ina_df 0 {cw_pin}
cw_inb_df inb_df 0 {cw_pin}
cw_g1_df xpair_df.g1 0 {cw_gate}
cw_g2_df xpair_df.g2 0 {cw_gate}
cw_da_df da_df 0 {cw_d}
cw_db_df db_df 0 {cw_d}
cw_oa_df oa_df 0 {cw_o}
cw_ob_df ob_df 0 {cw_o}

.control
set num_threads=1

* operating point
op
let id_m1_se = @n.xpair_se.xm1.nsg13_lv_nmos[ids]*1e3
let id_m2_se = @n.xpair_se.xm2.nsg13_lv_nmos[ids]*1e3
let id_m1_df = @n.xpair_df.xm1.nsg13_lv_nmos[ids]*1e3
let id_m2_df = @n.xpair_df.xm2.nsg13_lv_nmos[ids]*1e3
let gm_m1_df = @n.xpair_df.xm1.nsg13_lv_nmos[gm]*1e3
let gmb_gm_m1_df = @n.xpair_df.xm1.nsg13_lv_nmos[gmb]/@n.xpair_df.xm1.nsg13_lv_nmos[gm]
let ron_msw = 1/@n.xpair_se.xmsw.nsg13_lv_nmos[gds]
let idd_se = -i(vdd_se)*1e3
let idd_df = -i(vdd_df)*1e3
echo "id_m1_ma_se = $&id_m1_se"
echo "id_m2_ma_se = $&id_m2_se"
echo "id_m1_ma_diff = $&id_m1_df"
echo "id_m2_ma_diff = $&id_m2_df"
echo "gm_m1_ms_diff = $&gm_m1_df"
echo "gmb_gm_m1_diff = $&gmb_gm_m1_df"
echo "ron_msw_ohm = $&ron_msw"
echo "idd_core_ma_se = $&idd_se"
echo "idd_core_ma_diff = $&idd_df"
let vx = v(ina_se)*1e3
echo "v_ina_se_mv = $&vx"
let vx = v(inb_se)*1e3
echo "v_inb_se_mv = $&vx"
let vx = v(ina_df)*1e3
echo "v_ina_diff_mv = $&vx"
let vx = v(inb_df)*1e3
echo "v_inb_diff_mv = $&vx"
echo "v_g1_diff = $&v(xpair_df.g1)"
echo "v_da_se = $&v(da_se)"
echo "v_db_se = $&v(db_se)"
echo "v_da_diff = $&v(da_df)"
echo "v_db_diff = $&v(db_df)"
echo "v_oa_se = $&v(oa_se)"
echo "v_ob_se = $&v(ob_se)"
echo "v_oa_diff = $&v(oa_df)"
echo "v_ob_diff = $&v(ob_df)"
echo "v_swg_se = $&v(xpair_se.swg)"
echo "v_swg_diff = $&v(xpair_df.swg)"

* ac, index 70 = 500 mhz
ac lin 171 150e6 1e9
let w = 2*pi*frequency
* s11 se re 50 ohm
let zin_se = v(pa_se)/i(vpt_a_se)
let s11_se = (zin_se - 50)/(zin_se + 50)
let s11_se_db = db(s11_se)
let s11_se_max_db = vecmax(s11_se_db)
* sdd11 re 100 ohm
let vd_df = v(pa_df) - v(pb_df)
let id_df = (i(vpt_a_df) - i(vpt_b_df))/2
let zdd = vd_df/id_df
let sdd11 = (zdd - 100)/(zdd + 100)
let sdd11_db = db(sdd11)
let sdd11_max_db = vecmax(sdd11_db)
* core gain
let g_se_db = db((v(oa_se) - v(ob_se))/v(pa_se))
let g_df_db = db((v(oa_df) - v(ob_df))/vd_df)
let gain_se_min_db = vecmin(g_se_db)
let gain_diff_min_db = vecmin(g_df_db)
let gain_se_max_db = vecmax(g_se_db)
let gain_diff_max_db = vecmax(g_df_db)
let dg = g_se_db - g_df_db
let mode_delta_500_db = abs(dg[70])
* chip-side pin admittance
let y_ina_se = i(vpin_a_se)/v(ina_se)
let y_ina_df = i(vpin_a_df)/v(ina_df)
let y_inb_df = i(vpin_b_df)/v(inb_df)
let c_ina_se = imag(y_ina_se)/w*1e12
let c_ina_df = imag(y_ina_df)/w*1e12
let c_inb_df = imag(y_inb_df)/w*1e12
let a_se = real(y_ina_se)*50
let d_df = real(y_ina_df)*50
let s11_se_db_150 = s11_se_db[0]
let s11_se_db_500 = s11_se_db[70]
let s11_se_db_1g = s11_se_db[170]
let sdd11_db_150 = sdd11_db[0]
let sdd11_db_500 = sdd11_db[70]
let sdd11_db_1g = sdd11_db[170]
echo "s11_se_max_db = $&s11_se_max_db"
echo "sdd11_max_db = $&sdd11_max_db"
echo "s11_se_db_150m_500m_1g = $&s11_se_db_150 $&s11_se_db_500 $&s11_se_db_1g"
echo "sdd11_db_150m_500m_1g = $&sdd11_db_150 $&sdd11_db_500 $&sdd11_db_1g"
echo "gain_se_min_db = $&gain_se_min_db"
echo "gain_diff_min_db = $&gain_diff_min_db"
echo "gain_se_max_db = $&gain_se_max_db"
echo "gain_diff_max_db = $&gain_diff_max_db"
echo "mode_delta_500m_db = $&mode_delta_500_db"
let cx = c_ina_se[70]
echo "c_ina_se_pf_500m = $&cx"
let cx = c_ina_df[70]
echo "c_ina_diff_pf_500m = $&cx"
let cx = c_inb_df[70]
echo "c_inb_diff_pf_500m = $&cx"
let cx = vecmax(c_ina_se)
echo "c_ina_se_pf_max = $&cx"
let cx = vecmax(c_ina_df)
echo "c_ina_diff_pf_max = $&cx"
let ax = a_se[70]
echo "a_se_500m = $&ax"
let ax = d_df[70]
echo "d_diff_500m = $&ax"

* gate time constant, tau = im(1/h)/w
alter vs_se ac=0
alter vs_a_df ac=0
alter vs_b_df ac=0
alter vbn ac=1
ac lin 1 1e4 1e4
let hg_se = v(xpair_se.g1)
let hg_df = v(xpair_df.g2)
let tau_g1_se_us = imag(1/hg_se)/(2*pi*1e4)*1e6
let tau_g2_df_us = imag(1/hg_df)/(2*pi*1e4)*1e6
echo "tau_gate_se_us = $&tau_g1_se_us"
echo "tau_gate_diff_us = $&tau_g2_df_us"
alter vbn ac=0
alter vs_se ac=1

* se noise, index 0 = 200 mhz, 80 = 1 ghz
noise v(oa_se, ob_se) vs_se lin 81 200e6 1e9 1
setplot previous
* f = s_out/s_rs, parts s_dev/s_rs
let s_rs = onoise_rs_se^2
let f_tot = onoise_spectrum^2/s_rs
let nf_db = 10*log10(f_tot)
let nf_max_db = vecmax(nf_db)
let nf_200 = nf_db[0]
let nf_500 = nf_db[30]
let nf_1g = nf_db[80]
let fm1_200 = f_tot[0] - 1
let fm1_1g = f_tot[80] - 1
echo "nf_max_db = $&nf_max_db"
echo "nf_db_200m_500m_1g = $&nf_200 $&nf_500 $&nf_1g"
echo "f_minus_1_200m_1g = $&fm1_200 $&fm1_1g"
echo "noise parts of F (S_dev/S_Rs) at 200 MHz and 1 GHz:"
foreach dev n.xpair_se.xm1.nsg13_lv_nmos n.xpair_se.xm2.nsg13_lv_nmos n.xcas_se.xm3.nsg13_lv_nmos n.xcas_se.xm4.nsg13_lv_nmos n.xload_se.xrl1.nr1 n.xload_se.xrl2.nr1 n.xpair_se.xmsw.nsg13_lv_nmos n.xpair_se.xmdu.nsg13_lv_nmos n.xpair_se.xrg1.nr1 n.xpair_se.xrg2.nr1 n.xpair_se.xrsw.nr1 n.xpair_se.xrdu.nr1 r.xpair_se.xccc1.r1 r.xpair_se.xccc2.r1 n.xpair_se.xmn1.nsg13_lv_nmos n.xpair_se.xmp1.nsg13_lv_pmos n.xpair_se.xmn2.nsg13_lv_nmos n.xpair_se.xmp2.nsg13_lv_pmos rdcr_a_se rp_a_se rdcr_b_se rp_b_se rsel_se
  let fp = onoise_$dev^2/s_rs
  let fp200 = fp[0]
  let fp1g = fp[80]
  echo "fpart_$dev = $&fp200 $&fp1g"
end
.endc
.end
