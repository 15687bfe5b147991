zapduo: cases from the second review of the plan
=================================================

Four cases were raised by reading the plan and the specification; each held for the plan as it
stood. Each is entered here with the run, row or rule that now answers it.

C1. The IBIAS voltage limit was gated by no row
-----------------------------------------------

The plan promises V(IBIAS) <= VDD - 0.25 V at every corner (0.83 V at ss_cold), but
v_ibias_margin_v was only printed, by a bench whose only locked row is at tt, and the bench's
100 uA source delivers its current at any voltage, so a mirror input too high for the receiver's
PMOS reference would pass every other row.

Answer: the project's own row ``ibias_margin`` in signoff/zapduo.toml holds
power.v_ibias_margin_v (VDD - 0.25 V - V(IBIAS), mean over the power bench's window) at or above
0 V at all four corners. The mirror is a low-voltage cascode whose input sits at Vgs of the replica
M1, so the margin is smallest at ss_cold (about 0.2 V there; the results table in the README has
the figures of the last run). Status: fixed.

C2. The ring bench could kick the pair before its gates were biased
-------------------------------------------------------------------

The gates of M1 and M2 charge only through their gate resistors (249 kohm into about 2.1 pF:
0.54 us at tt, 0.86 us at ss_cold). A kick shortly after the supply ramp would find the pair off
and the passive input network decaying, so the ratio would pass without testing the
cross-coupled pair; power read that early would be low too.

Answer: the ring, power, tran and iip3 benches record the operating-point currents of M1, M2 and
both followers, and post.py refuses to measure (the bench fails) unless each transient current,
averaged over a window just before the kick (ring), before the tones start (iip3) or over the
measurement window (power, tran), is within 2 % of its operating-point value. The kick and the
measurements sit at 6 us after the ramp, because the drain current is within 2 % only when the gate
is within about 0.3 % of vbn: at 4 us the power bench read M1 6 % low at ss_cold and refused.
Status: fixed.

C3. The model's noise parameters would not come from block simulations
----------------------------------------------------------------------

The plan's characterisation extracts gm, gmb, alpha, capacitances, RL, follower gain and pole, g2
and g3, but nothing about noise, so gamma and the noise of the followers and tails would be typed in
and stay the same at every corner; with gamma 1.2 instead of 0.8 the NF is off by 0.7 dB, and a
model-against-transistor comparison of gain alone would not show it.

Answer: the model is not built yet. Its rule is recorded with it in signoff/pending (key
``model``): the characterisation runs .noise on lna_pair and lna_follower at each corner and hands
the extracted gamma and the followers' and tails' noise to the model. For reference, the gm/ID
tables already carry gamma from .noise of one device (0.85 at gm/ID 12.5, L 0.13 um, tt; 0.86 at
ss_hot), and noise_se's per-device table gives each device's share at each corner. Status: not
built yet.

C4. The serial port's clock edges were undefined
------------------------------------------------

The plan gives bit order and framing but not which SCLK edge samples SDI, which edge changes SDO,
nor when the first SDO bit is valid, so the logic, its reference model and its bench could share
one reading while a host follows another and reads the word shifted by a bit.

Answer: the logic is not built yet. Its rule is recorded with it in signoff/pending (key
``ctrl_logic``): SDI is sampled on SCLK rise; SDO changes on SCLK fall, with the old word's MSB
valid from SEN rise; the bench's host model and the flow's I/O constraints follow the same edges.
Status: not built yet.
