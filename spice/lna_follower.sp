* lna_follower: ac-coupled nmos source followers of zapduo, 0.3 pf per side

.subckt lna_follower oa ob outp outn vsf vtail vdd vss

* side a: oa to outp
* c_ac 1.95 pf against 60 ff of gate: division 0.97
xca ga oa cap_cmim w=36u l=36u
* gate bias 87k rhigh: 0.9 mhz corner, no dc current
xra vsf ga vss rhigh w=0.5u l=26.7u b=0
* follower 100u, 1.81 ma at tt, 18 ua/um; 25 rf fingers of 4u
xmfa vdd ga outp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
* tail 64 x 1u at l 0.5, gm/id 6.7: quiet, vdsat 0.27 v
xmta outp vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=64

* side b: ob to outn, as side a
xcb gb ob cap_cmim w=36u l=36u
xrb vsf gb vss rhigh w=0.5u l=26.7u b=0
xmfb vdd gb outn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
xmtb outn vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=64

.ends lna_follower
