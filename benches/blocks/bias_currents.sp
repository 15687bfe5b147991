* bias_currents: lna_bias alone, the pair's and a follower tail's currents against the replica's

vvdd vdd 0 dc {vdd}

* ibias: the receiver's pmos reference
iib vdd ibias dc {ibias}
rib vdd ibias 1meg
xdut ibias vbn vcas vsf vtail vdd 0 lna_bias

* m1 under the high-gain m3, load rl: the pair's half
vs1 s1 0 dc 0
xm1 d1 vbn s1 0 sg13_lv_nmos w=5.2u l=0.13u ng=1 m=25 rfmode=1
xm3 oa vcas d1 0 sg13_lv_nmos w=8.33u l=0.13u ng=1 m=12 rfmode=1
xrl vdd oa 0 rppd w=5u l=8.1u b=0

* follower at vsf over its tail at vtail: 32 of mt's fingers
xmf vdd vsf out 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=10 rfmode=1
vst out st dc 0
xmt st vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32

* rs2's size at about its current
irs 0 rrs {1.14*ibias}
xrrs rrs 0 0 rppd w=1u l=7.7u b=0
* rt's size at about mt's current, low end at vtail
ert rtl 0 vtail 0 1
irt rtl rth {0.57*ibias}
xrrt rth rtl 0 rppd w=2u l=46u b=0

.control
set num_threads=1
op
let i_r = v(xdut.sb)*@irs[dc]/v(rrs)
let i_mt = (v(xdut.t1) - v(vtail))*@irt[dc]/(v(rth) - v(rtl))
let e_m1 = 100*(i(vs1)/(12.5*i_r) - 1)
let e_tail = 100*(i(vst)/(32*i_mt) - 1)
let e_mt = 100*(i_mt/(0.5*i_r) - 1)
let worst = abs(e_m1)
if abs(e_tail) > worst
  let worst = abs(e_tail)
end
let i_r_ua = i_r*1e6
let i_mt_ua = i_mt*1e6
let i_m1_ma = i(vs1)*1e3
let i_tail_ma = i(vst)*1e3
let v_oa = v(oa)
let v_out = v(out)
echo "i_r_ua = $&i_r_ua"
echo "i_mt_ua = $&i_mt_ua"
echo "i_m1_ma = $&i_m1_ma"
echo "i_tail_ma = $&i_tail_ma"
echo "v_oa_v = $&v_oa"
echo "v_out_v = $&v_out"
echo "err_mt_pct = $&e_mt"
echo "err_m1_pct = $&e_m1"
echo "err_tail_pct = $&e_tail"
echo "copy_err_pct = $&worst"
.endc
.end
