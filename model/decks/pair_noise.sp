* lna_pair alone in se, .noise of the drain currents, terminals held as in pair_se
vvdd vdd 0 dc {vdd}
vvbn vbn 0 dc $vbn
vse se 0 dc {vdd}
vina ina 0 dc $v_ina ac 1
vinb inb 0 dc $v_inb
vda da 0 dc $vda
vdb db 0 dc $vdb
* drain currents to volts, 1 v/a
hida nida 0 vda 1
hidb nidb 0 vdb 1
xp ina inb da db vbn se vdd 0 lna_pair

.control
set wr_vecnames
set wr_singlescale
noise v(nida) vina lin 3 $fn_lo $fn_hi 1
setplot previous
wrdata pair_noise_da.dat onoise_spectrum $vectors_a
noise v(nidb) vina lin 3 $fn_lo $fn_hi 1
setplot previous
wrdata pair_noise_db.dat onoise_spectrum $vectors_b
.endc
.end
