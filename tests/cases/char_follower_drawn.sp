* a drawn follower as signoff extracts it: fingers one by one, resistors in pieces, a dummy
.subckt lna_follower oa ob outp outn vsf vtail vdd vss
X10 vdd ga outp vss sg13_lv_nmos w=10u l=0.13u rfmode=1
X11 vdd ga outp vss sg13_lv_nmos w=10u l=0.13u rfmode=1
X12 outp ga vdd vss sg13_lv_nmos w=10u l=0.13u rfmode=1
X13 vdd gb outn vss sg13_lv_nmos w=10u l=0.13u rfmode=1
X14 outp vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=32
X15 outn vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=32
X20 ga ra vss rhigh w=0.5u l=13.35u b=0
X21 ra vsf vss rhigh w=0.5u l=13.35u b=0
X22 vsf gb vss rhigh w=0.5u l=26.7u b=0
X30 gb ob cap_cmim w=25.4u l=25.4u
X31 gb ob cap_cmim w=25.4u l=25.4u
X32 ga oa cap_cmim w=36u l=36u
X40 vdd vdd vss vss sg13_lv_nmos w=1u l=0.13u
C0 ra vss 1.2f
C1 ga vss 3.4f
.ends lna_follower
