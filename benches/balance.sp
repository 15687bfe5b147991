* zapduo balance: single-ended mode at 1 GHz: output phase and amplitude imbalance
* Run by signoff with device mismatch (fixed seeds).  Set-up as ac_se.
* Figures: phase_err_deg = |180 - phase(outp/outn)|, amp_err_db = |20 log |outp/outn|| (post.py).
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd}
xib ibias vdd ibias_src
xse se ctl_drive level={vdd}
vsa sa 0 dc 0 ac 1
rsa sa exta 50
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level=0
clp outp 0 0.3p
cln outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
ac lin 3 0.99e9 1.01e9
wrdata ac.dat v(outp) v(outn)
.endc
.end
