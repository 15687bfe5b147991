* zapduo modes: se and diff side by side, ac around 500 mhz
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd}

xib1 se_ibias vdd ibias_src
xse1 se_se ctl_drive level={vdd}
vsa1 se_sa 0 dc 0 ac 1
rsa1 se_sa se_exta 50
xba1 se_ina se_exta 0 board_pin
xbb1 se_inb 0 board_choke
xse_dut se_ina se_inb se_outp se_outn se_ibias se_se se_gs vdd 0 zapduo
xgs1 se_gs ctl_drive level=0
clp1 se_outp 0 0.3p
cln1 se_outn 0 0.3p

xib2 df_ibias vdd ibias_src
xse2 df_se ctl_drive level=0
vsa2 df_sa 0 dc 0 ac 0.5
vsb2 df_sb 0 dc 0 ac 0.5 180
rsa2 df_sa df_exta 50
rsb2 df_sb df_extb 50
xba2 df_ina df_exta 0 board_pin
xbb2 df_inb df_extb 0 board_pin
xdf_dut df_ina df_inb df_outp df_outn df_ibias df_se df_gs vdd 0 zapduo
xgs2 df_gs ctl_drive level=0
clp2 df_outp 0 0.3p
cln2 df_outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
ac lin 11 0.45e9 0.55e9
wrdata ac.dat v(se_ina) v(se_outp) v(se_outn) v(df_ina) v(df_inb) v(df_outp) v(df_outn)
.endc
.end
