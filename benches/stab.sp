* zapduo stab: the IP's own input admittance at INA and INB, AC 1 MHz-20 GHz, both modes
* Shows that no passive termination can make an input oscillate: the real part of each pin's
* admittance (and, in DIFF, of the common mode) stays positive over the whole sweep.
* Copy se_: single-ended (SE = VDD); copy df_: differential (SE = 0).  Each copy has its own bias
* source and SE line, and 0.3 pF on each output.
* Each pin is held at its board DC point by a lossless 220 nH choke with the board's DCR to VSS,
* and driven through a 1 F DC block from a 0 V source whose AC magnitude selects the driven pin;
* vprb, between that network and the pin, reads the current into the IP alone, so the choke and
* the block (outside the probe) add nothing to Y.  Two AC runs: INA driven (ya.dat), then INB
* driven (yb.dat), the other pin AC-shorted through its block.  post.py solves the 2x2 Y matrix
* from both runs' pin voltages and currents: Y = I * V^-1, at every point.
* Figures (post.py): re_y_ina_ms, re_y_inb_ms (least Re(Y11), Re(Y22) over the sweep and both
* modes), re_y_cm_ms (least Re(Y11+Y12+Y21+Y22) in DIFF), re_y_min_ms (least of the three);
* re_y_dm_ms (least Re((Y11-Y12-Y21+Y22)/4), DIFF, across the pins) and herm_min_ms (least
* eigenvalue of (Y+Y^H)/2, both modes), printed only.
.include ../spice/zapduo.sp
.include board.sp

* stab_port: a pin's DC path as on the board, and its AC probe.
.subckt stab_port pin drv vss
vprb pa pin 0
* lossless choke (a purely imaginary branch) and the board choke's DCR (board.sp), which sets
* the pin's DC
lch pa nch 220n
rdcr nch vss {dcr}
* ideal DC block, far below an ohm down to 1 MHz
cblk drv pa 1
.ends stab_port

vvdd vdd 0 dc {vdd}

* copy se_
xib1 se_ibias vdd ibias_src
xse1 se_se ctl_drive level={vdd}
vsa1 se_sa 0 dc 0 ac 1
vsb1 se_sb 0 dc 0 ac 0
xpa1 se_ina se_sa 0 stab_port
xpb1 se_inb se_sb 0 stab_port
xse_dut se_ina se_inb se_outp se_outn se_ibias se_se se_gs vdd 0 zapduo
xgs1 se_gs ctl_drive level=0
clp1 se_outp 0 0.3p
cln1 se_outn 0 0.3p

* copy df_
xib2 df_ibias vdd ibias_src
xse2 df_se ctl_drive level=0
vsa2 df_sa 0 dc 0 ac 1
vsb2 df_sb 0 dc 0 ac 0
xpa2 df_ina df_sa 0 stab_port
xpb2 df_inb df_sb 0 stab_port
xdf_dut df_ina df_inb df_outp df_outn df_ibias df_se df_gs vdd 0 zapduo
xgs2 df_gs ctl_drive level=0
clp2 df_outp 0 0.3p
cln2 df_outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
* INA driven
ac dec 50 1e6 20e9
wrdata ya.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
* INB driven
alter @vsa1[acmag] = 0
alter @vsa2[acmag] = 0
alter @vsb1[acmag] = 1
alter @vsb2[acmag] = 1
ac dec 50 1e6 20e9
wrdata yb.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
.endc
.end
