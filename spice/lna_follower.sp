* lna_follower: AC-coupled NMOS source followers from the core outputs (oa, ob) to the mixer
* (0.3 pF per side). OUTP follows oa, OUTN follows ob; the two sides are separate instances.
*
* Each side: C_ac from the core output to the follower gate, the gate biased at vsf (a filtered
* copy of VDD from lna_bias) through rhigh, follower drain at vdd and body at vss (shared
* substrate: body effect stays), tail mirrored from vtail (lna_bias: diode-connected W=1u L=0.5u
* at 25 uA, so a tail of N x 1u carries about N x 25 uA; N = 44 here).
*
* Gates at VDD put the outputs at VDD - Vgs: 0.61 V at tt; 0.43 V at ss_cold (Vgs 0.65 V, power
* bench), so the tail keeps 0.43 V Vds against its saturation voltage of about 0.25 V.
*
* At tt (benches/blocks/follower_tb.sp, 0.3 pF per side, 440 ohm drive): the follower alone is
* 0.845 at 500 MHz, the C_ac division 0.971, oa-ob to outp-outn 0.823 at 150 MHz and 0.813 at
* 1 GHz; -3 dB at 6.2 GHz and 0.61 MHz; 56 fF into oa; 2.22 mA from VDD for both sides
* (2.67 mW); noise referred to oa-ob R_eq = 240 ohm at 200 MHz, 254 ohm at 1 GHz, both sides
* (followers 155-165 ohm, tails 79-85 ohm, rhigh 3-6 ohm).
* The cap_cmim model has no plate parasitics: C_ac's bottom plate (MINUS, on oa/ob) loads oa/ob
* with about 1 % of C_ac (20 fF per side, Metal5 about 5 um over substrate in the kit's ITF
* stack). It belongs in the top level's wire-load section, not here.

.subckt lna_follower oa ob outp outn vsf vtail vdd vss

* ---- side A: oa -> outp ----
* C_ac 36u x 36u = 1.95 pF against the gate's 60 fF (the drain sits at AC ground, so Cgd,
* 0.48 fF/um x 100u by AC on the device at this bias, counts whole; Cgs only x (1 - 0.84)):
* division 0.97. MINUS (bottom plate) on oa, the driven side, keeps substrate load off the gate.
xca ga oa cap_cmim w=36u l=36u
* rhigh 130 kohm (1360 ohm/sq x 40u/0.42u): with C_ac a 0.61 MHz high-pass corner, far below
* 150 MHz; its noise current into the 440 ohm core output adds only 3 ohm per side to R_eq.
* No DC current flows in it, so no 1/f noise.
xra vsf ga vss rhigh w=0.5u l=40u b=0
* Follower 100u = 25 x 4u at L 0.13u, about 1.1 mA: 11 uA/um, gm/ID 12.5 at L 0.13
* (gmid_nmos_tt, vgs 0.525: 11.3 uA/um, gamma 0.85). W and current trade gm (noise: the
* followers and tails were 0.29 of F at ss_hot and 1 GHz at 0.89 mA in 80u, noise_se) against
* the gate load on the core output (0.6 fF/um) and power.
xmfa vdd ga outp vss sg13_lv_nmos w=100u l=0.13u ng=25
* Tail 44 x 1u at L 0.5u, 25 uA/um like the vtail diode: gm/ID 6.7 at L 0.5 (gmid_nmos_tt,
* vgs 0.55, gamma 0.83): N = 44, about 1.1 mA.  The low gm/ID keeps the tail's noise current
* (gamma*gm_tail) at half that of a gm/ID-12 tail of the same current; its Vdsat of about 0.2 V
* leaves room in the 0.45 V Vds that it keeps at ss_cold (power bench).
xmta outp vtail vss vss sg13_lv_nmos w=44u l=0.5u ng=44

* ---- side B: ob -> outn (same sizes, separate devices) ----
* C_ac 1.95 pF, bottom plate on ob (as side A)
xcb gb ob cap_cmim w=36u l=36u
* gate bias 130 kohm from vsf (as side A)
xrb vsf gb vss rhigh w=0.5u l=40u b=0
* follower 100u/0.13u, 25 fingers of 4u (as side A)
xmfb vdd gb outn vss sg13_lv_nmos w=100u l=0.13u ng=25
* tail 44 x 1u at L 0.5u (as side A)
xmtb outn vtail vss vss sg13_lv_nmos w=44u l=0.5u ng=44

.ends lna_follower
