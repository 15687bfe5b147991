* lna_follower: ac-coupled nmos source followers of zapduo, 0.3 pf per side

.subckt lna_follower oa ob outp outn vsf vtail vdd vss

* side a: oa to outp
* c_ac 1.95 pf against 60 ff of gate: division 0.97
xca ga oa cap_cmim w=36u l=36u
* gate bias 87k rhigh: 0.9 mhz corner, no dc current
xra vsf ga vss rhigh w=0.5u l=26.7u b=0
* follower 100u, 1.84 ma at tt, 18 ua/um; 10 rf fingers of 10u, rg 7 ohm
xmfa vdd ga outp vss sg13_lv_nmos w=10u l=0.13u ng=1 m=10 rfmode=1
* tail 32 x 2u at l 0.5, mt's finger: gm/id 6.7, vdsat 0.27 v
xmta outp vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=32

* side b: ob to outn, as side a
xcb gb ob cap_cmim w=36u l=36u
xrb vsf gb vss rhigh w=0.5u l=26.7u b=0
xmfb vdd gb outn vss sg13_lv_nmos w=10u l=0.13u ng=1 m=10 rfmode=1
xmtb outn vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=32

.ends lna_follower
