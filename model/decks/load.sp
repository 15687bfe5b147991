* lna_load alone: dc currents pulled out of oa, ob; 1 a ac out of one output at a time
vvdd vdd 0 dc {vdd}
xl oa ob vdd 0 lna_load
ila oa 0 dc $ia ac 0
ilb ob 0 dc $ib ac 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata load${tag}_op.dat v(oa) v(ob)
* v(out) = -z(out): r at 1 mhz, c at fn
alter ila ac=1
ac lin 1 1e6 1e6
wrdata load${tag}_a_1m.dat v(oa) v(ob)
ac lin 1 $fn $fn
wrdata load${tag}_a_fn.dat v(oa) v(ob)
alter ila ac=0
alter ilb ac=1
ac lin 1 1e6 1e6
wrdata load${tag}_b_1m.dat v(oa) v(ob)
ac lin 1 $fn $fn
wrdata load${tag}_b_fn.dat v(oa) v(ob)
.endc
.end
