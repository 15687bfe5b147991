* test case: matched T-pad of loss L (parameters ra, rb) at 290 K, fed from a 50 ohm source at
* 290 K and read into a noiseless 50 ohm load (a VCCS), written like noise_se; NF = L.
* the low-gain run: a second pad (ral, rbl).
* temp=-10.15 is the instance temperature that gives 290 K noise in this ngspice.
.param sel=0
vsa sa 0 dc 0 ac 1
rsa sa ina 50 temp=-10.15
ra1 ina m {ra*(1-sel) + ral*sel} temp=-10.15
rb m 0 {rb*(1-sel) + rbl*sel} temp=-10.15
ra2 m out {ra*(1-sel) + ral*sel} temp=-10.15
gl out 0 out 0 0.02
.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
noise v(out) vsa lin 9 0.2e9 1e9 1
setplot noise1
wrdata noise.dat onoise_spectrum onoise_rsa
write noise_devices.raw
alterparam sel=1
reset
noise v(out) vsa lin 9 0.2e9 1e9 1
setplot noise3
wrdata noise_low.dat onoise_spectrum onoise_rsa
.endc
.end
