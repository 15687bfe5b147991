* lna_pair alone in diff, pins driven +-0.5 v, drains and vbn held
vvdd vdd 0 dc {vdd}
vvbn vbn 0 dc $vbn
vina ina 0 dc $v_ina ac 0.5
vinb inb 0 dc $v_inb ac 0.5 180
vda da 0 dc $vda
vdb db 0 dc $vdb
xp ina inb da db vbn 0 vdd 0 lna_pair

.control
set wr_vecnames
set wr_singlescale
op
wrdata pair_diff_op.dat i(vda) i(vdb)
ac lin 1 $fn $fn
wrdata pair_diff_fn.dat v(ina) v(inb) i(vina) i(vinb)
.endc
.end
