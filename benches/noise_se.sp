* zapduo noise_se: single-ended mode, .noise 0.2-1 GHz at the differential output
* NF = all output noise over the part due to the 50 ohm source resistor, held at 290 K (instance
* temp=-10.15 gives 290 K noise in this ngspice at any circuit temperature); the chokes' losses and
* everything else stay at the circuit temperature and count as the amplifier's.
* Figures: nf_max_db (post.py); the per-device table at 200 MHz and 1 GHz is printed by post.py.
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vsa sa 0 dc 0 ac 1
rsa sa exta 50 temp=-10.15
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level=0
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
noise v(outp,outn) vsa lin 81 0.2e9 1e9 1
setplot noise1
wrdata noise.dat onoise_spectrum onoise_rsa
write noise_devices.raw
.endc
.end
