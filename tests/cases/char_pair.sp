* Test input of tests/test_characterise.py: a made-up netlist in the form that signoff's extraction
* gives (instances renumbered X0.., one finger of each input device written source-first, gate nets
* not named g1/g2, parasitic capacitors), for the instance mapping of model/characterise.py.
.subckt lna_pair ina inb da db vbn se vdd vss
X0 inb swg vss vss sg13_lv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X1 ina gdu vss vss sg13_lv_nmos w=25u l=0.13u pre_layout=0
X2 da gate_a ina vss sg13_lv_nmos w=5.2u l=0.13u pre_layout=0 rfmode=1
X3 ina gate_a da vss sg13_lv_nmos w=5.2u l=0.13u pre_layout=0 rfmode=1
X4 db gate_b inb vss sg13_lv_nmos w=5.2u l=0.13u pre_layout=0 rfmode=1
X5 inb gate_b db vss sg13_lv_nmos w=5.2u
+ l=0.13u pre_layout=0 rfmode=1
X6 gate_a vbn vss rhigh l=25.7u w=0.5u b=0
X7 vbn gate_b vss rhigh l=25.7u w=0.5u b=0
X8 gate_a inb cap_cmim l=36.5u w=36.5u
X9 gate_b ina cap_cmim l=36.5u w=36.5u
X10 vss swg inb vss sg13_lv_nmos w=25u l=0.13u pre_layout=0
X11 vss gdu ina vss sg13_lv_nmos w=25u l=0.13u pre_layout=0
X12 swd swg vss rhigh l=15u w=0.5u b=0
X13 gdu vss vss rhigh l=15u w=0.5u b=0
X14 swd seb vdd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
X15 swd seb vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
Cw0 da ina 4.1e-14
Cw1 gate_a vss 1.9e-14
.ends lna_pair

* the follower, with its devices in another order than the schematic's
.subckt lna_follower oa ob outp outn vsf vtail vdd vss
X0 outn vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=64
X1 gp oa cap_cmim w=36u l=36u
X2 vdd gn outn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
X3 vsf gp vss rhigh w=0.5u l=26.7u b=0
X4 vdd gp outp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
X5 outp vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=64
X6 gn ob cap_cmim w=36u l=36u
X7 gn vsf vss rhigh w=0.5u l=26.7u b=0
.ends lna_follower
