.subckt lna_bias
.ends
