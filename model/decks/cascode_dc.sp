* lna_cascode alone at DC: vcas from lna_bias, the pair's DC current pulled out of each source
* (da, db), the drains oa, ob held at lna_load's DC output.  Gives the voltage at da, db that the
* cascode sets for that current.
vvcas vcas 0 dc $vcas
xc da db oa ob vcas 0 vdd 0 lna_cascode
ida da 0 dc $ia
idb db 0 dc $ib
voa oa 0 dc $voa
vob ob 0 dc $vob

.control
set wr_vecnames
set wr_singlescale
op
wrdata cascode_dc.dat v(da) v(db) i(voa) i(vob)
.endc
.end
