* lna_load as signoff extracts it: segments, shorted dummies, body nodes on vss
.subckt lna_load oa ob vdd vss
X0 vss vss vss rppd w=1.25u l=8.1u b=0
X1 vdd oa vss rppd w=1.25u l=8.1u b=0
X2 ob vdd vss rppd w=1.25u l=8.1u b=0
X3 vdd oa vss rppd w=1.25u l=8.1u b=0
X4 vss vss vss rppd w=1.25u l=8.1u b=0
C0 oa vss 1.1f
.ends lna_load
