* a cascode netlist in the form Magic's extraction takes, with known capacitances
.subckt lna_other go vss
Cw0 go vss 1e-12
.ends lna_other
.subckt lna_cascode da db oa ob vcas gs vdd vss
X0 oa vcas da vss sg13_lv_nmos w=8.33u l=0.13u
Cw0 go vss 2.0e-14
Cw1 vss go 5f
Cw2 gd vdd 1.5e-14
Cw3 vcas go 3.0e-15
Cw4 gd vss 1e-14
Cw5 go oa 4e-14
.ends lna_cascode
