.subckt lna_load
.ends
