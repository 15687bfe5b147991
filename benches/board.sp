* zapduo benches: board and port models (outside the IP; ideal elements are allowed here)
*
* board_choke: what an RF input pin sees on the board with no source (SE mode's INB):
*   the bias choke from the pin to VSS: 220 nH with its DCR of 1.5 ohm in series and
*   Rp = Q*w0*L = 20 * 2*pi*500 MHz * 220 nH = 13.8 kohm across it (Q = 20 at 500 MHz), with vchk
*   reading the choke's DC current;
*   the pad, 0.15 pF from the pin to VSS.
* dcr: the choke's DCR, a parameter; 1.5 ohm at every corner of the specification (the
* crossings set 0.5 and 3 ohm).
.param dcr=1.5
.subckt board_choke pin vss
lch pin nch 220n
rdcr nch nchk {dcr}
vchk nchk vss 0
rp pin vss 13.8k
cpad pin vss 0.15p
.ends board_choke

* board_pin: a pin with its source: the choke and pad above, and a 1 nF DC block from the source
* side (ext) to the pin, through vprb (the current into the pin, for S11).
.subckt board_pin pin ext vss
cdc ext mid 1n
vprb mid pin 0
xch pin vss board_choke
.ends board_pin

* ibias_src: the receiver's PMOS reference as the IP sees it: 100 uA (parameter ibias) into the
* IBIAS pin from VDD, with 1 Mohm and 0.2 pF beside the source.  Its current ramps up with the
* supply in a transient (the same 20 ns as vdd_src), and is drawn from VDD, so the supply power
* includes it.
.subckt ibias_src ibias vdd
ib vdd ibias dc {ibias} pwl(0 0 20n {ibias})
rpar vdd ibias 1meg
cpar vdd ibias 0.2p
.ends ibias_src

* ctl_drive: a control line (SE or GS), a logic level through 1 kohm with 50 ps edges.  level is
* the final level (VDD for SE = single-ended or GS = low gain, 0 for DIFF or high gain); in a
* transient it rises 50 ps after the supply ramp ends.
.subckt ctl_drive pin level=0
vctl drv 0 dc {level} pwl(0 0 20n 0 20.05n {level})
rctl drv pin 1k
.ends ctl_drive
