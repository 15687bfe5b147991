* lna_pair alone at dc, an se copy and a diff copy, pins to vss through the choke dcr
vvdd vdd 0 dc {vdd}
vvbn vbn 0 dc $vbn
vsehi sehi 0 dc {vdd}

* se copy
xse ina_s inb_s da_s db_s vbn sehi vdd 0 lna_pair
rdcra_s ina_s 0 $dcr
rdcrb_s inb_s 0 $dcr
vda_s da_s 0 dc $vda
vdb_s db_s 0 dc $vdb

* diff copy
xdf ina_d inb_d da_d db_d vbn 0 vdd 0 lna_pair
rdcra_d ina_d 0 $dcr
rdcrb_d inb_d 0 $dcr
vda_d da_d 0 dc $vda
vdb_d db_d 0 dc $vdb

.control
set wr_vecnames
set wr_singlescale
op
wrdata pair_dc.dat i(vda_s) i(vdb_s) v(ina_s) v(inb_s) i(vda_d) i(vdb_d) v(ina_d) v(inb_d)
.endc
.end
