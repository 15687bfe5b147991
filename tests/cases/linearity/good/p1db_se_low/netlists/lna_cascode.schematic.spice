.subckt lna_cascode
.ends
