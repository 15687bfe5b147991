* zapduo: 150 mhz - 1 ghz lna, single-ended or differential input, differential output

.subckt zapduo ina inb outp outn ibias se gs vdd vss

xpair ina inb da db vbn se vdd vss lna_pair
xcas da db oa ob vcas gs vdd vss lna_cascode
xload oa ob vdd vss lna_load
xbias ibias vbn vcas vsf vtail vdd vss lna_bias
xfol oa ob outp outn vsf vtail vdd vss lna_follower

* estimated wire loads, routes between the blocks
* pad to pair
cw_ina ina vss 30f
cw_inb inb vss 30f
* pair to cascode straps
cw_da da vss 10f
cw_db db vss 10f
* cascode, load and follower route
cw_oa oa vss 10f
cw_ob ob vss 10f
* follower outputs to the edge, 100 um
cw_outp outp vss 10f
cw_outn outn vss 10f
* bias nets
cw_vbn vbn vss 10f
cw_vcas vcas vss 10f
cw_vsf vsf vss 5f
cw_vtail vtail vss 10f

.ends zapduo
