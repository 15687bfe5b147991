* lna_pair alone in SE, .noise at the drain currents: terminals held as in pair_se (pins, drains and
* vbn at their DC points, AC-grounded), gates fed as in the circuit (Rg from vbn, Ccc from the
* opposite pin).  A noiseless CCVS turns each drain source's current into a voltage (1 V/A), so the
* onoise_<device> summary vectors are drain-current noise densities (A/rtHz).
vvdd vdd 0 dc {vdd}
vvbn vbn 0 dc $vbn
vse se 0 dc {vdd}
vina ina 0 dc $v_ina ac 1
vinb inb 0 dc $v_inb
vda da 0 dc $vda
vdb db 0 dc $vdb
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
