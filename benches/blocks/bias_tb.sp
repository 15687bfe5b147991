* bias_tb: lna_bias with the loads of its nets and an M1/M3 stand-in, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v = 1.2
.param ibias_a = 100u
.param tramp = 10n

.include ../../spice/lna_bias.sp

* supply ramp, block current sense
vdd vdd 0 dc {vdd_v} ac 1 pwl(0 0 {tramp} {vdd_v})
vblk vdd vddb 0

* ibias: receiver's pmos reference
iib vdd ibias dc {ibias_a} pwl(0 0 {tramp} {ibias_a})
rib vdd ibias 1meg
cib vdd ibias 0.2p

xbias ibias vbn vcas vsf vtail vddb 0 lna_bias

* vbn: pair gate feeds
rg1 vbn g1 500k
cg1 g1 0 2p
rg2 vbn g2 500k
cg2 g2 0 2p
* vcas: m4 gate
cg4 vcas 0 80f
* vtail: tail gates
ctl vtail 0 1p
* vsf: follower gate feeds
rf1 vsf f1 100k
cf1 f1 0 50f
rf2 vsf f2 100k
cf2 f2 0 50f

* m1 under m3, drain at vdd - 0.55 v
vs1 s1 0 2m
xm1s d1 g1 s1 0 sg13_lv_nmos w=130u l=0.13u ng=25
xm3s d3 vcas d1 0 sg13_lv_nmos w=100u l=0.13u ng=25
vd3 d3 0 dc {vdd_v-0.55} pwl(0 0 {tramp} {vdd_v-0.55})

* net impedance probes
izbn vbn 0 dc 0 ac 0
izcs vcas 0 dc 0 ac 0
izsf vsf 0 dc 0 ac 0
iztl vtail 0 dc 0 ac 0

.control
set num_threads=1

* operating point
op
let vdd_op = v(vdd)
let v_ibias = v(ibias)
let margin = v(vdd) - 0.25 - v(ibias)
let vbn_op = v(vbn)
let vcas_op = v(vcas)
let vsf_op = v(vsf)
let vtail_op = v(vtail)
let im1_op = i(vs1)
let im1_ma = im1_op*1e3
let im1_ratio = im1_op/100u
let vds1 = v(d1) - v(s1)
let vdsat1 = @n.xm1s.nsg13_lv_nmos[vdss]
let vds3 = v(d3) - v(d1)
let vdsat3 = @n.xm3s.nsg13_lv_nmos[vdss]
let iblk_ua = i(vblk)*1e6
let pblk_uw = i(vblk)*v(vdd)*1e6
let it_ua = @n.xbias.xmt.nsg13_lv_nmos[ids]*1e6
let ic_ua = @n.xbias.xmc.nsg13_lv_nmos[ids]*1e6
let iref_ua = @n.xbias.xmnc.nsg13_lv_nmos[ids]*1e6
let is_na = @n.xbias.xms.nsg13_lv_nmos[ids]*1e9
let vd1r = v(xbias.d1r)
let vpg = v(xbias.pg)
let vsd_p1 = v(vdd) - v(vcas)
let vdsat_p1 = @n.xbias.xmp1.nsg13_lv_pmos[vdss]
echo "vdd_v = $&vdd_op"
echo "v_ibias_v = $&v_ibias"
echo "v_ibias_margin_v = $&margin"
echo "vbn_v = $&vbn_op"
echo "vcas_v = $&vcas_op"
echo "vsf_v = $&vsf_op"
echo "vtail_v = $&vtail_op"
echo "i_m1_ma = $&im1_ma"
echo "i_m1_over_ibias = $&im1_ratio"
echo "vds_m1_v = $&vds1"
echo "vdsat_m1_v = $&vdsat1"
echo "vds_m3_v = $&vds3"
echo "vdsat_m3_v = $&vdsat3"
echo "i_supply_block_ua = $&iblk_ua"
echo "p_supply_block_uw = $&pblk_uw"
echo "i_vtail_diode_ua = $&it_ua"
echo "i_vcas_branch_ua = $&ic_ua"
echo "i_mirror_ref_ua = $&iref_ua"
echo "i_startup_na = $&is_na"
echo "v_replica_m1_drain_v = $&vd1r"
echo "v_pmos_gate_v = $&vpg"
echo "vsd_mp1_v = $&vsd_p1"
echo "vdsat_mp1_v = $&vdsat_p1"

* supply rejection, net impedance
ac dec 50 150e6 1e9
let psr_vbn = db(mag(v(vbn)))
let psr_vcas = db(mag(v(vcas)))
let psr_vsf = db(mag(v(vsf)))
let psr_vtail = db(mag(v(vtail)))
let r_vbn = -999
let r_vcas = -999
let r_vsf = -999
let r_vtail = -999
meas ac r_vbn max psr_vbn
meas ac r_vcas max psr_vcas
meas ac r_vsf max psr_vsf
meas ac r_vtail max psr_vtail
echo "psr_vbn_db = $&r_vbn"
echo "psr_vcas_db = $&r_vcas"
echo "psr_vsf_db = $&r_vsf"
echo "psr_vtail_db = $&r_vtail"
alter vdd acmag = 0
alter izbn acmag = 1
ac dec 50 150e6 1e9
let zz = mag(v(vbn))
let z_m = -1
meas ac z_m max zz
echo "z_vbn_max_ohm = $&z_m"
alter izbn acmag = 0
alter izcs acmag = 1
ac dec 50 150e6 1e9
let zz = mag(v(vcas))
let z_m = -1
meas ac z_m max zz
echo "z_vcas_max_ohm = $&z_m"
alter izcs acmag = 0
alter izsf acmag = 1
ac dec 50 150e6 1e9
let zz = mag(v(vsf))
let z_m = -1
meas ac z_m max zz
echo "z_vsf_max_ohm = $&z_m"
alter izsf acmag = 0
alter iztl acmag = 1
ac dec 50 150e6 1e9
let zz = mag(v(vtail))
let z_m = -1
meas ac z_m max zz
echo "z_vtail_max_ohm = $&z_m"
alter iztl acmag = 0

* power-up settling to 2 %
tran 1n 12u
let e_vbn = abs(v(vbn)/op1.vbn_op - 1)
let e_vcas = abs(v(vcas)/op1.vcas_op - 1)
let e_vtail = abs(v(vtail)/op1.vtail_op - 1)
let e_vsf = abs(v(vsf)/op1.vsf_op - 1)
let e_im1 = abs(i(vs1)/op1.im1_op - 1)
let npt = length(time)
let ok = 1
foreach sig vbn vcas vtail vsf im1
  let ts = -1
  meas tran ts when e_$sig=0.02 cross=last
  let e_end = e_$sig[npt-1]
  if ts > 0 & e_end < 0.02
    let ts_ns = ts*1e9
    echo "t_settle_{$sig}_ns = $&ts_ns"
  else
    echo "t_settle_{$sig}_ns = nan"
    let ok = 0
  end
end
echo "power_up_settled = $&ok"
.endc
.end
