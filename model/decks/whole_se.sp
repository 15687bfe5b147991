* zapduo model bench: the whole circuit in se at $f hz, gs at $gs
.include $header
.include $netlist
.include $root/spice/zapduo.sp
.include $root/benches/board.sp
vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vsa sa 0 dc 0 ac 1
rsa sa exta 50 temp=-10.15
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level=$gs
clp outp 0 0.3p
cln outn 0 0.3p
.control
set wr_vecnames
set wr_singlescale
op
ac lin 1 $f $f
wrdata whole${tag}_ac.dat v(ina) v(outp) v(outn)
noise v(outp,outn) vsa lin 1 $f $f 1
setplot noise1
wrdata whole${tag}_noise.dat onoise_spectrum onoise_rsa
.endc
.end
