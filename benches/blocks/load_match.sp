* zapduo load_match: lna_load's two loads at the design current, their resistance and match
.include ../../spice/lna_load.sp

vvdd vdd 0 dc {vdd}
* design current, i*rl 0.61 v at tt; antiphase ac
ia oa 0 dc 1.4m ac 1
ib ob 0 dc 1.4m ac 1 180
xload oa ob vdd 0 lna_load

.control
op
let ra = (v(vdd) - v(oa)) / 1.4m
let rb = (v(vdd) - v(ob)) / 1.4m
let mis = 100 * abs(ra - rb) / ((ra + rb) / 2)
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "mismatch_pct = $&mis"
* each side's capacitance at 1 ghz, driven in antiphase
ac lin 3 0.9e9 1.1e9
let ca = 1e15 * imag(-1 / v(oa)[1]) / (2 * pi * frequency[1])
let cb = 1e15 * imag(1 / v(ob)[1]) / (2 * pi * frequency[1])
echo "c_oa_ff = $&ca"
echo "c_ob_ff = $&cb"
.endc
.end
