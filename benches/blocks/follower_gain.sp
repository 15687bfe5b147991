* zapduo follower_gain: lna_follower from oa, ob into the mixer's 0.3 pf, vsf and vtail from lna_bias
.include ../../spice/lna_bias.sp
.include ../../spice/lna_follower.sp
.include ../board.sp

vvdd vdd 0 dc {vdd}
* followers' supply, sensed
vfol vdd vddf 0

xib ibias vdd ibias_src ramp=0
xbias ibias vbn vcas vsf vtail vdd 0 lna_bias

* core's drive: rl 440 ohm, oa at vdd - 0.6 v, antiphase
va sa 0 dc {vdd - 0.6} ac 0.5
vb sb 0 dc {vdd - 0.6} ac 0.5 180
ra sa oa 440
rb sb ob 440

xfol oa ob outp outn vsf vtail vddf 0 lna_follower
clp outp 0 0.3p
cln outn 0 0.3p

.control
op
let id_fol = 1e3 * i(vfol)
let v_outp = v(outp)
let v_outn = v(outn)
echo "id_followers_ma = $&id_fol"
echo "v_outp_v = $&v_outp"
echo "v_outn_v = $&v_outn"

* 150 mhz to 1 ghz in 50 mhz steps
ac lin 18 150meg 1g
let ga = abs(v(outp) / v(oa))
let gb = abs(v(outn) / v(ob))
meas ac gain_a_150m find ga at=150meg
meas ac gain_a_1g find ga at=1g
meas ac gain_b_150m find gb at=150meg
meas ac gain_b_1g find gb at=1g
meas ac gain_a_min min ga
meas ac gain_b_min min gb
let gain_min = min(gain_a_min, gain_b_min)
echo "gain_min = $&gain_min"
.endc
.end
