* zapduo board and port models, outside the ip

* choke dcr, 0.5 to 3 ohm in the crossings
.param dcr=1.5
* choke 220 nh, dcr, q 20 at 500 mhz; pad 0.15 pf
.subckt board_choke pin vss
lch pin nch 220n
rdcr nch nchk {dcr}
vchk nchk vss 0
rp pin vss 13.8k
cpad pin vss 0.15p
.ends board_choke

* pin with its source: choke, pad, 1 nf dc block, probe
.subckt board_pin pin ext vss
cdc ext mid 1n
vprb mid pin 0
xch pin vss board_choke
.ends board_pin

* receiver's pmos reference, from vdd; ramp=0 holds it from t = 0
.subckt ibias_src ibias vdd ramp=1
ib vdd ibias dc {ibias} pwl(0 {(1 - ramp)*ibias} 20n {ibias})
rpar vdd ibias 1meg
cpar vdd ibias 0.2p
.ends ibias_src

* control line for se or gs: 1 kohm, 50 ps edges; ramp=0 holds it from t = 0
.subckt ctl_drive pin level=0 ramp=1
vctl drv 0 dc {level} pwl(0 {(1 - ramp)*level} 20n {(1 - ramp)*level} 20.05n {level})
rctl drv pin 1k
.ends ctl_drive
