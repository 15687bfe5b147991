* lna_bias: bias block of zapduo (sg13_lv devices, VDD 1.08 to 1.32 V)
*
* IBIAS (100 uA from the receiver's PMOS reference) first passes a temperature-shaping mirror, whose
* output I_r feeds a low-voltage cascode replica of the pair and cascode: M3r over M1r, M1r's gate
* tied back to the replica's input nr through a 2 kohm link.  vbn = Vgs(M1r).
*   Shaping: Msa (diode, 16 um) over Rs1 (rsil, 1 kohm) takes IBIAS; Msb, eight times wider, over Rs2
*   (rppd, 2 kohm) has the same gate, so I_r*Rs2 = IBIAS*Rs1 + (Vgs(Msa) - Vgs(Msb)).  Both terms rise
*   with temperature: rsil's +3100 ppm/K against rppd's +170 ppm/K, and the 8:1 density step, a
*   near-PTAT voltage.  A PMOS 1:1 mirror (Mq0, Mq1) hands I_r to the replica.  Run (op, the five
*   corners): I_r = 114 uA at tt, 130 to 132 uA hot, 91 to 94 uA cold, so the pair runs at 1.40 mA
*   at tt, 1.55 to 1.62 mA hot and 1.08 to 1.22 mA cold, and its gm (16.6 to 18.6 mS) no longer
*   falls with temperature.  The hot corners bind NF and want the current; the cold ones bind Sdd11
*   (DIFF input conductance) and headroom, and want less.  The resistors' process corners move
*   rsil and rppd together (6.02/234 to 7.98/286 ohm/sq), so their ratio holds within 4.5 %.
*   V(IBIAS) = Vgs(Msa) + IBIAS*Rs1: 0.49 to 0.59 V, against VDD - 0.25 V = 0.83 V at 1.08 V.
*   vbn   M1r gate: the pair's M1/M2 (W = 12.5 x 10.4 um) run at 12.5 x I_r.
*   vcas  Vgs(Mc) + Ic*(Rx + Ron(Mx)) with Ic = I_r/4 and Mc at M3r's current density: holds M1r's
*         drain at 0.21 to 0.25 V (op).  Rx (rppd) and the triode Mx (gate at vcas) share the drop so
*         that the resistor corner and the mobility's temperature drift pull in opposite directions.
*   vtail gate of the diode Mt (W=1u L=0.5u) carrying I_r/4; the tails are N x copies.
*   vsf   VDD through an rhigh into a MIM capacitor (no DC load).
* The PMOS mirror (Mp0 -> Mp1, Mp2) takes its reference from Mn0, one of M1r's two 5.2 um fingers
* (I_r/2), under the cascode Mnc at vcas.
* Start-up: with vcas low, M3r cannot take I_r, so nr rises; Ms then pulls the PMOS gates down and
* vcas comes up.  In operation Ms sees Vgs = vbn - V(d1r), about 0.3 V, and carries a few nA.  The
* shaping mirror needs no start-up: IBIAS itself sets Msa.
* Supply current of the block: 347 uA at tt (bias_tb; IBIAS comes on top, from its own source).
* gm/ID references: tables/gmid_nmos_tt.csv and tables/gmid_pmos_tt.csv (|VDS| 0.6 V).
* Decoupling criterion, over 150 MHz to 1 GHz: |Z| <= 400 ohm and VDD-to-net <= -30 dB (bias_tb).

.subckt lna_bias ibias vbn vcas vsf vtail vdd vss

* ---- temperature-shaping mirror: IBIAS in, I_r out ----
* Msa: IBIAS in 16 um at L 1u (6 uA/um, moderate inversion); L 1u keeps its Vgs match with Msb
* (sigma a few mV against the 0.23 V across Rs2) and its output conductance low.
xmsa ibias ibias sa vss sg13_lv_nmos w=16u l=1u ng=4
* Rs1: rsil 143 sq at 7 ohm/sq = 1.0 kohm, 0.10 V at 100 uA; +3100 ppm/K sets the shaping's slope.
xrs1 sa vss vss rsil w=1u l=143u b=0
* Msb: 8 x Msa's width, at about 1/7 of its density: Vgs(Msa) - Vgs(Msb) = 0.13 V at tt (op),
* growing with temperature (n*kT/q*ln 8 in weak inversion).
xmsb qd ibias sb vss sg13_lv_nmos w=128u l=1u ng=32
* Rs2: rppd 7.7 sq at 260 ohm/sq = 2.0 kohm; 0.23 V at I_r = 114 uA (tt).
xrs2 sb vss vss rppd w=1u l=7.7u b=0
* 1:1 PMOS mirror, 2.4 uA/um at L 0.5 (Vsg about 0.5 V); Mq1's drain at nr (0.47 to 0.62 V) keeps its
* Vsd within 0.1 V of Mq0's at 1.08 V, so no cascode is needed.
xmq0 qd qd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xmq1 nr qd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8

* ---- replica of M1 / M3 at 1/12.5 of their width ----
* M1r: two 5.2 um fingers, as the pair's ng=25 x 5.2 um; 9.6 uA/um at L 0.13, gm/ID about 13.5
* (gmid_nmos_tt, between vgs 0.5 and 0.525)
xm1r d1r vbn vss vss sg13_lv_nmos w=10.4u l=0.13u ng=2
* M3r: two 4 um fingers, as the cascode's ng=25 x 4 um; 12.5 uA/um, gm/ID 12.2 (gmid_nmos_tt,
* vgs 0.533); its source at 0.25 V gives Vgs 0.585 V, which vcas copies through Mc
xm3r nr vcas d1r vss sg13_lv_nmos w=8u l=0.13u ng=2
* 2.1 kohm link from the replica's input nr to vbn: pole with nr's ~0.1 pF (Mq1's drain, M3r)
* far above the replica loop's crossover gm(M1r)/C(vbn) = 1.4 mS / 8 pF (28 MHz)
xrl nr vbn vss rppd w=0.5u l=3.8u b=0
* 8.0 pF: 140 ohm at 150 MHz; the reference's 0.2 pF from VDD comes through at -33 dB
xcbn vbn vss cap_cmim w=73u l=73u

* ---- PMOS mirror reference: I_r/2 through a half copy of the replica ----
* one 5.2 um finger at M1r's density: I_r/2 (57 uA at tt)
xmn0 n1 vbn vss vss sg13_lv_nmos w=5.2u l=0.13u ng=1
* cascode at vcas: holds Mn0's drain at 0.25 V like M1r's, so the 1:2 ratio holds at every supply
xmnc pg vcas n1 vss sg13_lv_nmos w=5.2u l=0.13u ng=1
* I_r/2 in 48 um: 1.04 uA/um at L 0.5 for 50 uA, gm/ID 14.5 (gmid_pmos_tt, vsg 0.456); Vdsat 0.15 V at tt,
* 0.12 V at ss_cold, where Mp1 is left only VDD - vcas = 0.19 V
xmp0 pg pg vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
* start-up: 0.11 uA/um at Vgs 0.3 V in operation (gmid_nmos_tt L 0.13, vgs 0.3); with nr
* pushed up by Mq1 while M3r is off, Vgs > 0.6 V gives > 7 uA (25.7 uA/um) to pull pg down
xms pg nr d1r vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- vcas ----
* half of Mp0 (4 of its 8 fingers): Ic = I_r/4 (28 uA at tt)
xmp1 vcas pg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
* I_r/4 in 2 um, M3r's density (12.5 uA/um at 25 uA, gmid_nmos_tt vgs 0.533); Vgs 0.581 V
xmc vcas vcas x vss sg13_lv_nmos w=2u l=0.13u ng=1
* 3.7 kohm: about 0.1 V at 28 uA (tt); shorter than the first cut's 5.5 kohm, since the shaped current
* is higher when hot, where it would push da up and squeeze the cascode's Vds (0.19 V at ff_hot, op)
xrx x y vss rppd w=1u l=14u b=0
* triode, gate at vcas (Vov about 0.4 V over vth 0.43, gmid_nmos_tt): 4.5 kohm, 0.11 V at 25 uA;
* its feedback also lowers vcas's DC impedance from 13.5 to 8.7 kohm
xmx y vcas vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2.9 pF: 340 ohm at 150 MHz (380 ohm at cap_bcs), -42 dB from VDD; tau with 8.7 kohm 27 ns
xccas vcas vss cap_cmim w=44u l=44u

* ---- vtail ----
* half of Mp0: I_r/4
xmp2 t1 pg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
* 11.9 kohm drops 0.3 V at 25 uA so Mp2's Vsd (0.49 V) is near Mp0's (0.46 V): 25.6 uA, not 26.5 uA
xrt t1 vtail vss rppd w=1u l=46u b=0
* reference of the tails: 25 uA/um at L 0.5, gm/ID 6.7 (gmid_nmos_tt, vgs 0.55), in one 1 um
* finger like each tail finger.  A low gm/ID halves the tails' noise current against gm/ID 12
* (4u here, noise_se at ss_hot: 0.056 -> 0.035 of F per tail); its Vdsat of about 0.2 V fits the
* 0.45 V that the tails keep at ss_cold (power)
xmt vtail vtail vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* 2.5 pF (with the tails' gates up to 1 pF): 300 ohm at 150 MHz, -44 dB from VDD
xctl vtail vss cap_cmim w=41u l=41u

* ---- vsf ----
* 11 kohm rhigh (1360 ohm/sq, 7.6 sq): with 5 pF a 2.9 MHz pole, -34 dB at 150 MHz; tau 55 ns
* (80 ns at ss_cold, where rhigh is 1.44x)
xrsf vdd vsf vss rhigh w=1u l=7.3u b=0
* 5.0 pF: 210 ohm at 150 MHz
xcsf vsf vss cap_cmim w=58u l=58u

.ends lna_bias
