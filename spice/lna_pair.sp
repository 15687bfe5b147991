* lna_pair: capacitor-cross-coupled common-gate input pair of zapduo, with the se/diff mode switch

.subckt lna_pair ina inb da db vbn se vdd vss

* input pair: 12.5x the replica, 1.40 mA at tt, gm/id 13.5; 130u for the loads' noise share
* 25 rf fingers of 5.2u, rfmode=1 as the kit's rfnmos extracts
XM1 da g1 ina vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=25 rfmode=1
XM2 db g2 inb vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=25 rfmode=1

* cross-coupling: 2.0 pf against 0.14 pf of gate, alpha 0.93
* bottom plate at the pin, top plate at the gate
XCcc1 g1 inb cap_cmim w=36.5u l=36.5u
XCcc2 g2 ina cap_cmim w=36.5u l=36.5u

* gate bias: 83k rhigh, f_rg 0.003 at 1 ghz, 1.1 us start-up
XRg1 vbn g1 vss rhigh w=0.5u l=25.7u b=0
XRg2 vbn g2 vss rhigh w=0.5u l=25.7u b=0

* mode switch: ron 1.63 ohm at ss_hot (<= 2 ohm)
* 20 fingers: even ng puts the shared drain at inb
XMSW inb swg vss vss sg13_lv_nmos w=500u l=0.13u ng=20
* gate feed: 49k, far above the off gate at 150 mhz
XRsw swd swg vss rhigh w=0.5u l=15u b=0
* dummy: the same device, held off, for equal pin capacitance
XMDU ina gdu vss vss sg13_lv_nmos w=500u l=0.13u ng=20
XRdu vss gdu vss rhigh w=0.5u l=15u b=0

* switch driver: minimum inverters from se
XMN1 seb se vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 seb se vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 swd seb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 swd seb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends lna_pair
