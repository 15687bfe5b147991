# zapduo design notes

Each entry: what failed, its cause, and the fix. Figures up to the section "lna_pair drawn and
extracted" are from schematic simulations; from there on each says whether the pair was its
schematic or its extracted layout (there is no model yet). Where a line names no run: figures in the lna_pair,
lna_bias and lna_follower sections come from that block's own bench at tt (benches/blocks/core_tb.sp,
bias_tb.sp, follower_tb.sp), and at other corners from copies of that bench with the corner's
model sections, temperature and supply edited in its run folder (not committed); figures of the
whole circuit come from `signoff run signoff/zapduo.toml` or `signoff sim` of the named bench.

## Measurement and benches

- **Kit resistors' noise.** `tests/test_kit_noise.py` drives one resistor with a 1 A AC current in
  `.noise` and compares its output noise with 4kTR at the circuit temperature, R read from the
  same run. rppd (w 2u, l 4u: 549, 552, 556 ohm at -40, 27, 85 C) and rhigh (w 0.5u, l 20u:
  75.6, 65.0, 56.8 kohm) both give 4kTR within 1 % at -40, 27 and 85 C. The same deck with a plain
  50 ohm resistor at instance `temp=-10.15` gives 4k(290 K)R within 0.5 % at all three circuit
  temperatures, so the NF benches' source resistor is at 290 K. Note rhigh's spread: -14 % from
  27 to 85 C.
- **gm/ID tables left the overlap out of the gate capacitance.** The first tables took Cgs and Cgg
  from PSP's operating-point values, which exclude the overlap: at L 0.13 um Cgg read 0.31 fF/um,
  while the gate current of the same device in AC gives 1.34 fF/um. A follower first sized from the
  table (W 200u with a 0.49 pF coupling capacitor) divided its input by 0.75-0.85. Fix:
  `tables/gmid.py` now takes Cgg from an AC run (gate current over j w vg) and adds cgsol and cgdol
  to Cgs and Cgd; fT is now 16.7 GHz at gm/ID 12.5 and L 0.13 um (tt), not 72 GHz.
- **Settling check read the tone, not the bias.** The tran bench's first settling check compared
  instantaneous currents with the operating point; a follower current carrying the 500 MHz tone
  read 2.1 % off at a moment when its bias had settled. Fix: the check takes each current's mean
  over the measurement window, which holds whole periods of the tone
  (`measure.settled_at`, tested with a tone of 5 % peak).
- **The gates settle slowly.** M1 and M2 take their gate bias through Rg (249 kohm) into about
  2.1 pF: 0.54 us at tt, 0.86 us at ss_cold. Their drain current is within 2 % only when the gate is
  within about 0.3 % of vbn (gm/ID 12), near six time constants: the power bench at ss_cold read
  M1 6 % low at 4 us and refused to measure. Fix: every transient bench measures (or kicks) at
  6 us; the check stays, so a slower start-up fails the bench instead of passing early.
- `ac lin 2 f1 f2` returns one point in ngspice 45; the benches sweep at least three points around
  a single frequency of interest.
- The per-device `onoise_<device>` vectors are densities in V/sqrt(Hz); the noise table squares
  them, and a vector that extends another's name (flicker, thermal, gate resistance parts) is not
  counted twice (`measure.noise_by_device`, checked on a matched pad whose parts add up to L - 1).

## lna_pair

- **Pin capacitance 0.92 pF (SE) and 1.18 pF (DIFF) in the first cut.** Cause: the switch gate was
  held at VSS by the driver's low impedance, so MSW's gate-drain capacitance loaded INB whole, and a
  100 fF bottom-plate estimate sat on each gate. Fix: MSW and MDU take their gates through
  49 kohm rhigh feeds (the off capacitance at the pin drops from 0.315 to 0.223 pF), and the
  cross-coupling capacitors' bottom plates moved to the pins, with the kit's extraction rules giving
  about 20 fF instead of the 5 % rule of thumb: 0.75 pF (SE) and 1.01 pF (DIFF) at 500 MHz with
  M1, M2 at 100u (benches/blocks/core_tb.sp at tt). With M1, M2 at 130u (see the NF attempts
  below) they are 0.83 and 1.16 pF, both over the plan's 0.8 pF per pin: in DIFF the antiphase
  feed puts about 1.9x the pin voltage across M1's Cgs through the cross-coupling. Not fixed; the
  match rows hold with margin at every corner (S11 -15.6 dB or better, Sdd11 -11.3 dB or better,
  ac_se and ac_diff).
- **Bias first came out at 1.35 mA with da at 0.284 V**: at VDS 0.25 V the pair's gm/gds is about
  11, not the table's 17 at 0.6 V. Fix: vbn and vcas found by DC sweeps in the block bench, then
  matched by lna_bias's replicas.
- **Gate resistors of 300 kohm gave a 1.03 us time constant at ss_cold.** Fix: 249 kohm; F_Rg of
  both gates stays 0.009 at tt and 0.012 at ss_hot (limit 0.05).
- The switch's noise share in .noise is about 1.45 Ron/Rs (0.034 at tt, 0.056 at ss_hot in
  noise_se's table), above the plan's 1:1 formula; the switch's channel noise is not a plain
  resistor's 4kT/Ron in PSP, and the gate feed adds its own.

## lna_bias

- A quarter-size copy of the 4 um-finger replica, in 2 um fingers, ran 15 % low (narrow-finger
  effect). Fix: copies use the same 4 um finger; a 2:1 PMOS mirror makes the 25 uA branches.
- The first start-up device (gate at vbn, L 1 um) leaked 0.66 uA in operation (long-L threshold
  0.27 V). Fix: L 0.13 um; it now carries 7 nA in operation.
- With the start-up device pulling into vcas, ss_cold had a second stable state (vcas 0.59 V,
  V(IBIAS) 1.79 V, M1 at 6.8x). Fix: the start-up device only pulls the PMOS gates down, and sources
  into the replica M1's drain, so no state without current remains (shown from a 10 ns and a
  100 us ramp, and with IBIAS arriving 1 us after VDD, at the corners).
- A resistor alone for the vcas offset left M1 36 mV above Vdsat at ss_hot. Fix: the offset is
  split between an rppd and a triode device, whose mobility drift offsets the resistor's corner.
- vcas settled in 290 ns with 5 pF on 14 kohm; 2.9 pF and the triode device's feedback give 170 ns.
- vtail's branch ran 6 % high from PMOS Vsd mismatch; a series rppd equalises the Vsd.
- A 5 kohm link from IBIAS to vbn peaked vbn's impedance 1.5x with 1 pF at the input; 2.1 kohm is
  flat.

## lna_follower

- **Follower gain 0.80-0.82, against the plan's 0.85.** The follower alone cannot exceed about
  0.84: body effect (the substrate is shared) takes 8.4 %, its own gds at Vds = Vgs takes 7.3 % and
  the tail's gds 3.6 %; the coupling division (2.4 %) and the output pole (2 % at 1 GHz) come on
  top. Sweeping W 40-300u and L 0.13-0.5u gave at most 0.853, and only with 0.4 pF on the gate. Not
  fixed: the total gain still meets its rows with margin (19.2 dB least at tt, 17.8 dB at ss_hot,
  ac_se); a PMOS follower with its body at its source is the way to more gain, at more power.
- Bias resistor noise was twice the first estimate at 65 kohm (its noise current flows through
  C_ac into the core's 440 ohm); 130 kohm halves it.
- More tail current barely lowers the follower's noise: N from 30 to 32 cut R_eq by 3 %.

## Benches' port models

- The IBIAS source of the benches is an ideal 100 uA with 1 Mohm and 0.2 pF beside it, ramped with
  the supply. Before the mirror conducts it can push the IBIAS pin above VDD, which the receiver's
  PMOS reference cannot do; the block bench of lna_bias also started up with IBIAS arriving 1 us
  after VDD (run at ss_cold and ss_hot), but a start-up from a reference with real compliance is
  not run yet.
- On one side alone, the follower's gain fell from 0.84 at 1 MHz to 0.81 at 100 MHz in its block
  bench: the tails' Cgd couples into vtail (about 3.3 kohm there without the bias block's
  decoupling). It cancels for a differential signal; lna_bias decouples vtail with 2.5 pF.

## NF at ss_hot (the binding row)

The first integrated circuit (M1, M2 100u; followers 80u at 0.89 mA with 128u/0.5u tails at
gm/ID 12) missed the row: noise_se at ss_hot gave 4.64 dB (limit 4.5 dB; 3.86 dB at tt), with
F - 1 = 1.89 at 200 MHz: M2 0.95, the two loads 0.52, followers 0.15, tails 0.11, M1 0.07, switch
0.06. The device terms are 1.2x their tt share at 85 C against the 290 K source.

Attempt 1, the tails: the tails' noise current is gamma*gm_tail, and they had 0.2 V more Vds at
ss_cold than they need. Running them at 25 uA/um (gm/ID 6.7, L 0.5 um: 44 fingers of 1 um, and a
1 um reference) instead of 6.25 uA/um (gm/ID 12) halved their share: 4.58 dB at ss_hot.

Attempt 2, the pair: M1, M2 at 130u instead of 100u at the same 1.25 mA (gm/ID about 13.5 from
12) raise g and lower the loads' share, F_RL ~ (1+a)^2/(G_dp^2*RL); M2's own term stays near
1.1*gamma at any a. With the replica at 10.4u: 4.51 dB at ss_hot, now highest at 1 GHz, where the
followers' share grows.

Attempt 3, the followers: 100u at about 1.1 mA (44 tail fingers) instead of 80u at 0.89 mA:
4.34 dB at ss_hot, 3.63 dB at tt, for 0.55 mW more (5.94 mW at tt, power bench). The row is met
with 0.16 dB to spare. The cost elsewhere: Sdd11 -11.3 dB at ss_cold instead of -12.5 dB, and
56 fF instead of 47 fF of follower input on oa and ob.

noise_se at ss_hot after the three attempts (`signoff run signoff/zapduo.toml`, schematic),
share of F for each device at 200 MHz and 1 GHz (post.py's table; devices under 0.002 left out):

| device | 200 MHz | 1 GHz |
|---|---|---|
| M2 (xpair.xm2) | 0.908 | 0.884 |
| RL1, RL2 (xload.xrl1, xrl2) | 0.253 + 0.231 | 0.254 + 0.235 |
| switch MSW (xpair.xmsw) | 0.057 | 0.057 |
| followers (xfol.xmfa, xmfb) | 0.055 + 0.055 | 0.068 + 0.067 |
| M1 (xpair.xm1) | 0.052 | 0.057 |
| tails (xfol.xmta, xmtb) | 0.025 + 0.025 | 0.032 + 0.031 |
| gate bias Rg2 (xpair.xrg2) | 0.012 | 0.001 |
| cascode M4 (xcas.xm4) | 0.010 | 0.016 |
| board choke's Rp (xba.xch.rp) | 0.005 | 0.005 |
| all (F - 1) | 1.701 | 1.718 |

F - 1 from the same run: 1.30 at tt, 0.93 at ss_cold and at ff_cold (200 MHz).

The stretch row nf_typ (3.5 dB at tt) is still missed: 3.63 dB. M2 and the loads are 80 % of the
noise; the next levers are a lower gamma (none of the four tabulated lengths gives below 0.81)
and more gain ahead of the loads, which the headroom rule on I*RL bounds.

## NF with the kit's RF transistor model, at five corners

The RF path (M1, M2, M3, M4 and the followers) is now written finger by finger with `rfmode=1`,
as the kit's RF MOS extracts (gate resistance, substrate network, non-quasi-static terms). With the
first circuit's sizes, `signoff sim signoff/zapduo.toml noise_se --corner C` (schematic) gave NF
4.56 dB at ss_hot, 4.60 dB at ff_hot (the new fifth corner) and 3.83 dB at tt, against the design
budget of 4.3 dB on the schematic (0.2 dB left for the drawn pair) and the row's 4.5 dB; ac_diff
gave Sdd11 -11.17 dB at ss_cold. F - 1 at ff_hot, 1 GHz: M2 0.94, loads 0.27 + 0.25, followers
0.08 + 0.08, M1 0.08, switch 0.05, tails 0.04 + 0.04, cascode M4 0.03.

The hot corners bind NF and the cold ones bind Sdd11: at a fixed bench current the pair's gm fell
from 17.9 mS (ss_cold) to 15.4 mS (ff_hot) (op at each corner), so more current everywhere trades
one row against the other.

Attempt 1, the followers alone: tails of 80 fingers instead of 44 (2.0 mA a side at 100 uA):
4.46 dB at ss_hot, 4.50 dB at ff_hot (noise_se, schematic). The followers' and tails' share fell
from 0.245 to 0.18 of F at 1 GHz; M2 and the loads were untouched. Not enough on its own, and
2.2 mW more.

Attempt 2, a pair current that rises with temperature: lna_bias now shapes the replica's current
from IBIAS with a degenerated mirror (16 um over 1 kohm rsil in, 8x wider over 2 kohm rppd out),
whose ratio rises with rsil's +3100 ppm/K and with the 8:1 density step's near-PTAT voltage.
Every bias current follows it: the pair runs at 1.40 mA at tt, 1.55 mA at ss_hot, 1.62 mA at
ff_hot, 1.08 mA at ss_cold and 1.22 mA at ff_cold (op), and its gm stays within 16.6 to 18.6 mS.
With the followers' tails at 64 fingers (1.81 mA a side at tt), and vcas's resistor shortened
from 5.5 to 3.7 kohm so that the cascode keeps 0.19 V of Vds at ff_hot:

| corner | NF, dB (noise_se) | Sdd11, dB (ac_diff) | SE gain, dB (ac_se) |
|---|---|---|---|
| tt | 3.65 | -11.23 | 19.87 |
| ss_hot | 4.23 | -11.06 | 18.99 |
| ss_cold | 3.11 | -12.12 | 19.99 |
| ff_cold | 3.04 | -11.73 | 20.29 |
| ff_hot | 4.21 | -11.15 | 18.51 |

(`signoff sim signoff/zapduo.toml noise_se|ac_diff|ac_se --corner C`, schematic.) The budget of
4.3 dB is met at every corner, and Sdd11 now has about 2 dB to spare at every corner, the cold
ones included. Supply power at tt is 8.30 mW (power), against the row's 11 mW.

noise_se's device table at the two hot corners after attempt 2 (share of F; under 0.003 left out):

| device | ss_hot 200 MHz | ss_hot 1 GHz | ff_hot 200 MHz | ff_hot 1 GHz |
|---|---|---|---|---|
| M2 (xpair.xm2) | 0.933 | 0.918 | 0.901 | 0.898 |
| RL1, RL2 (xload.xrl1, xrl2) | 0.226 + 0.193 | 0.227 + 0.200 | 0.235 + 0.186 | 0.234 + 0.194 |
| switch MSW (xpair.xmsw) | 0.059 | 0.059 | 0.056 | 0.056 |
| followers (xfol.xmfa, xmfb) | 0.039 + 0.038 | 0.054 + 0.054 | 0.037 + 0.037 | 0.053 + 0.052 |
| M1 (xpair.xm1) | 0.038 | 0.043 | 0.046 | 0.048 |
| tails (xfol.xmta, xmtb) | 0.018 + 0.018 | 0.027 + 0.027 | 0.018 + 0.018 | 0.028 + 0.027 |
| gate bias Rg2 (xpair.xrg2) | 0.013 | 0.001 | 0.018 | 0.001 |
| cascode M3, M4 (xcas) | 0.001 + 0.012 | 0.011 + 0.022 | 0.001 + 0.014 | 0.011 + 0.023 |
| bias mirror Mp1 (xbias.xmp1) | 0.003 | 0.000 | 0.005 | 0.000 |
| board choke's Rp (xba.xch.rp) | 0.005 | 0.005 | 0.005 | 0.005 |
| all (F - 1) | 1.605 | 1.651 | 1.589 | 1.634 |

M2 is now 56 % of the noise and barely moves with current (its term is about 1.1*gamma*T/290 K at
any a); the loads are the next 26 %. The other side effect: IIP3 at tt fell from +4.1 to
-0.6 dBm (iip3, the stretch row's limit is -5 dBm), with oa at 0.59 V instead of 0.66 V.

## lna_pair drawn and extracted

- **First draw (layout/lna_pair.py, M1, M2 as the kit's rfnmos, the switch in 50 fingers of
  10 um): the kit's KLayout deck found nothing and LVS matched at once; pair_s11_se -16.2 dB at
  ss_cold, its worst corner**
  (`signoff run signoff/lna_pair.toml`). Magic's extraction put 90 fF from each pin to VSS, against
  the 50 fF that the top level had estimated: most of it is the switch's interleaved source and
  drain Metal1 strips (the PCell's own) and the Metal2 bars crossing them. Widening the strips only
  under their vias took it from 96 to 90 fF; a sparser Metal3 comb on M1 and M2 took da to INA
  from 56 to 41 fF.
- **The switch's Metal2 bars broke Mn.f.** The source (VSS) and drain (INA) bars over each
  switch, 13.7 and 10.5 um wide, ran side by side for 10.5 um only 0.4 um apart; the kit's rule
  Mn.f asks 0.6 um beside a line wider than 10 um over a run of more than 10 um. The kit's KLayout
  deck, as signoff runs it, reported nothing: it measures each metal against its own wide part,
  and KLayout's separation check passes a pair whose two lines are both in that part. Fix: the bars
  0.6 um apart (BAR_GAP in layout/lna_pair.py), the Metal1 strips and vias beneath following. A
  KLayout space check run here on the five blocks' Metal1 to Metal5 (under 0.6 um, a run over
  10 um, one side wider than 10 um) finds nothing now; pair_s11_se at tt -17.3 dB, unchanged.
- **The transient benches ran five times longer on the extracted pair.** Signoff simulates the
  drawn devices finger by finger: 152 transistors in the pair (50 RF fingers of M1 and M2 with
  their gate, substrate and NQS networks, 100 switch fingers) where the schematic has a handful of
  instances with m. power at tt took 107 s instead of 20 s, ring at ss_cold 14.5 min with its kick
  at 3 us. Fix, in three parts: the switch and its dummy in 20 fingers of 25 um (their gates are
  DC-fed, so the longer poly costs nothing): 100 extracted devices; the pair's gate resistors from
  249 to 83 kohm and the followers' from 130 to 87 kohm, so that the gates settle within 2 % by
  1.7 us at ss_cold, not 5.2 us (F_Rg at 200 MHz rises from 0.013 to 0.039 at ss_hot, and NF
  peaks at 1 GHz, where it is 0.003: nf_max unchanged at 4.235 dB, noise_se --schematic); and
  every transient bench measures or kicks at 2 us instead of 6 us, its 2 % settling check kept.
  tran at ss_cold now takes 5.8 min (10 min at 3 us with 152 devices).
- **Switch at 20 fingers: LVS failed on the first try.** Rsw and Rdu were placed inward from the
  gate exit; with the narrower switch, Rsw's inner end crossed the axis and landed on the left
  dummy's VSS strap, so swd lost its resistor and VSS gained one. Fix: the resistor's outer
  contact moves outward so that its inner contact stays at |x| >= 7.8 um, with a Metal2 link from
  the gate exit. LVS merges parallel fingers, so it would not see a wrong finger count (a
  20-finger layout also matched an ng=50 schematic); the resistor lengths it does check.
- **The circuit fault no longer reached a simulated netlist.** The planted slip of the first cut
  (Ccc1 tied to its own source in spice/lna_pair.sp) changed only the schematic once the rows ran
  on the extracted pair: gain_diff stayed at 20.0 dB at tt under it (`signoff sim ac_diff` on a
  patched copy). It is kept as a case of signoff/lna_pair.toml, where LVS catches it, and the
  whole-circuit configuration plants a slip in a block that is still a schematic (a dropped digit
  in RL2's length: gain_diff 14.5 dB at ss_hot and 14.1 dB at ff_hot on a patched copy).

## lna_cascode drawn and extracted

layout/lna_cascode.py, with the primitives it shares with layout/lna_pair.py in layout/prims.py.
Each side is a column of seven rfnmos units of 25 um (3 fingers of 8.33 um), bottom up O D D F O O
D (O steered to the output, D dumped to VDD, F fixed): each group's centroid sits mid-column, so a
gradient along the column moves the three groups alike and k stays 3/4 on each side; the two
columns mirror about the pair's axis, so a gradient across it moves both sides' groups alike. The
units' guard rings coincide at a 3.98 um pitch. Six Metal3 bars run over each column (da, oa and
VDD twice), with one Via2 where a bar crosses a stripe of its net; each unit's gate leaves its
gate ring on the inner side in Metal2 to one of five Metal4 buses on the axis (vcas twice, go
twice, gd on the axis). The driver, the vcas-level switches, the rhigh feeds and the delay
capacitor sit left of side A, away from oa and ob: eleven NMOS below eleven PMOS, one Metal3
track a net above and below the rows, nets on both sides joined by Metal2 links; the three rhigh
resistors as 22 segments of 31 um in series (LVS merges them); the 18 um MIM beside them. go, gd
and vcas reach the buses on Metal5 below the columns.

- **First draws: DRC found six kinds of error, LVS one.** Metal1 area of the gate-contact pads
  (0.29 um square, 0.084 um2 against 0.09): pads 0.32 um square. pSD and EXTBlock spacing between
  the resistor segments at a 0.9 um pitch (0.04 um gaps): 0.86 um, where the implants abut and
  merge. A Metal2 notch where a resistor end's Via1 pad and Via2 pad differed in size: one pad for
  both. Metal2 spacing between the feed stacks at 0.6 um: 0.8 um. TopMetal1 under 1.64 um wide
  at the capacitor's strap: 1.8 um. LVS: vcas's track in the logic ended short of its line to the
  buses, so the two PMOS switches' sources formed a net of their own; the track now runs to the
  line.
- **Fingers.** The schematic's 5 um fingers (70 RF fingers for both sides) became 8.33 um (42):
  a 25 um unit is 3 fingers, and the steered fraction stays 9 to 3 fingers. The rows barely moved
  (ac_se at tt, cascode still a schematic: gain_min 20.18 dB against 20.1 dB, step 12.28 dB).
- **Gate-net capacitance (R23).** From the extraction (the row gate_net_cap of
  signoff/lna_cascode.toml, benches/lib/blocks.py reading the simulated netlist): go 24.8 fF to
  VSS, 6.7 fF to vcas, 0.5 fF to VDD; gd 24.2 fF to VSS, 11.6 fF to VDD, 3.0 fF to vcas; the most
  24.8 fF against 100 fF. The schematic's estimate (15 fF each to VSS) left the netlist.
- **The model's characterisation stopped on a warning.** With the drawn cascode, ngspice reported
  a singular matrix at an inner node of an rhigh chain in the first Newton step of cascode_dc's
  operating point, then found it by gmin stepping; characterise.py fails on that warning. Every
  characterisation deck now asks for `.options noopiter`, which starts with gmin stepping: the
  same solution to the last printed digit (v(da) 0.260463 V at tt), no warning.
- **The output stage's two-tone stalled at ss_cold with the drawn cascode.** The model bench's
  output_2tone deck (cascode, load and followers alone, 200 ns on a 5 ps step cap, trapezoidal,
  reltol 1e-4) did not finish in the characterisation's 600 s at ss_cold in the clean-clone CI
  run, so model_match and model_match_low were not measured there and the wire-slip fault could
  not be judged; at the other corners it took 100 to 113 s. Over the first 2 ns at ss_cold the
  truncation-error control took 4,590 steps (0.4 ps) against 455 at tt, and 1,427 with the
  cascode as its schematic; neither the rhigh chains (as ideal resistors) nor the wiring
  capacitors (removed) changed it, so it comes from the RF fingers' own networks. Fix: trtol 50
  for that deck alone, so that the 5 ps cap sets the step (448 steps over the 2 ns): 136 s at
  ss_cold, and at tt the fundamental and the third-order product at 490 MHz agree with trtol 7's
  within 4e-6 relative (IM3 -55.5463 dB both ways; runs by hand on the CI run's deck).
- **Rows with the cascode drawn** (the clean-clone CI run of 2026-12-24, pair and cascode
  extracted, followers and bias in their new fingers): every row met at the five corners, and
  three configurations SIGNOFF PASS. NF 3.96 dB at ss_hot, 3.94 dB at ff_hot and 3.39 dB at tt
  (3.99, 3.96 and 3.41 dB before); model_match 0.17 to 0.40 dB (0.12 to 0.36). step_settle at
  ss_cold rose from 0.13 dB (cascode as a schematic, Operating-point checks) to 0.41 dB, on the
  edge to low gain (err_se_to_low_db 0.407, err_df_to_low_db 0.409; to high gain 0.18 dB): the
  gain 1 us after the edge is still 0.4 dB from the low-gain value at the end of the 2 us. The
  drawn gate nets carry 65 and 61 fF of wiring against the 15 fF estimated, which slows the
  on-coming groups' ramp through 600 kohm; that reading was not checked by a run. The settle runs
  also became the longest of CI: about 21.5 minutes each at tt and ss_cold, against 349 CPU-s at
  tt with the cascode as a schematic.
- **Extraction factor.** power at tt (`signoff sim ... power --corner tt -j 1`, the same deck both
  ways, six other single-thread runs on the machine): 38.1 s with the cascode as a schematic
  (pair extracted), 60.5 s with both extracted: 1.59 times. The cascode brings 42 RF fingers, 22
  plain transistors, 22 resistor segments and one MIM.

## lna_load, lna_follower and lna_bias drawn and extracted

Each in its own script (layout/lna_load.py, layout/lna_follower.py, layout/lna_bias.py) on the
primitives of layout/prims.py, the kit's PCells one at a time, a substrate tap ring around it and
its ports labelled on metal; each with its configuration (signoff/NAME.toml) of kind analog, its
locked limits included, and one row of its own from its bench in benches/blocks/. The schematics
did not change: LVS merges the split devices and parallel segments and drops the shorted dummies.

**lna_load** (20.00 x 12.82 um, 256 um2). Each load is four parallel rppd segments of 1.25 x 8.1
um in the row D A B B A B A A B D (D a dummy, both ends on the ring): both loads' centroids sit
mid-row, and a half turn about the row's centre swaps A and B, so oa's wiring is a copy of ob's.
A segments take oa on top and VDD below, B segments VDD on top and ob below; VDD straps on Metal1
above and below, joined by Metal2 at the ends. Extracted: C(oa) = C(ob) = 2.65 fF of wiring (1.12 fF
to VDD, 1.08 fF to VSS, 0.46 fF to the resistor bodies' own nodes), no oa-ob coupling; 10
resistors, each body on VSS. The four segments read 431.2 ohm at tt against the schematic's
434.2 ohm (0.69 % low: the kit adds 6 nm to each segment's width and has its own end terms), about
4 mV more output common mode and -0.06 dB of gain.
- **Row load_match, at most 1.5 %**: |RL1 - RL2| over their mean at 1.4 mA, 30 mismatch samples
  at every corner (benches/blocks/load_match.sp). Worst sample 1.18 % at every corner (the same
  seeds), mean 0.32 %. A first limit of 1 % failed (1.18 % at ss_cold, 5 of 150 samples): the
  kit's random mismatch of the difference is about 0.35 to 0.40 % (one sigma) for these sizes, so
  1 % was 2.5 to 3 sigma, which no drawing of them holds in every sample. The limit comes from the
  balance budget: RL2 lengthened by 1.5 % on the balance bench at tt (no mismatch, pair and
  cascode extracted, a scratch copy) moved the SE phase error from 1.375 to 1.647 deg in high gain
  and from 2.505 to 2.810 deg in low gain, about 0.2 deg a percent: 1.5 % costs 0.3 deg against the
  specification's 6 deg row.
- **Row load_bodies, none off VSS**: signoff's LVS does not compare resistor bodies (its netgen
  netlists carry two-terminal resistors: a schematic with RL2's body on VDD passed LVS against this
  drawing, on a scratch configuration). A command bench reads the extracted netlist instead
  (benches/lib/blocks.py bodies): every rppd's third node on VSS; 10 of 10. This is the review's
  R10 (listed in signoff/pending as a tool item).
- **Fault load_dropped_digit**, RL2 0.81 um long in the schematic: LVS reports XRL2 W=5 L=0.81
  in the schematic against L=8.1 drawn.
- Drawn at the first try: DRC and LVS passed as first drawn.

**lna_follower** (85.26 x 52.74 um, 4,497 um2). Side A left, mirrored to side B about the axis.
Per side, bottom up: C_ac (36 um square), its bottom plate on Metal5 reaching the bottom edge by
a 2 um tab where oa or ob is labelled; its top plate by a TopMetal1 strap and a stack down to
Metal2 into the follower's gate; the follower as one rfnmos of 10 fingers of 10 um, gate taken
out towards the axis, seven Metal3 bars over the fingers; the rhigh gate bias (26.7 um) upright
between the two capacitors, its top on the gate line and its bottom on the vsf bus across the
axis; the tail above, 32 fingers of 2 um at L 0.5 (each finger Mt's, the vtail diode's: Device
budget), gates joined by a poly bar onto the vtail bus, sources into the ring, drains onto a Metal2
bar where the follower's output bars land; VDD a Metal4 strap across the axis. Extracted wiring,
both sides equal: oa, ob 17.4 fF (14.5 fF to VSS, mostly the bottom plate; 2.7 fF to its own gate);
ga, gb 23.2 fF (13.0 fF to VSS, 5.3 fF to its output); outp, outn 51.6 fF (33.1 fF to VDD: the
PCell's interleaved stripes and the bars; 6.1 fF to vtail). 84 transistors (20 RF fingers, 64
tail fingers, each its own device in the extraction), 2 MIMs, 2 rhigh.
- **Row follower_gain, at least 0.75 V/V**: the least of |outp/oa| and |outn/ob| over 0.15 to
  1 GHz into 0.3 pF, the extracted followers fed by lna_bias as a schematic
  (benches/blocks/follower_gain.sp). The architecture's budgets give the core about 22 dB and
  the whole circuit at least 19.5 dB at tt, so the followers may lose 2.5 dB (0.75); the budget's
  own 0.85 is out of reach (lna_follower, above). 0.806 (ff_hot) to 0.830 (ss_cold), always at
  1 GHz; the schematic 0.803 to 0.829.
- The extracted follower reads about 0.3 % above the schematic: its fingers carry `pre_layout=0`,
  which takes away the kit's allowance for layout overlap and fringe capacitance (+1.2 %), and the
  wiring then costs 1.0 % (about 16 fF on ga against C_ac's 1.95 pF), the same at 150 MHz and
  1 GHz (copies of the run deck with pieces removed, tt).
- C_ac's bottom plate is in the extraction now, so the top level's cw_oa and cw_ob keep only the
  route between cascode, loads and followers: 10 fF each, from 30 fF (of which about 20 fF was the
  plate).
- Drawn at the first try.

**lna_bias** (163.86 x 150.86 um, 24,720 um2, of which the four MIMs 12,310 um2). rs1 (rsil,
143 um) runs straight along the bottom with rs2 (rppd) beside it, 2 um apart, their VSS ends on
the ring; rt, rx, rl and rsf in one line above them; ccas and ctl above the resistors, cbn and csf
on top. Three rows of devices to the right, each a common-centroid group with end dummies: msb 8 |
msa 2 | msb 8 (8:1); one PMOS row in one n-well, mq0 3 | mq1 6 | mq0 3 (1:1), then mp0 3 | mp2 3 |
mp1 3 | mp2 3 | mp0 3 (2:1:2); m1r | mn0 | m1r, then mc, m3r, mnc, m3r, mx, ms, mt. A Metal3
spine on the right carries every net; the MIM top plates reach it on Metal4. rs1 and rt are each
one straight PCell, not series segments: each extra rsil segment would add its 9 ohm end
resistance (0.9 % of Rs1). Extracted: 62 transistors (the schematic's 55 fingers and 7 shorted
dummies), 6 resistors, 4 MIMs, 459 fF of wiring; the DC currents equal the schematic's to five
digits (capacitance only is extracted).
- **Row bias_copy_error, at most 10 %**: the worse of a bench M1 (25 RF fingers of 5.2 um) under
  its M3 at vcas against 12.5 times Rs2's current, and a bench follower tail (64 um/0.5 um, 32
  fingers) against 32 times Mt's current (benches/blocks/bias_currents.sp; Rs2's current is V(sb)
  over a bench rppd of its size, Mt's the drop over rt over a bench rppd of rt's size). 2.4 % (ff_hot)
  to 7.4 % (ff_cold). 10 % is the bound of the replica's copy of Rs2 (Operating-point checks);
  at tt, 10 % more current in the pair and followers would take the 8.4 mW past the architecture's
  9 mW budget.
- **The vtail branch against I_r/2**: Mt carries -12.8 % (ss_hot), -8.3 % (ss_cold) and +9.7 %
  (ff_cold) against I_r/2, on the schematic as on the drawing: Mp2 has 0.13 V of Vsd left after
  rt's drop at 1.08 V and hot, and Mn0 runs 9 % above I_r/2 at ff_cold. So the tails against
  16 x I_r are -16.8 % at ss_hot, -13.2 % at ss_cold and +16.3 % at ff_cold; the row holds the
  tail to the ratio that the drawing sets (32 fingers of Mt's finger), and the vtail branch's own
  error is printed beside it (err_mt_pct). The followers' gain row holds at those currents
  (above); a cascoded or lower-drop vtail branch is the way to a closer copy.
- **LVS, first try: the dummies' gates floated** (8 extra nets): each dummy's Metal1 strap rose
  from its source strip to the gate bar's height but sat 0.1 um beside the bar, which covers only
  the poly. Fix: the dummy's Metal1 bar extends over its source strip.
- **DRC: pSD.b (0.31 um) between PMOS instances** placed 0.6 um apart, each PCell's pSD 0.18 um
  past its Activ (0.24 um left). Fix: one pSD over the whole PMOS row.
- **Floorplan, first cut 27,719 um2** (163.9 x 169.2 um), each mirror in its own row. Fix: the two
  PMOS rows and the two L = 0.13 um NMOS rows merged (one well, one tap rail each): 24,720 um2.

## Cost of proof with five blocks drawn

Extracting the loads, followers and bias block added 20 RF fingers (the followers), 64 tail
fingers and 62 bias transistors (each finger of a plain multi-finger device an instance of its own
in the extraction) and their wiring to the two blocks already drawn: power at tt took 95.7 s
against 60.5 s with the pair and cascode alone extracted (1.58 times), and with the same factor on
the last CI run's benches CI would have taken about 210 CPU-minutes and 50 minutes on 8 cores.
Three changes, each measured at tt on one core (`signoff sim signoff/zapduo.toml BENCH --corner tt
-j 1`, all five blocks extracted, 2026-12-24 03:49 to 04:23 UTC, other single-thread runs beside):

- **KLU in the transient decks and in balance.** ngspice's KLU solver, asked for by `.options klu`
  in tran, settle, ring, iip3, compress, power and balance (none of them runs .noise, which KLU
  breaks; the noise and model decks keep the kit's default). The same deck both ways: power 95.7
  s against 61.2 s (power 8.4282 mW both ways, the transient's data within 1e-5 relative); tran
  424 s against 262 s (gain_db 21.0826 dB both ways); settle 1,263 s against about 620 s;
  balance's 30 samples 238 s against 86 s (phase error 1.20927 deg both ways). ac_se, ac_diff,
  modes and stab, whose runs take 8 to 15 s, were no faster on KLU (9.4 s against 9.6 s for
  ac_se) and keep the default. With KLU, ngspice reports a singular matrix at a PSP noise node in
  its first Newton step at the operating point and finds the point by gmin stepping, as the
  default solver does without the report.
- **The model bench without the two-tone runs.** The output stage's two transient two-tone decks
  took 210 of the model bench's 230 s at tt; the bench compares gain and NF only, so it asks
  model/characterise.py for a small-signal characterisation (`--small-signal`: no output_stage
  section, no third-order terms in low gain, marked `"two_tone": false`; the model then refuses an
  IIP3). `make chars` asks for the full characterisation (ZAPDUO_TWO_TONE=1 in the model
  bench's environment) for the model's IIP3 records. The model bench at tt: 29 s, model_match
  0.334 dB and model_match_low 0.203 dB with the five blocks extracted.
- **settle's follower currents saved after its reset.** Not a saving but a fault that the change
  of reads uncovered: settle resets the circuit between its operating point and its transient,
  which empties ngspice's save list, so the followers' and M1r's @-vectors read back in the
  transient as one value each (the last point's), and a window check on a constant passes. The
  saves now follow the reset, and opcheck.py refuses a transient current that is the same at every
  point (tests/test_opcheck.py). tran already saved them after its reset; ring, iip3, compress and
  power have no reset.

The clean-clone CI run that followed (2026-12-24, `.ci/run` with an empty HOME, alone on the
machine; the README's results): all six configurations SIGNOFF PASS, 19 min 33 s wall on 8
cores and 96.3 CPU-minutes, against 34 min 7 s and 141.2 CPU-minutes with two blocks extracted
and the default solver. signoff's rows of zapduo.toml took 967 s and its three faults 87 s
(model_wire_slip 85 s, where it was 695 s with the two-tone runs). The longest runs, each timed
from the first to the last file of its folder with the machine full: settle 982 s (tt) and
1,031 s (ss_cold), tran 432 to 772 s (ss_cold the longest), iip3 404 s, ring 143 to 150 s
(409 s at tt on the default solver, alone), balance 506 s for its 150 samples. The rows moved
little from the run with two blocks extracted (in brackets): NF 3.955 dB at ss_hot (3.96) and
3.927 dB at ff_hot (3.94); the least SE gain 18.99 dB at ff_hot (18.9); phase error 2.25 deg at
ff_hot (2.21); step_settle 0.41 dB at ss_cold (0.409); model_match 0.21 to 0.46 dB (0.17 to
0.40).

## Crossings

- **One DIFF operating point at fs came out wrong.** In a crossings run on an earlier state of the
  drawn pair (gate resistors of 249 kohm, the switch in 50 fingers), ac_diff's operating point at
  fs had M2 (read at M4) at 3e-7 mA and M1 at 2.61 mA, so gain_diff read -8.7 dB and Sdd11
  -1.0 dB; ac_se, stab and tran (which starts from a supply ramp: DIFF 20.9 dB) were normal at the
  same crossing. The rerun on the current circuit is normal (ac_diff at fs: 1.40 mA in each,
  20.2 dB, Sdd11 -11.2 dB; doc/crossings.md). The cause was not found: a second DC solution of the
  operating-point solver is the likely reading, since the transient from power-up did not go
  there. Every AC bench prints id_m1_ma and id_m2_ma from its operating point, so a recurrence
  shows in the figures.
- **Rerun with the five blocks drawn and the gain step in** (`make crossings` of 2026-12-24
  04:35 UTC, every block as its extracted layout, two runs at a time: 24 min 17 s wall, 46.4
  CPU-minutes). No row that holds at every corner is missed at any crossing. The stretch row
  nf_typ misses only at tt with 80 uA of IBIAS (3.53 dB against 3.5), where before the gain step
  it missed at every tt-based crossing (3.52 to 3.74 dB). Least margins: NF 0.39 dB at ss_hot with
  80 uA, Sdd11 1.34 dB at tt with 120 uA; ring and tran at those two are normal (ratio 1e-7 and
  2e-7; func 19.6 and 21.6 dB). The gain step comes nearest its lower limit of 10 dB at ff_hot
  with the resistors and capacitors at their wcs corners: 10.42 dB in SE and 10.47 dB in DIFF,
  where the locked ff_hot corner (bcs) gives 11.8 dB. Not mended: it holds, and the locked
  corners keep the passives as the specification sets them; listed here and in doc/crossings.md.

## The model

- **The first cut of the model read 0.25 to 0.5 dB high against the transistors** (SE gain at
  500 MHz, `make chars` at the five corners: model 21.18 dB against 20.85 dB at tt, 0.49 dB at
  ff_hot; limit 1 dB). Comparing its node voltages with the whole circuit's at tt (an AC deck
  copied from the model bench, printing v(da), v(db), v(oa), v(ob) per volt at INA) showed the
  output nodes 0.3 dB high and M2's drain 0.5 dB high. Two causes:
  - the cascode's input conductance, measured with its output held (gm3 + gmb3 + gds3), was
    stamped as its transconductance and its gds added again: the channel current now uses
    g_in - gds3 (0.07 dB);
  - the pair's gate-drain capacitance was in the gate node's capacitance to ground: the
    characterisation holds the drains, but in the circuit each drain swings 1.1 to 1.4 times the
    pin voltage against its gate, so Cgd (48 fF at tt) pulls the gate as a Miller capacitance and
    alpha falls from 0.92 to about 0.90 on the CS side. The characterisation now reads Cgd (the
    gate's voltage per volt on its drain, times the gate node's admittance) and the model puts it
    between gate and drain.
  Since then: 0.01 to 0.05 dB at the five corners, and NF at 500 MHz within 0.02 dB of the
  whole circuit's .noise (the same runs).
- **The steering cascode in the model.** The gate nets go and gd are shared by both sides and fed
  through rhigh, so at RF they float and follow the sides' common mode: driven from da alone
  (db held) the cascode's input conductance is about 16 mS at tt, with da and db in antiphase
  19.6 mS. The characterisation takes both drives and the model stamps the difference as cross
  terms between the two drain nodes and outputs. In low gain (gs high) it reads k, the share of
  each side's cascode current sent to VDD, from the current reaching oa with oa held
  (k = 0.70 to 0.71, against 3/4 of the width), and the groups' channel noise at oa and at VDD
  with da held (partition noise: each side's output gets k^2*s_out + (1 - k)^2*s_dump, which is
  4kT*gamma*g_c*k*(1 - k) for groups of one gamma). Model against the whole circuit, SE gain
  at 500 MHz (`make chars` of 2026-12-23, lna_pair extracted in the characterisation; tt,
  ss_hot, ff_cold and ff_hot: at ss_cold the output stage's two-tone run did not finish): high
  gain 0.12 to 0.36 dB low, low gain 0.09 to 0.31 dB low; low-gain NF within 0.06 dB.

## SE amplitude balance is not trimmed

The CG half carries (alpha + eta)*g and the CS half alpha*g, so OUTP is the larger in SE. Sending
a share of M1's cascode current to VDD in SE only would balance it, at a cost in NF: the signal on
OUTP falls while M2's noise still reaches OUTN whole, and the steered share adds its partition
noise. From the model (`make chars` of 2026-12-23, lna_pair extracted in the characterisation;
doc/sweeps.md, generated by `make sweeps`), high gain, OUTP/OUTN at 1 GHz and NF at 500 MHz:

| share of M1's current steered | tt: OUTP/OUTN | tt: NF | ss_hot: OUTP/OUTN | ss_hot: NF |
|---|---|---|---|---|
| 0 | 1.82 dB | 3.35 dB | 1.87 dB | 3.91 dB |
| 10 % | 0.80 dB | 3.90 dB | 0.84 dB | 4.50 dB |
| 15 % | 0.29 dB | 4.16 dB | 0.31 dB | 4.78 dB |
| 20 % | -0.24 dB | 4.41 dB | -0.22 dB | 5.05 dB |

15 % balances it to 0.3 dB and costs 0.81 dB of NF at tt and 0.87 dB at ss_hot (most over
0.2-1 GHz: 4.24 dB at tt, 4.87 dB at ss_hot, over the 4.5 dB row). The imbalance stays, a
property of the topology that the datasheet states.

## The tran bench

benches/tran.sp runs the whole circuit in transient with a 500 MHz tone at -40 dBm available, SE
and DIFF copies side by side:
- SE copy: 50 ohm source at INA (EMF 6.32 mV peak), INB on its choke. Its SE and GS pins come from
  zapduo_ctrl running in Icarus inside ngspice (d_cosim on rtl/tb/zapduo_ctrl_cosim.sv, built by
  `make cosim`; output vector sdo, gs, se). A power-on reset (rst_n low until 10 ns after the
  supply ramp) starts it in DIFF and high gain; a host then writes 0x01 at 25 MHz from 40 ns, so
  se rises at the eighth SCLK rise (330 ns) and gs stays 0. The host's pins have 100 ps edges
  through 50 ohm and 0.5 pF into one-threshold input bridges (VDD/2); the logic has 1 ns from
  clock to output (the flow's OpenSTA gives 0.8-1 ns at the slow corner); se and gs each leave
  through a 50 ps output bridge and 1 kohm, as ctl_drive.
- DIFF copy: two 50 ohm legs in antiphase (EMF 4.47 mV peak each), SE and GS at 0 through ctl_drive.
- Two passes (parameter logic): the operating point with the logic out and the SE copy's pins
  held through ctl_drive (SE at VDD, GS at 0: its SE-mode, high-gain point), then the logic in for
  the one transient (an Icarus run serves one analysis).
- M1 and M2 currents are read at the pins, as in the operating-point checks (How the currents are
  read): INA's choke ammeter plus V(INA) over its Rp, INB's the same in the DIFF copy, and in the
  SE copy M2 from the two loads; no probe sits in a device of the extracted pair or cascode.
- Supply ramp 20 ns; tones from 300 ns before t_meas (2 us); time step at most 100 ps.
- post.py: V(SE) low until 2 ns before the eighth rise and near VDD at t_meas (se_before_v,
  se_after_v), the M1, M2 and follower currents of both copies within 2 % of their operating point,
  then the 500 MHz phasors over ten periods: gain_se_db, gain_diff_db, gain_db the worse.

## The control logic

- **Nothing was stored in the whole circuit's transient at first.** The adc_bridge that turns the
  host's SCLK into a logic level has an unknown band between its two thresholds; a 100 ps edge
  through it gave the Verilog model two rising edges per SCLK rise (0 to X to 1), so the bit
  count ran twice as fast and the eighth rise never came with SEN high. Fix: one threshold, at
  VDD/2 (in_low = in_high).
- **An operating point before the transient broke the co-simulation.** Icarus runs its compiled
  model once per process ("This VVP simulation has already run and can not be reused"), and
  `op` had used it. Fix: benches/tran.sp runs in two passes: the operating point with the logic
  out (logic=0, the SE pin held at VDD: the SE-mode point the 2 % settling check needs), then
  `alterparam logic=1`, `reset` and the one transient with the logic in.
- **The flow put hold buffers on ctrl[7] to SDO, and left paths through the registers' clears
  untimed.** SDO shows ctrl[7] from SEN rise, and ctrl changes only on an SCLK rise that the host
  does not sample SDO on; the path launched on the rise and captured on the next rise was given a
  hold check it does not need. Fix: flow/zapduo_ctrl.sdc drops hold on rise-launched paths to SDO
  (with its reason), and flow/sta.tcl times the clear arcs (SEN and rst_n act asynchronously).
- **A 45 um core could not take the platform's power straps.** Fix: a 90 um core (99 cells).
- **An rst_n pulse with SEN low left the register's RTL unknown and lost the first write.** The
  bit count and the read-back shifter were cleared on the falling edge of one net, rst_n & SEN.
  With SEN low from time zero that net never falls, so in an event-driven simulator a pulse of
  rst_n from high cleared nothing: SDO stayed X through the pulse and after it, the bit count
  stayed X, and the first frame (0x01, 50 MHz) stored nothing; the same frame sent again stored
  it. Silicon clears on the level, so the synthesised logic was right; the RTL, which the whole
  circuit's d_cosim runs and an integrator simulates, was not. The reset test had not shown it:
  it, the self-checking bench and the tran bench all start rst_n low from an unknown value, which
  gives that net an edge. The reset test now adds the case (host lines defined from time zero,
  a 20 ns pulse with SEN low, then 0x01 written, each wrongly stored bit counted beside the
  unknown ones): on the old RTL it read 4 (SDO X twice, se and ctrl[0] not stored). Fix: both
  blocks take the falling edges of rst_n and SEN and clear while either is low; the reset test
  reads 0, the self-checking bench 0 failures in 156668 checks, and the flow maps the same 27
  flip-flops with a clear (104 cells, setup slack 2.90 ns slow and 4.08 ns fast, hold 0.373 and
  0.098 ns, no routing violation; `signoff sim ... ctrl_flow --corner tt`). A clear written as
  one condition, !rst_n || !SEN, stopped Yosys ("Multiple edge sensitive events"); an if on !rst_n
  and an else-if on !SEN synthesise.
- **The model's IIP3 was 5.8 dB above the transistors' at first** (+5.2 dBm against the iip3
  bench's -0.5 dBm at tt, 500/510 MHz, `make twotone`). It took only the pair's Taylor
  coefficients against Vgs. Two things were missing:
  - the output stage: the cascode, load and follower alone, their drain nodes fed with the
    pair's current (a diagnostic transient of those blocks with two tones of current) make IM3
    of the same size as the pair's. The characterisation now runs that two-tone (0.3 mA a tone
    into da, with the pair's gds and drain capacitance beside it, 100 ns window) and the model
    adds its third-order product, from each branch's channel current, to the pair's;
  - the common-gate drive: M1 is driven at its source, so its body and vds move with it. A
    +-50 mV sweep of the source (gate and drain held) gives a cubic coefficient of -0.18 A/V^3,
    twice the one against the gate (0.09 A/V^3, tt). The characterisation now gives both
    (a2, a3 against the gate; b2, b3 against the source) and the model uses each where it drives.
  With both, the model reads +2.3 dBm at tt. The transistors give +2.5 dBm at -35 dBm a tone and
  -0.5 dBm at the row's -25 dBm: their products grow faster than third order between the two,
  which the third-order model does not follow. `make twotone` compares at -35 dBm (within 1 dB)
  and prints both.
- **The whole circuit's transient became two to three times slower with the logic in it** (tran
  at ff_hot 12.9 min in a CI run, against about 5 min before). With any XSPICE device in the
  circuit ngspice lowers the truncation-error factor trtol from 7 to 1 for the whole circuit (its
  log: "Reducing trtol to 1 for xspice 'A' devices"). Fix: `set xtrtol=7` in benches/tran.sp
  keeps every other bench's default: 4.7 min at ff_hot on one core, and the same gain_db
  (19.479 dB) as with trtol 1.
- **nf_typ (stretch, 3.5 dB at tt) with the model's terms.** At tt and 1 GHz (`make chars`) the
  model's F - 1 is 1.27: M2 0.80, the two loads 0.32, the followers 0.085, the switch 0.034, M1
  0.03 (cancelled). M2's term gamma*g*(1 + a)^2/(G_dp^2*Rs) has its least over g at a = 1, and
  a is 0.94 already (alpha 0.92, eta 0.12), so more pair current does not lower it; the loads'
  term falls only with RL, which the headroom rule on I*RL holds; gamma of the RF fingers is
  0.81 to 0.86. The row stayed missed (3.61 dB, extracted pair) until the gain step's shared
  cascode gate nets took 0.2 dB off (3.40 dB at tt; The gain step, below).
  Then the tones of tran start 300 ns before the measurement instead of at power-up, and its time
  step is at most 100 ps instead of 50 ps: 2.3 min at ff_hot on one core, gain_db 19.476 dB
  against 19.479 dB (a 500 ps step gave 0.6 min but 19.33 dB, numerical damping; 200 ps 19.46 dB).
  In the CI run before this, tran at ff_hot took 14.5 min with the other benches beside it and
  set CI's length (16 min).

## Notes moved from the sources

- core_tb's wire loads: 50 fF a pin (30 fF pad-to-device wiring, 20 fF Ccc bottom plate from the
  kit's 7.1 aF/um2 and 27.5 aF/um, Metal5 to substrate), 10 fF a gate (top-plate lead, straps, Rg
  end), 10 fF on da, db, oa and ob.
- follower_tb drives through noiseless 440 ohm (the core's output resistance) into ideal loads, so
  .noise sees the followers and the vtail reference alone; that reference takes 28.4 uA (lna_bias's
  I_r/4 at tt) from ground, so i(vdd) is the followers' current alone.
- tables/gmid.py reads the drain current through a 1 ohm transresistance, so gamma includes the
  gate resistance and any flicker left at 500 MHz.
- signoff sim exits 1 for a missed row as for a failed bench: crossings/table.py takes a run's
  failure from its output and logs, the exit status only shows that it ran.
- values.csv's netlist column reads "schematic" even for an extracted cell; doc/results.py takes
  the extracted cells from the run's netlists folder (CELL.spice against CELL.schematic.spice).

## Sizes of the blocks

The netlists keep one short reason beside each device; the derivations are here. Figures are from
the runs named in the sections above (schematic unless they say extracted).

**lna_pair.** Input conductance G_se = (alpha + eta)*gm in SE and G_dp = (2*alpha + eta)*gm per
side in DIFF, with alpha = Ccc/(Ccc + Cgs + Cgd + Cgb + wiring) and eta = gmb/gm. M1's gate node
at VDS 0.25 V, tt, W 100u (AC run): Ccc 2.0 pF, Cgs 76 fF, Cgd 44 fF, Cgb 4 fF, Rg and wiring
about 15 fF, so alpha is about 0.93 (0.92 at 130u); eta 0.12. At 1.25 mA benches/blocks/core_tb.sp
gave a = 0.83 (SE) and d = 1.51 (DIFF) at 500 MHz, tt.
- M1, M2: 12.5 times the replica's current, 1.40 mA each at tt (1.08 to 1.62 mA over the
  corners). At 1.25 mA and 9.6 uA/um, gm/ID is about 13.5 at L 0.13 um (gmid_nmos_tt, between vgs
  0.5 and 0.525). 130u rather than 100u lowers the loads' share of the noise
  (F_RL ~ (1 + a)^2/(G_dp^2*RL)): 0.07 dB at ss_hot, for 30 fF more gate capacitance and Sdd11 at
  ff_cold of -11.7 dB instead of -12.7 dB. Written as 25 fingers of 5.2u with rfmode=1, one
  mismatch draw with the whole device's sigma; one instance with ng=25 would put the kit's 40 ohm
  rgo unshared on the whole device.
- Ccc: 2.0 pF (36.5 um square at 1.5 fF/um2). The bottom plate (Metal5, 15 to 20 fF to the
  substrate by the kit's extraction rules, 7.1 aF/um2 and 27.5 aF/um) sits at the pin, driven from
  50 ohm; the top plate at the gate, so the plate parasitic neither lowers alpha nor couples the
  substrate into the gate.
- Rg: rhigh at 3.24 kohm per um of length at w 0.5u, 83 kohm. F_Rg falls as 1/(Rg*f^2): 0.039
  at 200 MHz and 0.003 at 1 GHz at ss_hot. Start-up time constant Rg*Cg = 83 kohm * 2.15 pF:
  0.18 us at tt, 0.29 us at ss_cold.
- MSW: Ron 1.63 ohm at ss, 85 C, Vgs 1.08 V for 500 um (<= 2 ohm with 0.35 ohm for the metal),
  1.19 ohm at tt; .noise gives F_sw of about 1.45*Ron/Rs. An even ng puts the outer diffusions on
  the source at VSS, so the drain at INB has the smaller junction. Off capacitance at the pin
  0.315 pF with the gate held at VSS, 0.223 pF with the gate fed through 49 kohm (rhigh 15u/0.5u,
  about 40 ns switching time constant with 0.8 pF of gate). The dummy MDU and its feed give INA the
  same capacitance.
- Driver: minimum inverters; the first is about 3 fF on the 1 kohm SE line.

**lna_cascode.** See the gain step below. Each side keeps the 100u of the first cascode (gm/ID
12.5 at L 0.13; gm + gmb 16.6 mS, 60 ohm at da, which keeps the da pole near 18 GHz). VDS in high
gain (op, schematic): 0.34 V at tt, 0.36 V at ss_cold, 0.22 V at ss_hot and 0.19 V at ff_hot, against
a Vdsat of about 0.15 V. Drawn in units of 25u, three RF fingers of 8.33u each: a side is the fixed
unit, three steered and three dump units (21 fingers; lna_cascode drawn and extracted, above).

**lna_load.** rppd at 260 ohm/sq, 5.0 um wide (0.25 mA/um) and 8.1 um long: 434 ohm at tt (429 ohm
for l 8u, about 13 ohm of heads). I*RL is 0.61 V at tt, 0.51 V at ss_cold (oa 0.57 V) and 0.64 V at
ff_hot (oa 0.44 V), the tightest corner since the bias current rises with temperature. rppd's
+170 ppm/K keeps RL flat over temperature; about 2.5 fF to the substrate at each end.

**lna_bias.** IBIAS passes a temperature-shaping mirror whose output I_r feeds a low-voltage
cascode replica of the pair and cascode. Msa (16 um at L 1u) over Rs1 (rsil, 1 kohm) takes IBIAS;
Msb, eight times wider, over Rs2 (rppd, 2 kohm) shares its gate, so I_r*Rs2 = IBIAS*Rs1 +
(Vgs(Msa) - Vgs(Msb)). Both terms rise with temperature (rsil's +3100 ppm/K against rppd's
+170 ppm/K, and the 8:1 density step's near-PTAT voltage, 0.13 V at tt). I_r is 114 uA at tt,
130 to 132 uA hot and 91 to 94 uA cold (op), and the resistors' process corners move rsil and rppd
together, so their ratio holds within 4.5 %. V(IBIAS) = Vgs(Msa) + IBIAS*Rs1 is 0.49 to 0.59 V.
- The 1:1 PMOS mirror Mq0, Mq1 (2.4 uA/um at L 0.5) needs no cascode: Mq1's drain at nr (0.47 to
  0.62 V) keeps its Vsd within 0.1 V of Mq0's at 1.08 V.
- M1r (two 5.2 um fingers) and M3r (two 4 um fingers) at 1/12.5 of the pair and cascode; vbn is
  Vgs(M1r), fed back from nr through a 2.1 kohm link whose pole with nr's 0.1 pF sits far above the
  replica loop's crossover gm(M1r)/C(vbn) = 1.4 mS/8 pF (28 MHz). 8.0 pF on vbn: 140 ohm at
  150 MHz, the reference's 0.2 pF from VDD at -33 dB.
- vcas = Vgs(Mc) + Ic*(Rx + Ron(Mx)) with Ic = I_r/4 and Mc at M3r's density (12.5 uA/um, Vgs
  0.581 V): M1r's drain sits at 0.21 to 0.25 V. Rx (3.7 kohm rppd, 0.1 V at 28 uA; shorter than the
  first cut's 5.5 kohm, since the shaped current is higher when hot) and the triode Mx (4.5 kohm,
  gate at vcas) share the offset so that the resistor corner and the mobility drift pull against
  each other; Mx's feedback lowers vcas's DC impedance from 13.5 to 8.7 kohm. 2.9 pF on vcas:
  340 ohm at 150 MHz, -42 dB from VDD, 27 ns with 8.7 kohm.
- The PMOS mirror's reference is Mn0 (one 5.2 um finger, I_r/2) under Mnc at vcas, so the 1:2
  ratio holds at every supply; Mp0 runs 1.04 uA/um at L 0.5 (gm/ID 14.5, Vdsat 0.15 V at tt,
  0.12 V at ss_cold, where Mp1 has only VDD - vcas = 0.19 V).
- Start-up: with vcas low M3r cannot take I_r, nr rises and Ms (0.3u) pulls the PMOS gates down;
  in operation it sees about 0.3 V of Vgs and carries a few nA.
- vtail: Mp2 (I_r/2, 48u as Mp0) through 6.0 kohm (rppd 2u by 46u), which drops 0.34 V, into the
  diode Mt (one 2u finger at L 0.5, the tails' finger, 25 uA/um, gm/ID 6.7): a low gm/ID halves
  the tails' noise current against gm/ID 12 (0.056 to 0.035 of F per tail at ss_hot), and its
  Vdsat of about 0.2 V fits the 0.45 V that the tails keep at ss_cold. Mp2's Vsd is 0.28 V at tt
  (op); the first cut's text gave 0.49 V, near Mp0's, for its 11.9 kohm, where the op read 0.27 V
  at tt and 0.13 V at ss_hot (the branch then ran about 15 % under its ratio). 2.5 pF: 300 ohm at
  150 MHz, -38 dB from VDD (-44.8 dB with the first cut's 1u Mt at I_r/4; bias_tb at tt).
- vsf: VDD through 11 kohm rhigh into 5.0 pF, a 2.9 MHz pole (-34 dB at 150 MHz), 55 ns (80 ns
  at ss_cold).
- Supply current of the block: about 375 uA at tt (bias_tb; 347 uA before Mt took the tails'
  2u finger at I_r/2), IBIAS on top. Decoupling criterion over
  150 MHz to 1 GHz: |Z| <= 400 ohm and VDD to the net <= -30 dB (bias_tb).

**lna_follower.** Gates at vsf put the outputs at VDD - Vgs: 0.57 V at tt, 0.42 V at ss_cold,
where the tail keeps 0.42 V of Vds against about 0.27 V of saturation voltage (power prints
tail_vds_v). At tt (benches/blocks/follower_tb.sp, 0.3 pF per side, 440 ohm drive, 1.81 mA): the
follower alone is 0.847 at 500 MHz, the C_ac division 0.964, oa-ob to outp-outn 0.818 at 150 MHz
and 0.811 at 1 GHz; -3 dB at 7.8 GHz and 0.91 MHz; 70 fF into oa; 3.62 mA for both sides. Noise
referred to oa-ob: R_eq 193 ohm at 200 MHz, 210 ohm at 1 GHz (followers 120-132, tails 64-74,
rhigh 5-8 ohm).
- C_ac 1.95 pF against the gate's 60 fF (Cgd, 0.48 fF/um, counts whole; Cgs only times 1 - 0.84):
  division 0.97; the bottom plate on oa, the driven side, about 20 fF, estimated in the top level.
- Gate bias 87 kohm rhigh: 0.9 MHz high-pass with C_ac; its noise current into the core's 440 ohm
  adds 0.003 of F per side at 200 MHz; the gates settle after power-up within 1.5 us at ss_cold.
- Follower 100u at 1.81 mA, 18 uA/um, gm 18.7 mS: the followers and tails were 0.29 of F at
  ss_hot, 1 GHz at 0.89 mA in 80u, 0.24 at 1.1 mA in 100u and 0.16 at 1.6-1.8 mA, against the gate
  load on oa (0.7 fF/um) and power. Written as 10 RF fingers of 10u (rfmode=1, 7 ohm of gate
  resistance; 25 of 4u before, Device budget below).
- Tail 64u at L 0.5u in 32 fingers of 2u, the vtail diode's finger and density: gm/ID 6.7, gamma
  0.83, half the noise current of a gm/ID-12 tail.

**Top level, estimated wire loads** (routes between the blocks, about 0.1 fF/um on Metal2 to
Metal4 with fringe): pad to pair 30 fF a pin (the pair's own wiring, its capacitors' bottom plates
and the switch's metal, 90 fF a pin, are in its extraction); pair to cascode 10 fF; oa, ob 30 fF
(10 fF of route and C_ac's bottom plate, 1.95 pF at 36 um square: 20 fF); follower outputs to the
edge, about 100 um, 10 fF; bias nets 5 to 10 fF (decoupled by MIM, these only slow their start-up).

**Benches.** Every bench instantiates zapduo through spice/zapduo.sp and the board models of
benches/board.sp: per pin a 220 nH choke with 1.5 ohm DCR in series and 13.8 kohm across it
(Q = 20 at 500 MHz), a 0.15 pF pad and a 1 nF DC block from the source; IBIAS 100 uA from VDD with
1 Mohm and 0.2 pF beside it, ramped with the supply; SE and GS through 1 kohm with 50 ps edges
(ctl_drive). The pair's currents are read at the board's ammeters and the loads' drops, never in
a device of a drawn block (Operating-point checks, below).
- balance: SE at 1 GHz with device mismatch (fixed seeds); phase_err_deg = |180 - phase(outp/outn)|,
  amp_err_db = |20 log |outp/outn||.
- modes: SE and DIFF copies side by side, each with its own bias source and board; delta_db at
  500 MHz.
- pair_match: lna_pair alone (its extraction) with the cascode, loads and bias as schematics and
  the wire loads outside the pair; the followers are left out, since the cascode stands between
  them and the input.
- power: SE, no signal; the M1, M2 and follower currents must be within 2 % of their operating
  point before it measures (t_meas). power_mw is the mean of VDD*I(VDD) (the IBIAS source draws
  from VDD, so the bench current counts); v_ibias_margin_v = VDD - 0.25 V - V(IBIAS). The
  datasheet's breakdown: the pair, the followers (which carry their tails' current), the IBIAS
  pin's current (vibp) and the bias block as the rest of the supply current.
- ring: five set-ups (SE; DIFF with both legs grounded; DIFF with a floating 100 ohm source, 1 Gohm
  to ground for the DC point; an SE board left in DIFF, the reset default; a DIFF board in SE), a
  zero-area kick (+0.2 mA then -0.2 mA, 100 ps each) into INA once settled; OUTP, OUTN and the
  input common mode high-passed at 50 MHz; ratio = peak-to-peak 150-200 ns after the kick over the
  20 ns after it, worst of all; trapezoidal steps of at most 100 ps add no damping of their own.
- stab: each pin held at its board DC point by a lossless 220 nH choke with the board's DCR and
  driven through a 1 F block from a probe source; two AC runs (INA driven, INB driven) give the
  2x2 Y matrix, Y = I*V^-1, from 1 MHz to 20 GHz in both modes; re_y_min_ms is the least of
  Re(Y11), Re(Y22) and the DIFF common mode Re(Y11 + Y12 + Y21 + Y22); re_y_dm_ms and herm_min_ms
  (the least eigenvalue of (Y + Y^H)/2) are printed; both runs again in low gain, and the row
  takes the least of both gains.
- ac_se, ac_diff, noise_se, balance: each runs its analysis in high gain, then `alterparam glow=1`
  and `reset` and again in low gain in the same deck (GS through ctl_drive at glow*VDD); the
  locked rows read the high-gain figures, the low-gain ones carry `_low` in their names.
- noise_diff: the balanced 100 ohm source as two 50 ohm legs at 290 K (instance temp=-10.15); NF
  is all output noise over the part due to both legs (measure.nf_db with their densities added in
  power; tested on a balanced matched pad, whose NF is its loss).
- iip3: two tones 500 and 510 MHz at -25 dBm a tone in high gain; the same deck with glow = 1
  (`--at glow=1`, in `make linearity`) raises the tones by 12 dB in low gain. The currents must be
  within 2 % of their operating point over the 50 ns before the tones start (with the tones on,
  their mean moves by itself); a 100 ns rectangular-window DFT puts every tone and product on a
  bin; IIP3 = P_tone + (P_fund - P_IM3)/2.
- compress: one copy a run (`--at diff=D --at glow=G`, four runs at tt in `make linearity`), a 500 MHz tone whose
  available power steps by 1.5 dB every 40 ns (20 periods), from -30 dBm in high gain and -22 dBm
  in low gain; the gain of each step from the tone phasors over its last 20 ns against the source
  EMF; P1dB where the gain first falls 1 dB under the mean of the first steps (measure.p1db_dbm).
  Gear integration: with the default trapezoidal rule the large steps collapsed the time step
  (time step too small at 2.36 to 2.52 us in three of the four set-ups).
- settle: SE and DIFF copies side by side; the register (d_cosim, as in tran) writes 0x02 at 2 us
  (GS rises at the eighth SCLK rise, 2.06 us) and 0x00 2 us later; a -40 dBm tone throughout. The
  gain at 1 us after each edge (ten periods) is compared with its final value: the high-gain one
  just before the first edge, once the currents are within 2 % of the operating point, and the
  low-gain one just before the second edge, which must not move more than 0.05 dB over the last
  0.5 us (else the bench fails: no final value). It also prints vcas's dip, da's and db's least
  value and the outputs' common-mode excursion after each edge, each from a one-period mean.

## Device budget

A drawn block is simulated finger by finger: each RF finger, and each finger of a plain device
with ng fingers, becomes an instance of its own. So before the followers and the bias block are
drawn, their schematics get fewer, wider fingers, and each mirror keeps one finger width for a
ratio device and its reference. The counts below are the MOS instances that an extraction would
give (RF fingers counted by m, plain ones by ng). Resistors and capacitors (4 in lna_follower,
10 in lna_bias) are not counted, and neither are the loads, which have no fingers.

| block | before | after |
|---|---|---|
| lna_follower | 178: followers 2 x 25 RF of 4u, tails 2 x 64 of 1u | 84: followers 2 x 10 RF of 10u, tails 2 x 32 of 2u |
| lna_bias | 78 | 55 |
| both | 256 | 139 |

lna_pair (94, drawn) and lna_cascode (92 in 5u fingers, 64 in 8.33u fingers) are not changed here.

- Followers: 10 RF fingers of 10u (the rfnmos PCell's widest) instead of 25 of 4u, 100u in
  total as before. The kit's 40 ohm rgo is now shared by 10 fingers, not 25, and each finger's
  poly is 2.5 times longer. The model's op gives 7.0 ohm of gate resistance per follower, against
  3.0 ohm (tt). In noise_se's table, the gate-resistance part of each follower rises from 0.0017
  to 0.0040 of F at ss_hot, 200 MHz (from 0.0019 to 0.0046 at 1 GHz). The two followers as a
  whole stay at 0.074 at 200 MHz and fall from 0.104 to 0.102 at 1 GHz. With their tails they
  are 0.060 of F at ss_hot and ff_hot, 1 GHz, against the plan's 0.15. The 10u fingers also lower
  the followers' Vgs by 21 mV (narrow-width effect, tt), so the outputs sit 21 mV higher and the
  tails get that much more Vds. The same change with the old tails and bias gave 3.98 dB at
  ss_hot and 19.26 dB least SE gain (noise_se, ac_se).
- Tails: each tail mirrors the vtail diode Mt, across blocks, so a tail finger must be Mt's.
  Against a 1u Mt kept as it was, 64u in 8u fingers carried 26 % more than 64u in 1u fingers at tt
  and 42 % more at ss_cold (hand-run op: a 1u diode at the branch current into 64u of each finger
  width at 0.45 V). So Mt becomes one 2u finger at the same density (28 uA/um, gm/ID 6.7). The
  vtail branch then carries I_r/2 instead of I_r/4: Mp2 is 48u like Mp0, and 6.0 kohm replaces
  11.9 kohm with the same 0.34 V drop. Each tail becomes 32 fingers of 2u. The cost is 29 uA more
  in the bias block at tt. VDD to vtail is -38.0 dB instead of -44.8 dB (benches/blocks/bias_tb.sp
  at tt, hand-run on the schematic), against the block's -30 dB criterion. 4u fingers (tails of
  16, Mt at I_r, Mp2 96u) would give 113 instead of 139, but they cost 86 uA, and VDD to vtail read
  -31.2 dB (same bench), so they were not taken.
- Mirrors in 8u fingers, with one finger width for each ratio: Msa 2 and Msb 16 (8:1), Mq0 and
  Mq1 6 each (1:1), Mp0 6, Mp1 3 and Mp2 6 (2:1:2). The kit's nmos and pmos PCells take fingers
  up to 10u, so 16u for Msa means two 8u fingers. M1r, M3r, Mn0 and Mnc keep the replica fingers
  of the pair and cascode. Msa's wider fingers lower V(IBIAS) by 15 mV, and the shaping mirror's
  output does not move: the pair's current is the same at tt, +0.10 % at ss_hot and -0.08 % at
  ss_cold (ac_se's id_m1_ma).

The followers draw 0.9 % more current at tt and 1.8 % more at ss_hot. Of that, 0.6 to 0.7 %
comes from their lower Vgs. The rest comes from Mt's wider finger, which sits 7 mV lower at tt
and 9 mV lower at ss_hot and gives Mp2 that much more Vsd. Mp2 runs at 0.28 V of Vsd at tt and
0.13 V at ss_hot, where its branch is 14 to 15 % under its ratio to Mp0, both before and after
this change.

Figures before and after. Each comes from `signoff sim signoff/zapduo.toml BENCH --corner C -j 1`
on 2026-12-23 between 22:18 and 22:45 UTC, with lna_pair extracted and the rest as schematics
(the cascode in its 5u RF fingers). balance gives the worst of its mismatch samples.

| figure (bench), before / after | tt | ss_hot | other corners |
|---|---|---|---|
| NF, dB (noise_se) | 3.406 / 3.396 | 3.990 / 3.977 | ff_hot 3.963 / 3.951 |
| F - 1 at 1 GHz (noise_se) | 1.191 / 1.186 | 1.506 / 1.498 | ff_hot 1.490 / 1.484 |
| followers and tails, share of F at 1 GHz | 0.048 / 0.046 | 0.062 / 0.060 | ff_hot 0.062 / 0.060 |
| least SE gain, dB (ac_se, at 1 GHz) | 20.08 / 20.21 | 19.13 / 19.26 | ss_cold 20.20 / 20.32 |
| S11, dB (ac_se) | -17.07 / -17.08 | -16.69 / -16.70 | ss_cold -15.92 / -15.91 |
| pair current, mA (ac_se id_m1_ma) | 1.4095 / 1.4095 | 1.5558 / 1.5574 | ss_cold 1.0872 / 1.0863 |
| least DIFF gain, dB (ac_diff) | 20.19 / 20.32 | 19.32 / 19.45 | |
| Sdd11, dB (ac_diff) | -11.15 / -11.15 | -11.04 / -11.05 | |
| phase error, deg (balance) | 1.85 / 1.83 | 1.95 / 1.94 | |
| amplitude error, dB (balance) | 1.64 / 1.64 | 1.73 / 1.73 | |
| supply power, mW (power) | 8.32 / 8.39 | 7.59 / 7.69 | ss_cold 5.41 / 5.47 |
| followers' current, mA (power) | 3.64 / 3.67 | 3.41 / 3.47 | ss_cold 2.47 / 2.50 |
| tail Vds, V (power) | 0.573 / 0.594 | 0.446 / 0.466 | ss_cold 0.415 / 0.436 |
| IBIAS margin, V (power) | 0.407 / 0.422 | 0.248 / 0.264 | ss_cold 0.242 / 0.259 |
| model's SE gain error, dB (model) | 0.249 / 0.249 | | |
| func, dB (tran) | | | ss_cold 21.05 / 21.13 |

The same runs of noise_se, ac_se and power at 22:47 to 22:58 UTC, with the cascode's schematic in
three RF fingers of 8.33u per 25u unit (the fingers of its layout) and the benches as they stood
then, gave before / after: NF 3.373 / 3.363 dB at tt, 3.956 / 3.942 dB at ss_hot and
3.931 / 3.920 dB at ff_hot. Followers and tails were 0.063 / 0.060 of F at ss_hot, 1 GHz, and
0.063 / 0.061 at ff_hot. The pair's current was 1.4249 mA at tt both times and 0.10 % higher at
ss_hot after. Power at tt was 8.35 / 8.43 mW. The model bench at tt, after the change, gave an
SE gain error of 0.237 dB.

Not run on this change: ring, iip3, compress, settle, stab, modes, noise_diff and pair_match,
and the corner ff_cold. The followers and the bias block are not drawn yet, so none of these
figures comes from their extraction, and the time saved is not measured.

## The gain step

lna_cascode takes the step by current steering after the pair, so the pair's bias and gm stay.
Each side's 100u cascode is four groups of 25u (first 5 fingers of 5u, since the first cascode's
4u fingers do not split in four; 3 fingers of 8.33u since it was drawn): a fixed group at vcas that always feeds the output, a steered group (75u)
to the output and a dump group (75u) to VDD. High gain: the steered group's gate net go at vcas,
the dump group's gd at VSS. Low gain: the reverse, so three quarters of the signal current goes to
VDD (k = 3/4, 20 log 4 = 12.04 dB) while the width that is on, the cascodes' Vgs and da's DC point
stay nearly the same. go and gd are each one net for both sides, so a switch's resistance and
noise act on the common mode only, and their switches are minimum devices: a PMOS from vcas and an
NMOS to VSS, in a vcas-supplied inverter.

Driver: gs through two inverters gives the early edge e; e through an rhigh (1 Mohm) into a
0.49 pF MIM and two more inverters (the first at L 1u, so the slow edge draws little crowbar
current) gives the late edge l. ao = e and l switches go, ad = not (e or l) switches gd: the
groups that come on follow the early edge and the groups that go off follow the late one, so the
switch is make-before-break, and da never sees less than the full cascode width. Each gate net
is fed through an rhigh (600 kohm) into its own gate capacitance (about 0.27 pF with both sides
and its wiring: 15 fF estimated, 65 fF (go) and 61 fF (gd) extracted to all nets, lna_cascode drawn and
extracted), which ramps the on-coming gates; no capacitor sits on a switched
gate net.

ac_se and ac_diff (both gains, one deck each; `signoff sim ... --corner C`, lna_pair extracted):
step 12.26 dB at tt (SE and DIFF), 11.80 to 12.28 dB over the five corners (ff_hot least, where
the dump groups' higher Vds shifts more of the current); low-gain S11 -17.2 to -19.2 dB and Sdd11
-10.39 dB (ff_hot) to -11.81 dB (ss_cold), from -11.13 and -12.10 dB in high gain: da rises by
30 mV in low gain and the pair's current by 2 to 4 % (id_m1_low_ma), so d rises, as the plan
expected.

- **Attempt 1: vcas dipped 13.3 mV at each edge** (settle at tt, feeds of 200 kohm, 50 ns ramp;
  the plan allows 10 mV). Cause: the on-coming gate net's first charge comes from vcas through the
  switch at up to vcas/R = 4 uA, against vcas's 8.7 kohm and 2.9 pF. Fix (attempt 2): 500 kohm
  feeds (125 ns) and the late edge delayed twice as long (1 Mohm into 0.49 pF), so that the
  on-coming gates are near vcas before the off-going ones start to fall: vcas dipped 7.9 mV at tt
  and 6.3 mV at ss_cold, but 10.3 mV at ss_hot and 10.2 mV at ff_hot, where rhigh is lowest
  (`make settle`, five corners). Attempt 3: 600 kohm feeds, the delay kept: 7.1 mV at tt, 9.2 mV
  at ss_hot, 9.1 mV at ff_hot, 5.4 to 5.6 mV cold (`make settle`, doc/settle.md). The price is
  time: at ss_cold (rhigh 1.44x) the last group turns off about 0.7 us after the edge, and the
  gain is 0.12 dB from its final value at 1 us (0.05 dB with 500 kohm), against the row's 0.5 dB.
- **The return to high gain pulls da down.** When the dump groups turn off, da falls 60 to 80 mV
  below its DC point for about 100 ns (settle: 0.187 V at tt against 0.250 V, 0.149 V at ss_cold
  against 0.230 V) before the steered groups, whose drains sit at the low-gain oa level, take the
  current; M1's Vds comes near its saturation voltage for that time. The gain is unaffected by
  then (the row reads 1 us after the edge); no fix was tried. The
  outputs' common mode rises by about 0.2 V on the way to low gain and falls by about 0.2 V on the
  way back (the plan's 0.4 to 0.5 V assumed a hard switch; the 125 ns ramps spread the step over
  the follower gates' own 0.17 to 0.35 us recovery); no DC sink is used, and the least output
  common mode is printed for the mixer (make settle's table, doc/settle.md).
- **High-gain NF fell instead of rising.** The plan allowed 0.05 dB of NF for the off groups'
  load on da and db. noise_se with the steering groups in: 3.97 dB at ss_hot and 3.94 dB at ff_hot,
  from 4.19 and 4.16 dB (`signoff sim signoff/zapduo.toml noise_se --corner C`, lna_pair
  extracted, before the wiring estimate below); with the steered groups' gates tied to vcas (an edited copy, their gates at AC ground)
  4.21 dB at ss_hot: the dump groups' junctions on da cost 0.015 dB, and the floating shared gate
  net takes 0.24 dB off. The per-device table shows where: M2's 25 fingers fall from 0.0374 to
  0.0300 of F each and RL2 from 0.189 to 0.157, RL1 rises from 0.221 to 0.247. go is an AC ground
  for the differential signal by symmetry but floats for the common mode (500 kohm), so the
  steered groups' gates follow their sources and the cascode's common-mode input conductance at
  da and db falls to about a quarter. In SE, M2's noise current, whose common-mode half the
  cascode passed whole before, now raises a common-mode voltage at da and db that returns through
  the pair's Cgd and the cross-coupling to the inputs, where part of it cancels at the
  differential output, as M1's noise does. This reading is not proved; what was run is the NF
  with and without the floating net, and its dependence on the net's capacitance to ground (edited
  copies with a capacitor on go and gd at ss_hot): 3.99 dB with 20 fF, 4.06 dB with 100 fF,
  4.13 dB with 300 fF. With 15 fF of estimated wiring on each shared gate net (the schematic of
  that landing): 3.99 dB at ss_hot, 3.96 dB at ff_hot and 3.40 dB at tt, so the stretch row nf_typ (3.5 dB at tt)
  is met for the first time.
  The common-mode input admittance stays passive in both gains (stab: least Re(Y) of the DIFF
  common mode 5.7 mS in high gain and 7.4 mS in low gain at tt).
- **Fault**: the driver's second inverter on gs instead of gsb (tests/faults/gs_driver_polarity.patch)
  inverts the step: gain_se 7.3 dB at ss_hot on a patched copy, caught by gain_se at every corner
  while the cascode was a schematic; since it is drawn, the patch reaches no simulated netlist,
  and signoff/lna_cascode.toml catches it by LVS.
- **SE amplitude balance in low gain.** The plan expected the SE amplitude error to stay as in
  high gain, since both sides steer the same fraction. The balance bench in low gain (printed, no
  row) gives 2.55 to 3.48 dB at 1 GHz over 30 mismatch samples at tt, against 1.35 to 1.64 dB in
  high gain, and a phase error of 2.7 to 3.2 degrees against 1.3 to 1.9 (row phase: 6 degrees,
  high gain). The model agrees (3.1 to 3.5 dB, `make chars`). A reading, not proved: in low gain the fixed group, with its
  gate at the decoupled vcas, carries the common-mode part of the drain current whole, while the
  steered groups' floating gates pass less of it, so the common-mode share of OUTP and OUTN that
  the CG half's extra gmb makes is no longer reduced as in high gain. Stated in the datasheet; not
  trimmed.
- **DIFF noise.** noise_diff (balanced 100 ohm, both legs at 290 K): 2.23 dB at tt, 1.80 to 2.70 dB
  over the five corners in high gain (row nf_diff, 4.5 dB), 10.5 to 12.5 dB in low gain
  (`signoff sim signoff/zapduo.toml noise_diff --corner C`, lna_pair extracted). SE NF in low gain
  11.95 dB at tt (noise_se).
- **The model's output-stage two-tone stalled at ss_cold.** With the steering groups in, the
  characterisation's two-tone of the cascode, load and follower alone (model/decks/output_2tone.sp,
  gear, reltol 1e-6, abstol 1e-14) did not finish in its 600 s limit at ss_cold: 2 ns of it took
  more than 90 s. Edited copies at ss_cold: without the dump groups it ran in 1 s; with them, and
  their gates held hard at VSS, it still stalled, so the time step is set by the off dump devices
  (rfmode=1, non-quasi-static terms, -40 C) under the tight tolerances. Fix: trapezoidal, reltol
  1e-4 for this deck: 20 ns in 11 s at ss_cold, and the model bench at ss_cold in 2.7 min with
  model_match 0.31 dB (0.25 dB at tt).
- **CI time.** The clean-clone CI run with the gain step took 29 min 51 s on 8 cores (spec check
  25 min), against an aim of 20 minutes; `make twotone` shared two cores with it for its first 12
  minutes. The longest runs were iip3 in low gain (11 min at tt) and settle (8.5 min at tt and at
  ss_cold), and signoff started them late. With the longest rows listed first in signoff/zapduo.toml, a
  second clean-clone run alone on the machine took 24 min 28 s; iip3 in low gain still started
  late and ended last. Not fixed yet: shorter power-up windows for the
  transient benches, or the settle bench's second edge sooner, are the levers.

## Where high gain compresses

Input P1dB at tt is about -13 dBm in high gain and about -1 dBm in low gain (SE), 12 dB apart,
so the pair's current does not set the high-gain figure. Run: an edited copy of the compress
deck (build/ only; the same staircase from -30 dBm, SE, high gain, saving oa, ob, da, db, the
follower gates, OUTP, OUTN, the cascode and follower currents and the tails' currents), `signoff
sim` at tt on 2026-12-23 22:18 UTC, lna_pair extracted, the rest schematic (the cascode in units
of three 8.33u RF fingers, the followers 25 RF fingers of 4u); P1dB -12.9 dBm. Again at 22:55
with the followers as 10 RF fingers of 10u and the bias block's new fingering, the netlists that
`make linearity` of 23:10 UTC simulated (the same sha256 in its record): every gain in the table
within 0.03 dB and every voltage and current within 1 mV and 0.01 mA, the followers adding 0.04
dB at -13.5 dBm. Gain of each step from the EMF, against the first step, at the nodes along the
path:

| available power (dBm) | da - db | oa - ob | ga - gb | OUTP - OUTN | M3's least Vds (V) | least V(oa) (V) | M1's least current (mA) |
|---|---|---|---|---|---|---|---|
| -22.5 | +0.18 | -0.04 | -0.04 | -0.04 | 0.174 | 0.388 | 1.01 |
| -18.0 | +0.86 | -0.16 | -0.16 | -0.17 | 0.097 | 0.260 | 0.77 |
| -15.0 | +1.86 | -0.47 | -0.47 | -0.50 | 0.061 | 0.151 | 0.55 |
| -13.5 | +2.32 | -0.77 | -0.77 | -0.82 | 0.050 | 0.095 | 0.43 |
| -12.0 | +2.61 | -1.20 | -1.20 | -1.28 | 0.042 | 0.042 | 0.31 |

At rest oa is 0.58 V and da 0.26 V: the cascode M3 has 0.32 V of Vds against a saturation
voltage of 0.175 V (an op of the first run's circuit). Its Vds reaches that at about -22.5 dBm, where oa's
trough is 0.19 V under rest; from there the gain at oa - ob falls, and at -13.5 dBm oa's trough
is 0.095 V, 50 mV above da. The cascode in triode no longer takes the pair's signal current
whole, so da - db grows (+2.3 dB) while oa - ob shrinks. The followers add 0.05 dB at -13.5 dBm
(OUTP's trough 0.195 V puts the tail at 1.47 mA for that instant, from 1.82 mA), and M1's current
still has 0.43 mA (of 1.42 mA) at its trough: the pair and the output stage are not what clips.
So high gain compresses at oa and ob, on the side of the M1 branch first (SE, its larger swing),
from the cascode's headroom: its 0.32 V between da and oa.

In low gain (the same copy with glow = 1) oa rests at 1.05 V and carries a quarter of the
signal: the gain at oa - ob first rises 0.25 dB as M1's current falls under 0.1 mA in its
troughs (from about -7 dBm), then falls; at -1 dBm it is down 0.55 dB and OUTP - OUTN 0.92 dB, the
followers taking the rest as OUTP's trough reaches 41 mV. Not probed: DIFF, and corners other than
tt. More headroom for the cascode (oa higher at rest, a smaller load or current) is the lever;
no change was tried.

## Operating-point checks

ring, iip3, compress and settle start their transient from the operating point: the supply, IBIAS
(ibias_src with `ramp=0`) and the SE and GS lines (ctl_drive with `ramp=0`) hold their values
from t = 0, and the kick, the tones or the first serial write come 0.2 us in. tran and power keep
the 20 ns supply ramp, so start-up is still simulated at every corner. A DC solution is an
equilibrium of the transient started from it, so each of the four checks its operating point
against the design (benches/lib/opcheck.py, called by post.py; a failed check fails the bench): M1
and M2 within 5 % of each other and each within 5 % of 12.5 times the replica M1r's own drain
current (M1 is 25 fingers of 5.2u, M1r two), M1r within 10 % of Rs2's current (the bias block's
state, below), the two followers within 5 % of each other, ngspice's log (run.log in the run's
folder) showing the transient's start and no "transient op" (a missing or unreadable log fails),
and each of these currents' mean over the 20 to 50 ns before the stimulus within 2 % of its
operating-point value. Differences are taken over the mean of the two currents.

How the currents are read. Signoff renumbers an extracted block's devices, so no current is read in
a device of lna_pair or lna_cascode. M1 is the INA pin's DC current on the board: the choke's
ammeter (vchk) plus V(INA)/13.8 kohm in its Rp; nothing else on INA carries DC (the dummy switch
is off), so this is M1's source current in both modes and both gains. In DIFF, M2 is read at INB
the same way. In SE the switch shorts INB on the chip and the pin sees only part of M2's current,
so M2 = M1 (VDD - V(ob))/(VDD - V(oa)): the two loads are the same rppd at nearly the same
voltages, so load A carrying M1's pin current is the reference resistor for load B, at the
corner's resistor model and temperature. In high gain each load carries its side's whole current;
in low gain both sides steer the same share to VDD (shared gate nets), so the ratio holds there
too, 0.05 to 0.07 % low (the two sides' drains differ by a few mV). In a transient, M2 is the
operating point's load conductance times VDD - V(ob). A reference rppd of the loads' size (w 5u
l 8.1u, body to ground, fed 1.4 mA) read 434.2 ohm at tt and gave M1 from the load's drop within
1e-6, but it needs high gain, so the ratio is used. M1r and the two followers have no resistor
or pin in their path, so they are read in their devices, found by their nets: signoff renumbers a
drawn block's devices, and each deck asks benches/lib/probe.py, before its operating point, for
the devices in the netlist it simulates (the run folder's cells.spice) whose gate and diffusions
are M1r's (vbn; d1r and VSS) or a follower's (ga; VDD and OUTP, gb; VDD and OUTN), and adds up
their fingers' @n.<copy>.<block>.<device>[ids] (ngspice's backquote runs the finder; the
follower is ten RF fingers a side once drawn). No device found leaves the sum at zero, which the
check refuses as no positive current. The same deck runs unchanged on the schematics
(`--schematic`), where the finder returns xm1r, xmfa and xmfb. Rs2's current (net sb, rppd w 1u
l 7.7u, body to VSS), which the 1:1 PMOS mirror copies into M3r and M1r, is V(sb)/R, R from the
bench's own rppd of that size, body to ground, fed 1.14 x IBIAS (about Rs2's current). ac_se's
and ac_diff's id_m1_ma, id_m2_ma and id_m1_low_ma, and the pair currents that power adds up and
tran checks, come from the same reads.

Against the device probes they replace (each side's three cascode groups), with both in the decks,
`signoff sim` at tt on a copy of the tree (lna_pair extracted, the rest schematic, 2026-12-23
22:27 to 22:45 UTC): M1 and M2 agree within 6e-7 in ring's five copies, iip3, compress, settle,
power, ac_se and ac_diff; the SE M2 of low gain reads 0.06 % low (hand op, below). 12.5 x Rs2's
current is 1.4192 mA against M1's 1.4249 mA; M1r itself carries 115.3 uA, 1.6 % above Rs2's
113.5 uA.

The pair against M1r at 5 %, and Rs2 as a second check at 10 %. The PMOS mirror copies Rs2's
current into the replica with its two drains at different voltages: M1r carries -1.8 to +4.6 % more
than Rs2 over the five corners, most at ff_cold (1.32 V); the pair's current rises 2.1 to 4.4 % in
low gain, and SE adds M2's 1.4 to 1.8 %. Operating points by hand (op only, SE and DIFF copies of
the circuit of ring's tt run below, lna_pair extracted, the rest schematic), the worse half against
12.5 x Rs2's current and against 12.5 x M1r's:

| corner | high gain, Rs2 | low gain, Rs2 | against 12.5 x M1r, worst |
|---|---|---|---|
| tt | +2.0 % | +5.0 % | 3.5 % |
| ss_hot | -3.3 % | +1.7 % | 2.6 % |
| ss_cold | -3.2 % | -1.2 % | 2.2 % |
| ff_cold | +6.0 % | +8.2 % | 3.8 % |
| ff_hot | +1.0 % | +5.4 % | 3.7 % |

Against Rs2's current 5 % fails ring at ff_cold in high gain (M2 6.0 % above), and iip3 and
compress in SE low gain at tt, ff_cold and ff_hot; against M1r's own current the pair is within
3.8 % at every corner and both gains, so the architecture's 5 % holds for the replica itself and
the mirror's error in front of it is checked on its own. That second check, M1r within 10 % of
Rs2's current, is kept because Rs2 alone catches the bias block's second state (M1r off, vbn low,
the pair off), where Rs2 still carries IBIAS's share: there the pair agrees with 12.5 x M1r (both
near zero) and only M1r against Rs2 fails, by nearly 200 %. Its 10 %: the mirror's copy error is at
most 4.6 % (ff_cold), 4.49 % in ring's ff_cold run below; 5 % would leave 0.4 % between a good
block and a failed check at that corner, while a mirror at twice or half its current is 67 % off
and the second state nearly 200 %, so 10 % is a little over twice the largest copy error and far
below any broken state. The check fails a dead half, both halves at twice or half the mirror's
current, both halves dead, M1r dead under a live pair, the second state, M1r 12 % off Rs2, the pair
6 % off 12.5 x M1r either way and a swapped sign (tests/test_opcheck.py). A cascoded or
drain-matched PMOS mirror in lna_bias would take most of the 4.6 % away.

settle's GS edges stay 2 us apart: with the second edge 1.5 us after the first, the bench's own
test that low gain has a final value (within 0.05 dB over its last 0.5 us) failed at ss_cold
(0.078 dB).

Results of the earlier check, the pair against 12.5 x Rs2's current at 10 %, before M1r was read,
`signoff sim` of each bench alone at each corner (2026-12-23 22:45 to 00:03 UTC, lna_pair
extracted, the rest schematic; lna_bias's finger counts changed during these runs, same widths;
iip3 and compress in SE and high gain), the largest difference of each kind over a bench's copies,
and the bench's figure (no_ring's ratio, iip3 in dBm, P1dB in dBm, step_settle in dB; iip3's row
is judged at tt only):

| bench | corner | M1/M2 (%) | pair/(12.5 x Rs2) (%) | followers (%) | window (%) | figure |
|---|---|---|---|---|---|---|
| ring | tt | 1.646 | 2.05 | 0.000 | 0.008 | 2.52e-07 |
| ring | ss_hot | 1.401 | 3.31 | 0.000 | 0.004 | 1.45e-07 |
| ring | ss_cold | 1.460 | 3.22 | 0.000 | 0.015 | 2.28e-07 |
| ring | ff_cold | 1.743 | 6.05 | 0.000 | 0.015 | 2.55e-07 |
| ring | ff_hot | 1.427 | 0.96 | 0.000 | 0.003 | 1.19e-07 |
| iip3 | tt | 1.646 | 2.04 | 0.000 | 0.009 | -2.22 |
| iip3 | ss_hot | 1.401 | 3.34 | 0.000 | 0.004 | -5.64 |
| iip3 | ss_cold | 1.460 | 3.22 | 0.000 | 0.017 | -2.47 |
| iip3 | ff_cold | 1.743 | 6.05 | 0.000 | 0.016 | 2.31 |
| iip3 | ff_hot | 1.427 | 0.96 | 0.000 | 0.004 | -5.44 |
| compress | tt | 1.646 | 2.04 | 0.000 | 0.009 | -12.9 |
| compress | ss_hot | 1.401 | 3.34 | 0.000 | 0.004 | -14.5 |
| compress | ss_cold | 1.460 | 3.22 | 0.000 | 0.017 | -14 |
| compress | ff_cold | 1.743 | 6.05 | 0.000 | 0.016 | -11.4 |
| compress | ff_hot | 1.427 | 0.96 | 0.000 | 0.004 | -14.5 |
| settle | tt | 1.646 | 2.04 | 0.000 | 0.033 | 0.00554 |
| settle | ss_hot | 1.401 | 3.34 | 0.000 | 0.016 | 0.000551 |
| settle | ss_cold | 1.460 | 3.22 | 0.000 | 0.053 | 0.107 |
| settle | ff_cold | 1.743 | 6.05 | 0.000 | 0.048 | 0.0552 |
| settle | ff_hot | 1.427 | 0.96 | 0.000 | 0.008 | 0.000563 |

The transient currents stay within 0.06 % of the operating point before the stimulus at every
corner. The runs of `make linearity` at tt (2026-12-23 23:13 to 23:17 UTC, the same benches: iip3
in both gains, the four compression staircases, DIFF through INB's ammeter) pass it too, SE low
gain with M2 5.0 % above 12.5 x Rs2's current.

Results of the check as it is now, the pair against 12.5 x M1r at 5 % and M1r against Rs2 at
10 %, `signoff sim` of each bench alone on the work tree (2026-12-24 00:04 to 00:27 UTC, lna_pair
and lna_cascode extracted, lna_load, lna_bias and lna_follower schematic; iip3 in SE low gain,
`--at glow=1`; compress in SE high gain), the largest difference of each kind over a bench's
copies and the bench's figure, as above:

| bench | corner | M1/M2 (%) | pair/(12.5 x M1r) (%) | M1r/Rs2 (%) | followers (%) | window (%) | figure |
|---|---|---|---|---|---|---|---|
| ring | ff_cold | 1.743 | 1.554 | 4.493 | 0.000 | 0.013 | 2.12e-07 |
| iip3, low gain | tt | 1.677 | 3.468 | 1.569 | 0.000 | 0.015 | 5.63 |
| iip3, low gain | ff_cold | 1.755 | 3.710 | 4.493 | 0.000 | 0.034 | 4.29 |
| iip3, low gain | ff_hot | 1.547 | 3.624 | 1.731 | 0.000 | 0.006 | 8.16 |
| compress | tt | 1.646 | 1.176 | 1.569 | 0.000 | 0.008 | -12.9 |
| settle | tt | 1.646 | 1.176 | 1.569 | 0.000 | 0.032 | 0.0153 |

All pass; the closest are the pair at 3.71 % of 12.5 x M1r (SE low gain at ff_cold, M2 above)
against 5 %, and M1r at 4.49 % above Rs2 (ff_cold) against 10 %. M1r carries 98.65 uA at ff_cold
and 115.34 uA at tt, and its window difference prints as 0.000 % in every run. Not run with this check: ring at the
other four corners, iip3 in high gain, compress and settle at the other corners, the DIFF and low
gain staircases of `make linearity`; their operating points are those of the hand table above. With
lna_cascode extracted, step_settle at tt reads 0.0153 dB against 0.00554 dB in the earlier table
(lna_cascode schematic there); that change was not looked into.

A broken copy, ring at tt with M2's gate tied to VSS through 1 kohm (an edited copy of the run's
deck in build/, with a temporary include in the extracted lna_pair; ngspice by hand, post.py on
its folder), has M2 at 4.9 nA and M1 at 1.348 mA: the check fails it (M1 and M2 differ by 200 %).
The old test alone, the pre-kick window against the operating point, passed four of its five
copies (M2 within 1.0 to 1.2 % of its 4.9 nA) and failed the fifth only on the relative noise of
that nA current.

Cost and figures, before (2 us after the supply ramp) and after (from the operating point), both
`signoff sim` at tt on the same copy of the tree (lna_pair extracted, the rest schematic,
2026-12-23 22:17 to 23:25 UTC); CPU is user plus system time of the whole `signoff sim`
(/usr/bin/time):

| bench | CPU before (s) | CPU after (s) | simulated before | simulated after | figure before | figure after |
|---|---|---|---|---|---|---|
| ring | 512 | 127 | 2.21 us | 0.41 us | no_ring 2.49e-06 | 2.50e-07 |
| iip3 | 713 | 263 | 2.1 us | 0.6 us | iip3 -2.166 dBm | -2.167 dBm |
| compress | 184 | 128 | 2.6 us | 1.0 us | p1db -12.911 dBm | -12.912 dBm |
| settle | 484 | 349 | 5.08 us | 3.5 us | step_settle 0.00292 dB | 0.00258 dB |
| the four | 1894 | 867 | | | | |

At ss_cold, the same way: no_ring 8.06e-06 before and 2.22e-07 after; step_settle 0.104 dB
before and 0.131 dB after.

The other locked rows' benches were run before and after at tt and ss_cold where their decks
changed: ac_se and ac_diff (gain_se, gain_diff, s11_se, s11_diff, step_se, step_diff, s11_se_low,
s11_diff_low and the printed id_m1_ma, id_m2_ma, id_m1_low_ma), power (power, ibias_margin; tt
only) and tran (func_tt, func) read the same to every printed digit; their analyses did not
change, only where the pair currents are read. noise_se, noise_diff, modes, balance, stab and
model were not rerun (their decks did not change).

Two rows moved by more than their noise, both toward the circuit's steady state. no_ring fell
tenfold at tt and 36-fold at ss_cold: 2 us after the ramp the bias was still settling, and that
drift, through the 50 MHz high-pass, was most of the late window's residue; both are at the
numerical floor against the 0.1 limit. step_settle at ss_cold rose from 0.104 to 0.131 dB: 2 us
after the ramp the high-gain gain at ss_cold was still 0.05 dB short of its steady value
(21.151 dB, against 21.200 dB from the operating point and 21.206 dB in ac_se's AC at 500 MHz),
and the return to high gain is now measured against the settled value.
