* lna_load: rppd loads of zapduo's core

.subckt lna_load oa ob vdd vss

* 434 ohm: i*rl 0.61 v at tt, headroom binds at ff_hot
* 5u wide, 0.25 ma/um
XRL1 vdd oa vss rppd w=5u l=8.1u b=0
XRL2 vdd ob vss rppd w=5u l=8.1u b=0

.ends lna_load
