* lna_load: resistive loads of zapduo's core
*
* oa, ob: outputs (drains of M3, M4).  RL sets the core gain G_dp*RL (~22 dB) and the headroom:
* I*RL <= 0.55 V at tt, so that VDD - I*RL >= 0.45 V at ss_cold (1.08 V, rppd wcs, -40 C).

.subckt lna_load oa ob vdd vss

* rppd, 260 ohm/sq: 5.0 um wide (0.25 mA/um at 1.25 mA), 8.1 um long -> 434 ohm at tt (run: 429 ohm
* for l=8u, ~13 ohm of heads).  I*RL = 0.54 V at 1.25 mA; ~0.59 V at ss_cold (wcs +10 %).
* ~2.5 fF to substrate at each end (in the kit model).  tc1 170 ppm/K keeps RL flat over
* temperature.
XRL1 vdd oa vss rppd w=5u l=8.1u b=0
XRL2 vdd ob vss rppd w=5u l=8.1u b=0

.ends lna_load
