* zapduo power: supply power with the bench current, from a transient after a 20 ns supply ramp
* M1 and M2 currents are read in the cascode devices M3 and M4, which carry the same DC current,
* so that the probes hold when the pair is simulated as its extracted layout.
* Single-ended set-up as ac_se, no signal.  The operating point gives the M1, M2 and follower
* currents; post.py measures only once each is within 2 % of it (t_meas), and fails otherwise.
* power_mw = mean of VDD * I(VDD) over t_meas..t_stop; the IBIAS source draws from VDD, so the
* bench current is included.  v_ibias_margin_v = VDD - 0.25 V - V(IBIAS), mean over the same window.
* tail_vds_v and sf_vgs_v: the follower tail's drain-source and the follower's gate-source voltage
* at the operating point (outp side).
* The datasheet's power breakdown, means over the same window as power_mw (post.py): the pair
* (M1 + M2, read in M3 and M4), the followers (both sides, read in the follower devices, which
* carry their tails' current), the IBIAS pin's current (vibp, in series with the reference: the
* reference draws it from VDD, so it is part of power_mw), and the bias block as the rest of the
* supply current (the switch driver's leakage with it).  The pins' DC levels at the operating
* point: v_outp_dc_v, v_outn_dc_v, v_ina_dc_mv, v_inb_dc_mv (SE mode: INB shorted by the switch),
* v_ibias_v.  None of them enters power_mw or v_ibias_margin_v.
.param t_meas=2u t_stop={t_meas + 200n}
.include ../spice/zapduo.sp
.include board.sp

vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
xib ibref vdd ibias_src
vibp ibref ibias dc 0
xse se ctl_drive level={vdd}
vsa sa 0 dc 0
rsa sa exta 50
xba ina exta 0 board_pin
xbb inb 0 board_choke
xdut ina inb outp outn ibias se gs vdd 0 zapduo
xgs gs ctl_drive level=0
clp outp 0 0.3p
cln outn 0 0.3p
* carriers of the window's times into the data (their DC value is the parameter)
vtm ptm 0 dc {t_meas}
vts pts 0 dc {t_stop}

.control
set wr_vecnames
set wr_singlescale
op
let op_dut_m1 = (@n.xdut.xcas.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids])
let op_dut_m2 = (@n.xdut.xcas.xm4.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4d.nsg13_lv_nmos[ids])
let op_dut_fp = @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
let op_dut_fn = @n.xdut.xfol.xmfb.nsg13_lv_nmos[ids]
wrdata op.dat op_dut_m1 op_dut_m2 op_dut_fp op_dut_fn
let t_meas = v(ptm)
let t_stop = v(pts)
wrdata times.dat t_meas t_stop
let tail_vds = v(outp)
let sf_vgs = v(xdut.xfol.ga) - v(outp)
echo "tail_vds_v = $&tail_vds"
echo "sf_vgs_v = $&sf_vgs"
let v_outp_dc = v(outp)
let v_outn_dc = v(outn)
let v_ina_dc = v(ina) * 1e3
let v_inb_dc = v(inb) * 1e3
let v_ibias_dc = v(ibias)
echo "v_outp_dc_v = $&v_outp_dc"
echo "v_outn_dc_v = $&v_outn_dc"
echo "v_ina_dc_mv = $&v_ina_dc"
echo "v_inb_dc_mv = $&v_inb_dc"
echo "v_ibias_v = $&v_ibias_dc"
save v(vdd) i(vvdd) v(ibias) i(vibp) @n.xdut.xcas.xm3.nsg13_lv_nmos[ids] @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids] @n.xdut.xcas.xm4.nsg13_lv_nmos[ids] @n.xdut.xcas.xm4o.nsg13_lv_nmos[ids] @n.xdut.xcas.xm4d.nsg13_lv_nmos[ids] @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids] @n.xdut.xfol.xmfb.nsg13_lv_nmos[ids]
tran 0.2n $&t_stop
let i_dut_m1 = (@n.xdut.xcas.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm3d.nsg13_lv_nmos[ids])
let i_dut_m2 = (@n.xdut.xcas.xm4.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4o.nsg13_lv_nmos[ids] + @n.xdut.xcas.xm4d.nsg13_lv_nmos[ids])
let i_dut_fp = @n.xdut.xfol.xmfa.nsg13_lv_nmos[ids]
let i_dut_fn = @n.xdut.xfol.xmfb.nsg13_lv_nmos[ids]
wrdata tran.dat v(vdd) i(vvdd) v(ibias) i_dut_m1 i_dut_m2 i_dut_fp i_dut_fn i(vibp)
.endc
.end
