* lna_pair: capacitor-cross-coupled common-gate input pair of zapduo, with the SE/DIFF mode switch
*
* INA, INB: input pins (sources of M1, M2).  da, db: drains to the cascode.  vbn: gate bias from
* lna_bias.  se: mode select, 1 = single-ended (MSW shorts INB to VSS, M2 becomes the common-source
* half of the noise-cancelling balun), 0 = differential (the reset default).
*
* Input conductance: G_se = (alpha + eta)*gm (SE), G_dp = (2*alpha + eta)*gm per side (DIFF), with
* alpha = Ccc/(Ccc + Cgs + Cgd + Cgb + wiring) and eta = gmb/gm.  Gate node of M1 (AC run, VDS
* 0.25 V, tt, at W 100u): Ccc 2.0 pF, Cgs 76 fF, Cgd 44 fF, Cgb 4 fF, Rg and wiring ~15 fF ->
* alpha ~ 0.93; at W 130u about 0.92.  eta 0.12; at 1.25 mA benches/blocks/core_tb.sp gives
* Re(Y)*50 = a = 0.83 (SE) and d = 1.51 (DIFF) at 500 MHz, tt (0.78 and 1.42 at W 100u).
* Gate start-up time constant Rg*Cg = 83 kohm * 2.15 pF: 0.18 us at tt, 0.29 us at ss_cold
* (rhigh wcs, -40 C).

.subckt lna_pair ina inb da db vbn se vdd vss

* Input pair: 12.5 x the replica's current in lna_bias (its M1r is 1/12.5 of this width): 1.40 mA
* each at tt, 1.08 to 1.62 mA over the corners as lna_bias shapes it with temperature (op).
* At 1.25 mA, 9.6 uA/um at L 0.13: gm/ID about 13.5 (gmid_nmos_tt, between vgs 0.5 (8.1 uA/um, 13.7) and
* 0.525 (11.3 uA/um, 12.5)).  W 130u rather than 100u (12.5 uA/um, gm/ID 12): the higher gm lowers
* the loads' share of the noise (F_RL ~ (1+a)^2/(G_dp^2*RL)), which with the binding NF at ss_hot
* was worth 0.07 dB there (noise_se); the cost is 30 fF more gate capacitance and a higher d
* (Sdd11 at ff_cold -11.7 dB instead of -12.7 dB, ac_diff).
* 25 fingers of 5.2 um, written finger by finger with rfmode=1: that is what the kit's RF MOS
* (rfnmos: gate ring, guard ring) extracts to, and it brings the gate resistance, substrate network
* and non-quasi-static terms; m=25 is one mismatch draw with the whole device's sigma.  (One
* instance with ng=25 and rfmode=1 would put the kit's 40 ohm rgo unshared on the whole device.)
XM1 da g1 ina vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=25 rfmode=1
XM2 db g2 inb vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=25 rfmode=1

* Cross-coupling caps: 2.0 pF (36.5 um square at 1.5 fF/um2) against ~0.14 pF of other gate
* capacitance: alpha ~ 0.93, and F_Rg ~ 1/(Rg*Ccc^2) small.
* MINUS (bottom plate, Metal5, ~15-20 fF to substrate from the kit's extraction rules, 7.1 aF/um2
* and 27.5 aF/um) at the pin, which is driven from 50 ohm; PLUS (top plate) at the gate, so the
* plate parasitic neither lowers alpha nor couples the substrate into the gate.
XCcc1 g1 inb cap_cmim w=36.5u l=36.5u
XCcc2 g2 ina cap_cmim w=36.5u l=36.5u

* Gate bias resistors: rhigh, 3.24 kohm per um of length at w=0.5u (run: 356 kohm at l=110u) ->
* 83 kohm.  F_Rg falls as 1/(Rg*f^2): at 249 kohm it was 0.013 at 200 MHz and 0.001 at 1 GHz,
* at 83 kohm 0.039 and 0.003 (noise_se, ss_hot), so a third of the first cut's Rg costs 0.01 dB at
* 200 MHz and nothing where NF peaks (1 GHz), and the gates settle three times sooner after
* power-up (six time constants: 1.1 us at tt, 1.7 us at ss_cold, from 3.2 and 5.2 us).
XRg1 vbn g1 vss rhigh w=0.5u l=25.7u b=0
XRg2 vbn g2 vss rhigh w=0.5u l=25.7u b=0

* Mode switch: run at ss, 85 C, Vgs 1.08 V: Ron = 1.63 ohm for W = 500 um (<= 2 ohm, ~0.35 ohm left
* for the metal); 1.19 ohm at tt.  .noise gives F_sw ~ 1.45*Ron/Rs: 0.035 at tt, 0.056 at ss_hot.
* Even ng: the kit puts the outer (unshared) diffusions on the source at VSS, so the drain at INB
* has the smaller junction.  20 fingers of 25 um, not the first cut's 50 of 10 um: the drawn switch
* extracts finger by finger, and fewer fingers keep the transient benches' device count down (100
* extracted devices instead of 160); the gate is DC-fed, so the longer poly fingers cost nothing.
* Off capacitance at the pin (run at tt, 50 fingers): 0.315 pF with the gate held at VSS, 0.223 pF
* with the gate fed through Rsw (the gate follows the drain through Cgd).
XMSW inb swg vss vss sg13_lv_nmos w=500u l=0.13u ng=20
* Gate feed: rhigh 15u/0.5u = 49 kohm, far above the off gate's reactance at 150 MHz (run: Coff
* 0.227 pF with 8.5 kohm, 0.223 pF with 49 kohm; 4.4 uS of loss at the pin, F < 0.001).  Switching
* time constant 49 kohm * 0.8 pF (gate on) ~ 40 ns.
XRsw swd swg vss rhigh w=0.5u l=15u b=0
* Dummy: the same device and gate feed, held off (gate to VSS), so INA sees the same capacitance
* as INB.
XMDU ina gdu vss vss sg13_lv_nmos w=500u l=0.13u ng=20
XRdu vss gdu vss rhigh w=0.5u l=15u b=0

* Switch driver: two CMOS inverters from se (se = 1 -> swd = vdd -> MSW on), supplied from vdd.
* Minimum size: the first is a ~3 fF load on the 1 kohm se line; the second drives Rsw, which sets
* the switching time (its ~1 kohm output << 49 kohm).
XMN1 seb se vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 seb se vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 swd seb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 swd seb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends lna_pair
