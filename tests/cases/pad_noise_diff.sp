* test case: balanced matched pad of loss L (ra in each leg, 2 rb across) at 290 K, fed from two
* 50 ohm legs at 290 K and read into a noiseless 100 ohm differential load (a VCCS), written like
* noise_diff; NF = L. The low-gain run: a second pad (ral, rbl).
.param sel=0
vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180
rsa sa ina 50 temp=-10.15
rsb sb inb 50 temp=-10.15
ra1 ina ma {ra*(1-sel) + ral*sel} temp=-10.15
rb1 inb mb {ra*(1-sel) + ral*sel} temp=-10.15
rsh ma mb {2*(rb*(1-sel) + rbl*sel)} temp=-10.15
ra2 ma outp {ra*(1-sel) + ral*sel} temp=-10.15
rb2 mb outn {ra*(1-sel) + ral*sel} temp=-10.15
gl outp outn outp outn 0.01
rdc outn 0 1g
.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
noise v(outp,outn) vsa lin 9 0.2e9 1e9 1
setplot noise1
wrdata noise.dat onoise_spectrum onoise_rsa onoise_rsb
write noise_devices.raw
alterparam sel=1
reset
noise v(outp,outn) vsa lin 9 0.2e9 1e9 1
setplot noise3
wrdata noise_low.dat onoise_spectrum onoise_rsa onoise_rsb
.endc
.end
