* lna_pair alone in se, every terminal held at its dc point
vvdd vdd 0 dc {vdd}
vvbn vbn 0 dc $vbn ac 0
vse se 0 dc {vdd}
vina ina 0 dc $v_ina ac 0
vinb inb 0 dc $v_inb ac 0
vda da 0 dc $vda ac 0
vdb db 0 dc $vdb ac 0
xp ina inb da db vbn se vdd 0 lna_pair
* ac current into the gates
igate1 0 xp.$gate1 dc 0 ac 0
igate2 0 xp.$gate2 dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata pair_op.dat i(vda) i(vdb) i(vina) i(vinb) v(xp.$gate1) v(xp.$gate2)
* dc sweeps: g, taylor, gmb, switch, gds
dc vvbn $vbn_f0 $vbn_f1 $step_f
wrdata pair_vbn_fine.dat i(vda) i(vdb)
dc vvbn $vbn_w0 $vbn_w1 $step_w
wrdata pair_vbn_wide.dat i(vda) i(vdb)
dc vina $vina0 $vina1 $step_f
wrdata pair_vina.dat i(vda) i(vina)
dc vinb $vinb0 $vinb1 $step_f
wrdata pair_vinb.dat i(vdb) i(vinb)
dc vina $vina_w0 $vina_w1 $step_w
wrdata pair_vina_wide.dat i(vda)
dc vinb $vinb_w0 $vinb_w1 $step_w
wrdata pair_vinb_wide.dat i(vdb)
dc vda $vda0 $vda1 $step_f
wrdata pair_vda.dat i(vda)
dc vdb $vdb0 $vdb1 $step_f
wrdata pair_vdb.dat i(vdb)

* alpha, kappa, pin admittance
alter vinb ac=1
ac dec 10 1e6 2e9
wrdata pair_inb_sweep.dat i(vda) i(vdb) v(xp.$gate1) v(xp.$gate2)
ac lin 1 $fn $fn
wrdata pair_inb_fn.dat i(vda) i(vdb) i(vinb)
alter vinb ac=0
alter vina ac=1
ac dec 10 1e6 2e9
wrdata pair_ina_sweep.dat i(vda) i(vdb) v(xp.$gate1) v(xp.$gate2)
ac lin 1 $fn $fn
wrdata pair_ina_fn.dat i(vda) i(vdb) i(vina)
alter vina ac=0
* drain nodes, cgd
alter vda ac=1
ac lin 1 $fn $fn
wrdata pair_da_fn.dat i(vda) v(xp.$gate1)
alter vda ac=0
alter vdb ac=1
ac lin 1 $fn $fn
wrdata pair_db_fn.dat i(vdb) v(xp.$gate2)
alter vdb ac=0
* gate nodes
alter igate1 ac=1
ac lin 3 1e5 1e6
wrdata pair_g1_lf.dat v(xp.$gate1)
ac lin 1 $fn $fn
wrdata pair_g1_fn.dat v(xp.$gate1) i(vda)
alter igate1 ac=0
alter igate2 ac=1
ac lin 3 1e5 1e6
wrdata pair_g2_lf.dat v(xp.$gate2)
ac lin 1 $fn $fn
wrdata pair_g2_fn.dat v(xp.$gate2) i(vdb)
.endc
.end
