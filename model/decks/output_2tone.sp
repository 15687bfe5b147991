* output stage alone (lna_cascode, lna_load, lna_follower), side a driven by two tones, gs at $gs
vvdd vdd 0 dc {vdd}
vvcas vcas 0 dc $vcas
vvsf vsf 0 dc $vsf
vvtail vtail 0 dc $vtail
vgs gs 0 dc $gs
xc da db oa ob vcas gs vdd 0 lna_cascode
xl oa ob vdd 0 lna_load
xf oa ob outp outn vsf vtail vdd 0 lna_follower
clp outp 0 $cload
cln outn 0 $cload
* the pair as the cascode sees it
ida1 da 0 dc $id1 sin($id1 $itone $f1)
ida2 da 0 dc 0 sin(0 $itone $f2)
rgda da nda $rda
vnda nda 0 dc $vda
cda da 0 $cda
idb1 db 0 dc $id2
rgdb db ndb $rdb
vndb ndb 0 dc $vdb
cdb db 0 $cdb
* trtol 50: the 5 ps step cap sets the accuracy; the drawn cascode at ss_cold cut steps to 0.4 ps
.options method=trap reltol=1e-4 trtol=50
.control
set wr_vecnames
set wr_singlescale
op
wrdata output${tag}_op.dat v(da) v(oa) v(outp)
* one tone-spacing period on a 5 ps grid
tran 5p $tstop $tsave 5p
linearize v(outp) v(outn) v(oa)
wrdata output${tag}_2tone.dat v(outp) v(outn) v(oa)
.endc
.end
