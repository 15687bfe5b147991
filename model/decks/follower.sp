* lna_follower alone: inputs held at the load's dc output, 0.3 pf loads
vvdd vdd 0 dc {vdd}
vvsf vsf 0 dc $vsf
vvtail vtail 0 dc $vtail
voa oa 0 dc $voa ac 0
vob ob 0 dc $vob ac 0
xf oa ob outp outn vsf vtail vdd 0 lna_follower
clp outp 0 $cload
cln outn 0 $cload
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
op
let id_tail_a = $tail_a
let id_tail_b = $tail_b
wrdata follower_op.dat id_tail_a id_tail_b v(outp) v(outn) i(vvdd)
alter voa ac=1
ac dec 10 1e7 3e9
wrdata follower_a_sweep.dat v(outp)
ac lin 1 $fn $fn
wrdata follower_a_fn.dat v(outp) i(voa)
alter voa ac=0
alter vob ac=1
ac dec 10 1e7 3e9
wrdata follower_b_sweep.dat v(outn)
ac lin 1 $fn $fn
wrdata follower_b_fn.dat v(outn) i(vob)
alter vob ac=0
alter iop ac=1
ac lin 1 1e7 1e7
wrdata follower_a_zout.dat v(outp)
alter iop ac=0
alter ion ac=1
ac lin 1 1e7 1e7
wrdata follower_b_zout.dat v(outn)
alter ion ac=0
alter voa ac=1
noise v(outp) voa lin 3 $fn_lo $fn_hi 1
setplot previous
wrdata follower_noise_a.dat onoise_spectrum inoise_spectrum $vectors_a
alter voa ac=0
alter vob ac=1
noise v(outn) vob lin 3 $fn_lo $fn_hi 1
setplot previous
wrdata follower_noise_b.dat onoise_spectrum inoise_spectrum $vectors_b
.endc
.end
