* lna_load alone: the pair's DC currents pulled out of oa and ob; AC current of 1 A pulled out of one
* output at a time, so that v(out) = -Z(out): the load resistance at 1 MHz, its capacitance at 500 MHz.
vvdd vdd 0 dc {vdd}
xl oa ob vdd 0 lna_load
ila oa 0 dc $ia ac 0
ilb ob 0 dc $ib ac 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata load_op.dat v(oa) v(ob)
alter ila ac=1
ac lin 1 1e6 1e6
wrdata load_a_1m.dat v(oa) v(ob)
ac lin 1 $fn $fn
wrdata load_a_fn.dat v(oa) v(ob)
alter ila ac=0
alter ilb ac=1
ac lin 1 1e6 1e6
wrdata load_b_1m.dat v(oa) v(ob)
ac lin 1 $fn $fn
wrdata load_b_fn.dat v(oa) v(ob)
.endc
.end
