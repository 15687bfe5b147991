* lna_load: resistive loads of zapduo's core
*
* oa, ob: outputs (drains of M3, M4).  RL sets the core gain G_dp*RL (~22 dB) and the headroom:
* I*RL 0.61 V at tt (1.40 mA), 0.51 V at ss_cold (1.08 mA, rppd wcs, -40 C: oa 0.57 V) and 0.64 V at
* ff_hot (1.62 mA: oa 0.44 V), the tightest corner now that the bias current rises with
* temperature (op, schematic).

.subckt lna_load oa ob vdd vss

* rppd, 260 ohm/sq: 5.0 um wide (0.25 mA/um at 1.25 mA), 8.1 um long -> 434 ohm at tt (run: 429 ohm
* for l=8u, ~13 ohm of heads).  I*RL = 0.54 V at 1.25 mA.
* ~2.5 fF to substrate at each end (in the kit model).  tc1 170 ppm/K keeps RL flat over
* temperature.
XRL1 vdd oa vss rppd w=5u l=8.1u b=0
XRL2 vdd ob vss rppd w=5u l=8.1u b=0

.ends lna_load
