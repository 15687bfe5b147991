* zapduo power: supply power with the bench current, transient after a 20 ns supply ramp
.param t_meas=2u t_stop={t_meas + 200n}
.include ../spice/zapduo.sp
.include board.sp
* klu: faster on the extracted blocks (no .noise in this deck)
.options klu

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
* window times
vtm ptm 0 dc {t_meas}
vts pts 0 dc {t_stop}

.control
set wr_vecnames
set wr_singlescale
* followers found by their nets
set fp_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_follower ga vdd outp` )
set fn_dev = ( `$ROOT/.venv/bin/python $ROOT/benches/lib/probe.py cells.spice lna_follower gb vdd outn` )
op
* pair currents: ina's ammeter; m2 from the loads
let op_dut_m1 = i(v.xba.xch.vchk) + v(ina)/13.8e3
let op_dut_m2 = op_dut_m1 * (v(vdd) - v(xdut.ob))/(v(vdd) - v(xdut.oa))
let gl_dut = op_dut_m1/(v(vdd) - v(xdut.oa))
set gl_dut = "$&gl_dut"
let op_dut_fp = 0
let op_dut_fn = 0
foreach d $fp_dev
let op_dut_fp = op_dut_fp + @n.xdut.xfol.{$d}[ids]
save @n.xdut.xfol.{$d}[ids]
end
foreach d $fn_dev
let op_dut_fn = op_dut_fn + @n.xdut.xfol.{$d}[ids]
save @n.xdut.xfol.{$d}[ids]
end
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
save v(vdd) i(vvdd) v(ibias) i(vibp) v(ina) i(v.xba.xch.vchk) v(xdut.ob)
tran 0.2n $&t_stop
let i_dut_m1 = i(v.xba.xch.vchk) + v(ina)/13.8e3
let i_dut_m2 = $gl_dut * (v(vdd) - v(xdut.ob))
let i_dut_fp = 0
let i_dut_fn = 0
foreach d $fp_dev
let i_dut_fp = i_dut_fp + @n.xdut.xfol.{$d}[ids]
end
foreach d $fn_dev
let i_dut_fn = i_dut_fn + @n.xdut.xfol.{$d}[ids]
end
wrdata tran.dat v(vdd) i(vvdd) v(ibias) i_dut_m1 i_dut_m2 i_dut_fp i_dut_fn i(vibp)
.endc
.end
