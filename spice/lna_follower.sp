* lna_follower: AC-coupled NMOS source followers from the core outputs (oa, ob) to the mixer
* (0.3 pF per side). OUTP follows oa, OUTN follows ob; the two sides are separate instances.
*
* Each side: C_ac from the core output to the follower gate, the gate biased at vsf (a filtered
* copy of VDD from lna_bias) through rhigh, follower drain at vdd and body at vss (shared
* substrate: body effect stays), tail mirrored from vtail (lna_bias: diode-connected W=1u L=0.5u
* at I_r/4, 28.4 uA at tt, so a tail of N x 1u carries about N x 28 uA; N = 64 here).
*
* Gates at VDD put the outputs at VDD - Vgs: 0.57 V at tt; 0.42 V at ss_cold (op), so the tail keeps
* 0.42 V Vds against its saturation voltage of about 0.27 V (power prints tail_vds_v).
*
* At tt (benches/blocks/follower_tb.sp, 0.3 pF per side, 440 ohm drive, tails at 1.81 mA): the
* follower alone is 0.847 at 500 MHz, the C_ac division 0.964, oa-ob to outp-outn 0.818 at 150 MHz
* and 0.811 at 1 GHz; -3 dB at 7.8 GHz and 0.91 MHz; 70 fF into oa; 3.62 mA from VDD for both
* sides (4.34 mW); noise referred to oa-ob R_eq = 193 ohm at 200 MHz, 210 ohm at 1 GHz, both sides
* (followers 120-132 ohm, tails 64-74 ohm, rhigh 5-8 ohm).
* The cap_cmim model has no plate parasitics: C_ac's bottom plate (MINUS, on oa/ob) loads oa/ob
* with about 1 % of C_ac (20 fF per side, Metal5 about 5 um over substrate in the kit's ITF
* stack). It belongs in the top level's wire-load section, not here.

.subckt lna_follower oa ob outp outn vsf vtail vdd vss

* ---- side A: oa -> outp ----
* C_ac 36u x 36u = 1.95 pF against the gate's 60 fF (the drain sits at AC ground, so Cgd,
* 0.48 fF/um x 100u by AC on the device at this bias, counts whole; Cgs only x (1 - 0.84)):
* division 0.97. MINUS (bottom plate) on oa, the driven side, keeps substrate load off the gate.
xca ga oa cap_cmim w=36u l=36u
* rhigh 87 kohm (1360 ohm/sq x 26.7u/0.42u): with C_ac a 0.9 MHz high-pass corner, far below
* 150 MHz; its noise current into the 440 ohm core output adds a few ohm per side to R_eq (noise_se:
* 0.003 of F per side at 200 MHz, 0.002 at 1 GHz, ss_hot).  Two thirds of the first cut's 130 kohm,
* so that the gates settle after power-up within 1.5 us at ss_cold (six time constants of 87 kohm
* * 1.44 (rhigh wcs, -40 C) * 2 pF).  No DC current flows in it, so no 1/f noise.
xra vsf ga vss rhigh w=0.5u l=26.7u b=0
* Follower 100u = 25 x 4u at L 0.13u, 1.81 mA at tt: 18 uA/um, gm 18.7 mS (follower_tb).  W and
* current trade gm (noise: the followers and tails were 0.29 of F at ss_hot and 1 GHz at 0.89 mA in
* 80u, 0.24 at 1.1 mA in 100u, 0.16 at 1.6-1.8 mA, noise_se) against the gate load on the core
* output (0.7 fF/um) and power (8.3 mW in all at tt).
* Finger by finger with rfmode=1, as the kit's RF MOS extracts (gate resistance, substrate, NQS).
xmfa vdd ga outp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
* Tail 64 x 1u at L 0.5u, at the vtail diode's density: gm/ID 6.7 at L 0.5 (gmid_nmos_tt,
* vgs 0.55, gamma 0.83): N = 64, 1.81 mA at tt.  The low gm/ID keeps the tail's noise current
* (gamma*gm_tail) at half that of a gm/ID-12 tail of the same current; its Vdsat of about 0.27 V
* leaves room in the 0.42 V Vds that it keeps at ss_cold (power bench).
xmta outp vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=64

* ---- side B: ob -> outn (same sizes, separate devices) ----
* C_ac 1.95 pF, bottom plate on ob (as side A)
xcb gb ob cap_cmim w=36u l=36u
* gate bias 87 kohm from vsf (as side A)
xrb vsf gb vss rhigh w=0.5u l=26.7u b=0
* follower 100u/0.13u, 25 fingers of 4u (as side A)
xmfb vdd gb outn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=25 rfmode=1
* tail 64 x 1u at L 0.5u (as side A)
xmtb outn vtail vss vss sg13_lv_nmos w=64u l=0.5u ng=64

.ends lna_follower
