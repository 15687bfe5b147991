* a capacitor line cut short
.subckt lna_cascode da db oa ob vcas gs vdd vss
Cw0 go vss 2.0e-14
Cw1 gd
.ends lna_cascode
