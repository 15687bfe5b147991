* zapduo stab: input admittance at ina and inb, ac 1 mhz-20 ghz, both modes and both gains
.param glow=0
.include ../spice/zapduo.sp
.include board.sp

* pin dc path and ac probe
.subckt stab_port pin drv vss
vprb pa pin 0
* lossless choke with the board's dcr
lch pa nch 220n
rdcr nch vss {dcr}
* ideal dc block
cblk drv pa 1
.ends stab_port

vvdd vdd 0 dc {vdd}

* se copy
xib1 se_ibias vdd ibias_src
xse1 se_se ctl_drive level={vdd}
vsa1 se_sa 0 dc 0 ac 1
vsb1 se_sb 0 dc 0 ac 0
xpa1 se_ina se_sa 0 stab_port
xpb1 se_inb se_sb 0 stab_port
xse_dut se_ina se_inb se_outp se_outn se_ibias se_se se_gs vdd 0 zapduo
xgs1 se_gs ctl_drive level={glow*vdd}
clp1 se_outp 0 0.3p
cln1 se_outn 0 0.3p

* diff copy
xib2 df_ibias vdd ibias_src
xse2 df_se ctl_drive level=0
vsa2 df_sa 0 dc 0 ac 1
vsb2 df_sb 0 dc 0 ac 0
xpa2 df_ina df_sa 0 stab_port
xpb2 df_inb df_sb 0 stab_port
xdf_dut df_ina df_inb df_outp df_outn df_ibias df_se df_gs vdd 0 zapduo
xgs2 df_gs ctl_drive level={glow*vdd}
clp2 df_outp 0 0.3p
cln2 df_outn 0 0.3p

.control
set wr_vecnames
set wr_singlescale
* high gain
* ina driven
ac dec 50 1e6 20e9
wrdata ya.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
* inb driven
alter @vsa1[acmag] = 0
alter @vsa2[acmag] = 0
alter @vsb1[acmag] = 1
alter @vsb2[acmag] = 1
ac dec 50 1e6 20e9
wrdata yb.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
alterparam glow=1
reset
* low gain, ina driven
ac dec 50 1e6 20e9
wrdata ya_low.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
* low gain, inb driven
alter @vsa1[acmag] = 0
alter @vsa2[acmag] = 0
alter @vsb1[acmag] = 1
alter @vsb2[acmag] = 1
ac dec 50 1e6 20e9
wrdata yb_low.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
.endc
.end
