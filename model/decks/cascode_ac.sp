* lna_cascode alone, small signal at its DC point: vcas from lna_bias, sources da, db and drains oa,
* ob held by ideal sources at the DC voltages found with the pair's current (cascode_dc).
*   input: 1 V at da (oa AC-grounded): Y_in = -i(vcda); current gain to oa beta = -i(voa)/i(vcda)
*   output: 1 V at oa (da AC-grounded): Y_out = -i(voa): c_out at 500 MHz, gds at 1 MHz
vvcas vcas 0 dc $vcas
xc da db oa ob vcas 0 vdd 0 lna_cascode
vcda da 0 dc $vda ac 0
vcdb db 0 dc $vdb ac 0
voa oa 0 dc $voa ac 0
vob ob 0 dc $vob ac 0

.control
set wr_vecnames
set wr_singlescale
op
wrdata cascode_op.dat i(vcda) i(vcdb) i(voa) i(vob)
alter vcda ac=1
ac lin 1 $fn $fn
wrdata cascode_in_a.dat i(vcda) i(voa)
alter vcda ac=0
alter vcdb ac=1
ac lin 1 $fn $fn
wrdata cascode_in_b.dat i(vcdb) i(vob)
alter vcdb ac=0
alter voa ac=1
ac lin 1 1e6 1e6
wrdata cascode_out_a_1m.dat i(voa)
ac lin 1 $fn $fn
wrdata cascode_out_a_fn.dat i(voa)
alter voa ac=0
alter vob ac=1
ac lin 1 1e6 1e6
wrdata cascode_out_b_1m.dat i(vob)
ac lin 1 $fn $fn
wrdata cascode_out_b_fn.dat i(vob)
.endc
.end
