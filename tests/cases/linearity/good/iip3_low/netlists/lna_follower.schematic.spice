.subckt lna_follower
.ends
