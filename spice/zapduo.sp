* zapduo: 150 MHz - 1 GHz LNA, single-ended or differential input, differential output (top level)
*
* INA, INB: RF inputs at the sources of the cross-coupled common-gate pair (DC a few mV above VSS
*   through the board chokes).  OUTP, OUTN: to the mixer (0.3 pF per side); OUTP follows oa, the M1
*   side, in phase with INA.  IBIAS: 100 uA into the IP from the receiver's PMOS reference.
*   SE: 1 = single-ended (INB shorted to VSS inside lna_pair), 0 = differential (reset default).
*
* The blocks are listed to signoff as cells and simulated from their own files; this file holds
* only their connection and the estimated wire loads.

.subckt zapduo ina inb outp outn ibias se gs vdd vss

xpair ina inb da db vbn se vdd vss lna_pair
xcas da db oa ob vcas gs vdd vss lna_cascode
xload oa ob vdd vss lna_load
xbias ibias vbn vcas vsf vtail vdd vss lna_bias
xfol oa ob outp outn vsf vtail vdd vss lna_follower

* ---- estimated wire loads of the routes outside the drawn pair --------------------------------
* lna_pair is simulated as its extracted layout (C only), which holds its own wiring, the
* cross-coupling capacitors' bottom plates and the switch's metal; what stays here are the routes
* between the blocks and the blocks that are still schematics.  Wiring at about 0.1 fF/um
* (Metal2-Metal4 over substrate, with fringe), and the cap_cmim bottom plates, which the kit's
* schematic model leaves out: Metal5 about 5 um over substrate, 7.1 aF/um2 plus 27.5 aF/um of
* edge (the kit's extraction rules), about 1 % of a plate's capacitance.  Nodes inside the
* schematic blocks (the follower gates) carry a few fF that this level cannot reach.
* Pins: the pad-to-pair route (30 fF).  (Until the pair was drawn these also held 20 fF for the
* bottom plate of the cross-coupling capacitor on each pin; its extraction gives 90 fF per pin in
* all, the switch's metal included.)
cw_ina ina vss 30f
cw_inb inb vss 30f
* Drains da, db: pair-to-cascode straps, outside the drawn pair.
cw_da da vss 10f
cw_db db vss 10f
* Outputs oa, ob: cascode-load-follower route (10 fF) and the bottom plate of the follower's
* coupling capacitor (1.95 pF, 36 um square: 20 fF).
cw_oa oa vss 30f
cw_ob ob vss 30f
* Follower outputs to the IP's edge towards the mixer, about 100 um.
cw_outp outp vss 10f
cw_outn outn vss 10f
* Bias nets (decoupled by MIM in lna_bias; these only slow their start-up).
cw_vbn vbn vss 10f
cw_vcas vcas vss 10f
cw_vsf vsf vss 5f
cw_vtail vtail vss 10f
* ---- end of estimated wire loads --------------------------------------------------------------

.ends zapduo
