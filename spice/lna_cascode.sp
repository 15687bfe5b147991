* lna_cascode: common-gate cascode of zapduo's input pair
*
* da, db: drains of M1, M2 (lna_pair).  oa, ob: outputs to lna_load and lna_follower.  vcas: common
* gate bias from lna_bias, which puts da, db 0.21 to 0.25 V above VSS over the corners (vcas
* 0.84 V at tt).

.subckt lna_cascode da db oa ob vcas vss

* 100u/0.13u, the pair's current (1.40 mA each at tt, 1.08 to 1.62 mA over the corners); lna_bias
* holds a replica at 1/12.5 (M3r, 8u) that sets vcas.  At 1.25 mA: gm/ID 12.5 at L 0.13
* (gmid_nmos_tt, vgs 0.525): 11.3 uA/um; in the circuit (VSB 0.25 V) Vgs is 0.58 V and
* gm + gmb = 16.6 mS -> 60 ohm at da, which keeps the da pole (~0.15 pF) near 18 GHz.
* VDS (op, schematic): 0.34 V at tt, 0.36 V at ss_cold, 0.22 V at ss_hot and 0.19 V at ff_hot,
* where the shaped current is highest; Vdsat is about 0.15 V.
* 25 fingers of 4 um (as M3r's two fingers in lna_bias), written finger by finger with rfmode=1:
* what the kit's RF MOS extracts to (gate resistance, substrate network, NQS); one mismatch draw.
XM3 oa vcas da vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
XM4 ob vcas db vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1

.ends lna_cascode
