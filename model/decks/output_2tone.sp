* The output stage alone (lna_cascode, lna_load, lna_follower), side A driven by two tones: its
* third-order distortion, which the pair's Taylor coefficients leave out.  vcas, vsf, vtail from
* lna_bias by ideal sources; each drain node da, db fed as the pair feeds it: a DC current (the
* pair's), the pair's output conductance (to the DC level the pair holds it at) and its drain
* capacitance; side A's current carries two tones of $itone A at $f1 and $f2 from t = 0 (the
* operating point first).  The benches' 0.3 pF on each output.
*   tran 0..$tstop, outputs from $tsave linearised to a 5 ps grid (one tone-spacing period)
vvdd vdd 0 dc {vdd}
vvcas vcas 0 dc $vcas
vvsf vsf 0 dc $vsf
vvtail vtail 0 dc $vtail
xc da db oa ob vcas 0 vdd 0 lna_cascode
xl oa ob vdd 0 lna_load
xf oa ob outp outn vsf vtail vdd 0 lna_follower
clp outp 0 $cload
cln outn 0 $cload
* the pair as the cascode sees it: current out of the drain node, 1/gds to its DC level, c_d
ida1 da 0 dc $id1 sin($id1 $itone $f1)
ida2 da 0 dc 0 sin(0 $itone $f2)
rgda da nda $rda
vnda nda 0 dc $vda
cda da 0 $cda
idb1 db 0 dc $id2
rgdb db ndb $rdb
vndb ndb 0 dc $vdb
cdb db 0 $cdb
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
set wr_vecnames
set wr_singlescale
op
wrdata output_op.dat v(da) v(oa) v(outp)
tran 5p $tstop $tsave 5p
linearize v(outp) v(outn) v(oa)
wrdata output_2tone.dat v(outp) v(outn) v(oa)
.endc
.end
