* lna_cascode alone, small signal at its dc point (cascode_dc), gs at $gs
vvdd vdd 0 dc {vdd}
vvcas vcas 0 dc $vcas
vgs gs 0 dc $gs
xc da db oa ob vcas gs vdd 0 lna_cascode
vcda da 0 dc $vda ac 0
vcdb db 0 dc $vdb ac 0
voa oa 0 dc $voa ac 0
vob ob 0 dc $vob ac 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata cascode${tag}_op.dat i(vcda) i(vcdb) i(voa) i(vob)
* 1 v at da, oa held: y_in and the current into oa
alter vcda ac=1
ac lin 1 $fn $fn
wrdata cascode${tag}_in_a.dat i(vcda) i(voa)
alter vcda ac=0
alter vcdb ac=1
ac lin 1 $fn $fn
wrdata cascode${tag}_in_b.dat i(vcdb) i(vob)
* da and db in antiphase: the shared gate nets held still
alter vcda ac=1
alter vcdb acmag=1
alter vcdb acphase=180
ac lin 1 $fn $fn
wrdata cascode${tag}_in_diff.dat i(vcda) i(voa) i(vcdb) i(vob)
alter vcda ac=0
alter vcdb ac=0
alter vcdb acphase=0
* 1 v at oa, da held: gds at 1 mhz, c_out
alter voa ac=1
ac lin 1 1e6 1e6
wrdata cascode${tag}_out_a_1m.dat i(voa)
ac lin 1 $fn $fn
wrdata cascode${tag}_out_a_fn.dat i(voa)
alter voa ac=0
alter vob ac=1
ac lin 1 1e6 1e6
wrdata cascode${tag}_out_b_1m.dat i(vob)
ac lin 1 $fn $fn
wrdata cascode${tag}_out_b_fn.dat i(vob)
.endc
.end
