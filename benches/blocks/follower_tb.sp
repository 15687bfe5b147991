* follower_tb: lna_follower at tt, driven like the core drives it.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.include ../../spice/lna_follower.sp

.param vdd_v = 1.2
.param voa_v = {vdd_v - 0.55}

vdd vdd 0 {vdd_v}
vsf vsf 0 {vdd_v}

* antiphase drive, core's 440 ohm
va sa 0 dc {voa_v} ac 0.5
vb sb 0 dc {voa_v} ac 0.5 180
ra sa oa_s 440 noisy=0
rb sb ob 440 noisy=0
* oa input current sense
vsa oa_s oa 0

* vtail reference, i_r/4 at tt
iref 0 vtail 28.4u
xmr vtail vtail 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* mixer load
cla outp 0 0.3p
clb outn 0 0.3p

xf oa ob outp outn vsf vtail vdd 0 lna_follower

.control
set num_threads=1
let kb = 1.380649e-23
let tk = 27 + 273.15

* operating point
op
let vtail_v = v(vtail)
let vg_a = v(xf.ga)
let vout_a = v(outp)
let vout_b = v(outn)
let vgs_f = v(xf.ga) - v(outp)
let vds_tail = v(outp)
let id_tail = 1e6 * @n.xf.xmta.nsg13_lv_nmos[ids]
let id_tail_b = 1e6 * @n.xf.xmtb.nsg13_lv_nmos[ids]
let idd = -1e3 * i(vdd)
let p_mw = idd * v(vdd)
let gm_f = 1e3 * @n.xf.xmfa.nsg13_lv_nmos[gm]
let gmb_f = 1e3 * @n.xf.xmfa.nsg13_lv_nmos[gmb]
let gds_f = 1e3 * @n.xf.xmfa.nsg13_lv_nmos[gds]
let gds_t = 1e3 * @n.xf.xmta.nsg13_lv_nmos[gds]
let gm_t = 1e3 * @n.xf.xmta.nsg13_lv_nmos[gm]
let gmb_rel = gmb_f / gm_f
let vdsat_t = @n.xf.xmta.nsg13_lv_nmos[vdss]
let sf_dc = gm_f / (gm_f + gmb_f + gds_f + gds_t)
let vdd_now = v(vdd)
echo "vdd = $&vdd_now"
echo "v_oa = $&v(oa)"
echo "v_vtail = $&vtail_v"
echo "v_gate_a = $&vg_a"
echo "v_outp = $&vout_a"
echo "v_outn = $&vout_b"
echo "vgs_follower = $&vgs_f"
echo "vds_tail = $&vds_tail"
echo "vdsat_tail = $&vdsat_t"
echo "id_tail_a_ua = $&id_tail"
echo "id_tail_b_ua = $&id_tail_b"
echo "idd_ma = $&idd"
echo "power_mw = $&p_mw"
echo "gm_follower_ms = $&gm_f"
echo "gmb_follower_ms = $&gmb_f"
echo "gmb_over_gm = $&gmb_rel"
echo "gds_follower_ms = $&gds_f"
echo "gm_tail_ms = $&gm_t"
echo "gds_tail_ms = $&gds_t"
echo "sf_gain_dc_small_signal = $&sf_dc"

* gain, bandwidth, input capacitance
ac dec 50 10k 50g
let hh = abs((v(outp) - v(outn)) / (v(oa) - v(ob)))
let dv = abs(v(xf.ga) / v(oa))
let sv = abs(v(outp) / v(xf.ga))
let cin = imag(i(vsa) / v(oa)) / (2 * pi * frequency)
let sf_gain_150m = -1
let sf_gain_500m = -1
let sf_gain_1g = -1
let sf_gain_min = -1
let gain_ref = -1
let f3db_hi = -1
let f3db_lo = -1
let div_500m = -1
let sfonly_500m = -1
let cin_150m = -1
let cin_500m = -1
let cin_1g = -1
meas ac sf_gain_150m find hh at=150meg
meas ac sf_gain_500m find hh at=500meg
meas ac sf_gain_1g find hh at=1g
meas ac sf_gain_min min hh from=150meg to=1g
* include the 1 ghz point
if sf_gain_1g < sf_gain_min
  let sf_gain_min = sf_gain_1g
end
meas ac gain_ref max hh from=10meg to=1g
meas ac div_500m find dv at=500meg
meas ac sfonly_500m find sv at=500meg
meas ac cin_150m find cin at=150meg
meas ac cin_500m find cin at=500meg
meas ac cin_1g find cin at=1g
let hr = hh / gain_ref
meas ac f3db_hi when hr=0.70711 fall=last
meas ac f3db_lo when hr=0.70711 rise=1
let cin_500m_ff = cin_500m * 1e15
let cin_150m_ff = cin_150m * 1e15
let cin_1g_ff = cin_1g * 1e15
echo "sf_gain_150m = $&sf_gain_150m"
echo "sf_gain_500m = $&sf_gain_500m"
echo "sf_gain_1g = $&sf_gain_1g"
echo "sf_gain_min = $&sf_gain_min"
echo "sf_gain_ref = $&gain_ref"
echo "cap_division_500m = $&div_500m"
echo "follower_only_gain_500m = $&sfonly_500m"
echo "f3db_hi_hz = $&f3db_hi"
echo "f3db_lo_hz = $&f3db_lo"
echo "cin_oa_150m_ff = $&cin_150m_ff"
echo "cin_oa_500m_ff = $&cin_500m_ff"
echo "cin_oa_1g_ff = $&cin_1g_ff"
let h200 = -1
let h1g = -1
meas ac h200 find hh at=200meg
meas ac h1g find hh at=1g

* noise to oa-ob, r_eq = onoise^2/(4kt h^2)
noise v(outp, outn) va lin 9 200meg 1g 1
setplot noise1
let k4t = 4 * ac1.kb * ac1.tk
let hsq = vector(9)
let hsq[0] = ac1.h200^2
let hsq[8] = ac1.h1g^2
let r_tot = onoise_spectrum^2 / k4t
let r_mfa = onoise_n.xf.xmfa.nsg13_lv_nmos^2 / k4t
let r_mfb = onoise_n.xf.xmfb.nsg13_lv_nmos^2 / k4t
let r_mta = onoise_n.xf.xmta.nsg13_lv_nmos^2 / k4t
let r_mtb = onoise_n.xf.xmtb.nsg13_lv_nmos^2 / k4t
let r_ra = onoise_n.xf.xra.nr1^2 / k4t
let r_rb = onoise_n.xf.xrb.nr1^2 / k4t
let r_ref = onoise_n.xmr.nsg13_lv_nmos^2 / k4t
let req_200m = r_tot[0] / hsq[0]
let req_1g = r_tot[8] / hsq[8]
let req_fol_200m = (r_mfa[0] + r_mfb[0]) / hsq[0]
let req_fol_1g = (r_mfa[8] + r_mfb[8]) / hsq[8]
let req_tail_200m = (r_mta[0] + r_mtb[0]) / hsq[0]
let req_tail_1g = (r_mta[8] + r_mtb[8]) / hsq[8]
let req_rhigh_200m = (r_ra[0] + r_rb[0]) / hsq[0]
let req_rhigh_1g = (r_ra[8] + r_rb[8]) / hsq[8]
let req_ref_200m = r_ref[0] / hsq[0]
let req_ref_1g = r_ref[8] / hsq[8]
let nf_share_200m = req_200m / (7.2^2 * 50)
let nf_share_1g = req_1g / (7.2^2 * 50)
echo "req_200m_ohm = $&req_200m"
echo "req_1g_ohm = $&req_1g"
echo "req_followers_200m_ohm = $&req_fol_200m"
echo "req_followers_1g_ohm = $&req_fol_1g"
echo "req_tails_200m_ohm = $&req_tail_200m"
echo "req_tails_1g_ohm = $&req_tail_1g"
echo "req_rhigh_200m_ohm = $&req_rhigh_200m"
echo "req_rhigh_1g_ohm = $&req_rhigh_1g"
echo "req_vtail_ref_200m_ohm = $&req_ref_200m"
echo "req_vtail_ref_1g_ohm = $&req_ref_1g"
echo "noise_factor_share_200m = $&nf_share_200m"
echo "noise_factor_share_1g = $&nf_share_1g"
.endc
.end
