* test case: known two-ports behind the stab bench's probes, written like benches/stab.sp
* se_ copy: 100 ohm INA-VSS, 200 ohm INB-VSS, 1 pF across the pins:
*   Re Y11 = 10 mS, Re Y22 = 5 mS, Re(Y11+Y12+Y21+Y22) = 15 mS, least eigenvalue of the
*   Hermitian part 5 mS (the capacitor's part is purely imaginary).
* df_ copy: 100 ohm from each pin to VSS, 50 ohm across, and a conductance gx (parameter) from
*   INA to VSS: Re Y11 = 30 mS + gx, Re Y22 = 30 mS, Y12 = Y21 = -20 mS, common mode 20 mS + gx,
*   differential (Y11-Y12-Y21+Y22)/4 = 25 mS + gx/4.
.subckt stab_port pin drv vss
vprb pa pin 0
lch pa nch 220n
rdcr nch vss 1.5
cblk drv pa 1
.ends stab_port

vsa1 se_sa 0 dc 0 ac 1
vsb1 se_sb 0 dc 0 ac 0
xpa1 se_ina se_sa 0 stab_port
xpb1 se_inb se_sb 0 stab_port
ra1 se_ina 0 100
rb1 se_inb 0 200
cab1 se_ina se_inb 1p

vsa2 df_sa 0 dc 0 ac 1
vsb2 df_sb 0 dc 0 ac 0
xpa2 df_ina df_sa 0 stab_port
xpb2 df_inb df_sb 0 stab_port
ra2 df_ina 0 100
rb2 df_inb 0 100
rab2 df_ina df_inb 50
gx2 df_ina 0 df_ina 0 {gx}

.control
set wr_vecnames
set wr_singlescale
ac dec 10 1e6 20e9
wrdata ya.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
alter @vsa1[acmag] = 0
alter @vsa2[acmag] = 0
alter @vsb1[acmag] = 1
alter @vsb2[acmag] = 1
ac dec 10 1e6 20e9
wrdata yb.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
reset
ac dec 10 1e6 20e9
wrdata ya_low.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
alter @vsa1[acmag] = 0
alter @vsa2[acmag] = 0
alter @vsb1[acmag] = 1
alter @vsb2[acmag] = 1
ac dec 10 1e6 20e9
wrdata yb_low.dat v(se_ina) v(se_inb) i(v.xpa1.vprb) i(v.xpb1.vprb) v(df_ina) v(df_inb) i(v.xpa2.vprb) i(v.xpb2.vprb)
.endc
.end
