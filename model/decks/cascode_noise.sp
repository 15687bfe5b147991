* lna_cascode alone, .noise of the channel currents at its dc point, gs at $gs
vvdd vdd 0 dc {vdd}
vcvdd cvdd 0 dc {vdd}
vvcas vcas 0 dc $vcas
vgs gs 0 dc $gs
xc da db oa ob vcas gs cvdd 0 lna_cascode
vcda da 0 dc $vda ac 1
vcdb db 0 dc $vdb
voa oa 0 dc $voa
vob ob 0 dc $vob
* currents to volts, 1 v/a
hioa nioa 0 voa 1
hivdd nivdd 0 vcvdd 1

.control
set wr_vecnames
set wr_singlescale
noise v(nioa) vcda lin 3 $fn_lo $fn_hi 1
setplot previous
wrdata cascode${tag}_noise_out.dat onoise_spectrum $vectors_out
noise v(nivdd) vcda lin 3 $fn_lo $fn_hi 1
setplot previous
wrdata cascode${tag}_noise_dump.dat onoise_spectrum $vectors_dump
.endc
.end
