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
  10 um): DRC clean and LVS matched at once; pair_s11_se -16.2 dB at ss_cold, its worst corner**
  (`signoff run signoff/lna_pair.toml`). Magic's extraction put 90 fF from each pin to VSS, against
  the 50 fF that the top level had estimated: most of it is the switch's interleaved source and
  drain Metal1 strips (the PCell's own) and the Metal2 bars crossing them. Widening the strips only
  under their vias took it from 96 to 90 fF; a sparser Metal3 comb on M1 and M2 took da to INA
  from 56 to 41 fF.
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
- M1 and M2 currents are read in M3 and M4, which carry the same DC current, so the probes hold on
  the extracted pair.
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
  0.81 to 0.86. The row stays missed (3.61 dB, extracted pair) and listed in signoff/pending.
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
