* lna_bias alone: IBIAS from the receiver's reference model of the benches (ibias from VDD with
* 1 Mohm || 0.2 pF beside it, benches/board.sp); vbn, vcas, vsf, vtail unloaded (they drive gates only).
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
