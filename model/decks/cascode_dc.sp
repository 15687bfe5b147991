* lna_cascode alone at dc: the pair's current pulled out of da, db, oa and ob held at the load's
* output, gs at $gs; gives the voltage at da, db and the current into oa, ob
vvdd vdd 0 dc {vdd}
vvcas vcas 0 dc $vcas
vgs gs 0 dc $gs
xc da db oa ob vcas gs vdd 0 lna_cascode
ida da 0 dc $ia
idb db 0 dc $ib
voa oa 0 dc $voa
vob ob 0 dc $vob

.control
set wr_vecnames
set wr_singlescale
op
wrdata cascode${tag}_dc.dat v(da) v(db) i(voa) i(vob)
.endc
.end
