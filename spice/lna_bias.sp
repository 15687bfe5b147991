* lna_bias: bias block of zapduo, temperature-shaped replica bias from ibias

.subckt lna_bias ibias vbn vcas vsf vtail vdd vss

* shaping mirror: i_r = 114 ua at tt, 130 ua hot, 92 ua cold
* ibias in 2 x 8u at l 1u, 6 ua/um; long l for vgs match
xmsa ibias ibias sa vss sg13_lv_nmos w=16u l=1u ng=2
* rsil 1.0k, +3100 ppm/k sets the slope
xrs1 sa vss vss rsil w=1u l=143u b=0
* 16 x 8u, 8x msa: vgs step 0.13 v at tt
xmsb qd ibias sb vss sg13_lv_nmos w=128u l=1u ng=16
* rppd 2.0k: 0.23 v at i_r
xrs2 sb vss vss rppd w=1u l=7.7u b=0
* 1:1 pmos mirror, 6 x 8u, 2.4 ua/um at l 0.5
xmq0 qd qd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
xmq1 nr qd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6

* replica of m1 and m3 at 1/12.5
* m1r: two 5.2u fingers, gm/id 13.5
xm1r d1r vbn vss vss sg13_lv_nmos w=10.4u l=0.13u ng=2
* m3r: two 4u fingers, 12.5 ua/um
xm3r nr vcas d1r vss sg13_lv_nmos w=8u l=0.13u ng=2
* 2.1k link, pole far above the 28 mhz loop
xrl nr vbn vss rppd w=0.5u l=3.8u b=0
* 8.0 pf: 140 ohm at 150 mhz
xcbn vbn vss cap_cmim w=73u l=73u

* pmos mirror reference: i_r/2
xmn0 n1 vbn vss vss sg13_lv_nmos w=5.2u l=0.13u ng=1
* cascode at vcas: mn0's drain as m1r's
xmnc pg vcas n1 vss sg13_lv_nmos w=5.2u l=0.13u ng=1
* 6 x 8u, 1.04 ua/um at l 0.5, gm/id 14.5
xmp0 pg pg vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
* start-up: pulls pg down while m3r is off
xms pg nr d1r vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* vcas branch: i_r/4, 3 x 8u
xmp1 vcas pg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
* m3r's density, vgs 0.581 v
xmc vcas vcas x vss sg13_lv_nmos w=2u l=0.13u ng=1
* 3.7k: 0.1 v offset at 28 ua
xrx x y vss rppd w=1u l=14u b=0
* triode offset, drifts against the resistor
xmx y vcas vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2.9 pf: -42 db from vdd
xccas vcas vss cap_cmim w=44u l=44u

* vtail branch: i_r/2, 6 x 8u as mp0
xmp2 t1 pg vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
* 6.0k: 0.34 v, mp2's vsd 0.28 v at tt
xrt t1 vtail vss rppd w=2u l=46u b=0
* tail reference, one 2u tail finger: gm/id 6.7, half the noise
xmt vtail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 2.5 pf: -38 db from vdd
xctl vtail vss cap_cmim w=41u l=41u

* vsf: vdd filtered, 2.9 mhz pole
xrsf vdd vsf vss rhigh w=1u l=7.3u b=0
* 5.0 pf: 210 ohm at 150 mhz
xcsf vsf vss cap_cmim w=58u l=58u

.ends lna_bias
