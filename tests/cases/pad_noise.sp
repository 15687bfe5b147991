* test case: matched T-pad of loss L (parameters ra, rb) at 290 K, fed from a 50 ohm source at
* 290 K and read into a noiseless 50 ohm load (a VCCS), written like noise_se; NF = L.
* temp=-10.15 is the instance temperature that gives 290 K noise in this ngspice.
vsa sa 0 dc 0 ac 1
rsa sa ina 50 temp=-10.15
ra1 ina m {ra} temp=-10.15
rb m 0 {rb} temp=-10.15
ra2 m out {ra} temp=-10.15
gl out 0 out 0 0.02
.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
noise v(out) vsa lin 9 0.2e9 1e9 1
setplot noise1
wrdata noise.dat onoise_spectrum onoise_rsa
write noise_devices.raw
.endc
.end
