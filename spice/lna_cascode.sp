* lna_cascode: steering cascode of zapduo, with the switched gain step

.subckt lna_cascode da db oa ob vcas gs vdd vss

* each side 100u on, in units of 25u: 3 rf fingers of 8.33u, rfmode=1 as the kit's rfnmos
* fixed group, always to the output; a side's gm + gmb 16.6 ms at tt
XM3 oa vcas da vss sg13_lv_nmos w=8.33u l=0.13u ng=1 m=3 rfmode=1
XM4 ob vcas db vss sg13_lv_nmos w=8.33u l=0.13u ng=1 m=3 rfmode=1
* steered groups to the output, on in high gain
XM3O oa go da vss sg13_lv_nmos w=8.33u l=0.13u ng=1 m=9 rfmode=1
XM4O ob go db vss sg13_lv_nmos w=8.33u l=0.13u ng=1 m=9 rfmode=1
* steered groups to vdd, on in low gain: k = 3/4, 12 dB
XM3D vdd gd da vss sg13_lv_nmos w=8.33u l=0.13u ng=1 m=9 rfmode=1
XM4D vdd gd db vss sg13_lv_nmos w=8.33u l=0.13u ng=1 m=9 rfmode=1

* gate feeds, shared by both sides: 600k x 0.27 pf, vcas dip < 10 mv
XRGO so go vss rhigh w=0.5u l=186u b=0
XRGD sd gd vss rhigh w=0.5u l=186u b=0
* vcas-level switches, ron << 600k
XMPO so ao vcas vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNO so ao vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPD sd ad vcas vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMND sd ad vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* driver: early edge e; late edge l after 1m x 0.49 pf
XMN1 gsb gs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 gsb gs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 e gsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 e gsb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRD e dl vss rhigh w=0.5u l=310u b=0
XCD dl vss cap_cmim w=18u l=18u
* long channel: little crowbar on the slow edge
XMN3 dlb dl vss vss sg13_lv_nmos w=1u l=1u ng=1
XMP3 dlb dl vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMN4 l dlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 l dlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* output groups off at the late edge, on at the early one: ao = e and l
XMN5 aob e n5 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN6 n5 l vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP5 aob e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP6 aob l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN7 ao aob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP7 ao aob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* dump groups on at the early edge, off at the late one: ad = not (e or l)
XMP8 n8 e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP9 ad l n8 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN8 ad e vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN9 ad l vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_cascode
