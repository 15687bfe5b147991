* zapduo noise_se: single-ended mode, .noise 0.2-1 ghz at the differential output, both gains
.param glow=0
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vsa sa 0 dc 0 ac 1
* source at 290 k
rsa sa exta 50 temp=-10.15
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level={glow*vdd}
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
* high gain
noise v(outp,outn) vsa lin 81 0.2e9 1e9 1
setplot noise1
wrdata noise.dat onoise_spectrum onoise_rsa
write noise_devices.raw
* low gain
alterparam glow=1
reset
noise v(outp,outn) vsa lin 81 0.2e9 1e9 1
setplot noise3
wrdata noise_low.dat onoise_spectrum onoise_rsa
.endc
.end
