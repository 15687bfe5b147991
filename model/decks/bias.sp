* lna_bias alone, fed from the benches' ibias source model
.include $board

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xb ibias vbn vcas vsf vtail vdd 0 lna_bias

.control
set wr_vecnames
set wr_singlescale
op
wrdata bias.dat v(vbn) v(vcas) v(vsf) v(vtail) v(ibias)
.endc
.end
