## booster_p in the specified form

Block bench benches/booster_p.sp, plain ngspice around one PMOS source and cascode of the OTA
(237 uA source, 100u/0.2u cascode), output held at vdd/2; tt 1.2 V 27 C unless stated.

1. **The level-shift node degenerated the input: UGF 82 MHz.** Cause: the input's source (ls)
   is held only by the replica follower (gm a third of the input's), so the input's gm fell to a
   quarter. Fix: a PMOS MOS capacitor (10u/8u) from ls to vdd; UGF 203 MHz. A 4x larger bypass
   raised the UGF only to 209 MHz and cost 9 deg of margin (57 to 48): the smaller one leaves a
   lead near the crossover. At DC the degeneration stays (gain gm_in / (1 + I_in/I_rep) x r_out).
2. **Booster gain 31.5 dB** (row of the plan >= 36). Cause: an NMOS load at 4 uA and L = 1 um
   (ro 0.75 MOhm at out = 0.5 V) and the DC degeneration of 1. Fix: load 2.2 uA at L = 4 um,
   replica current a third of the input's: 40.2 dB at tt, 38.0 dB at ss_hot; then, for the OTA's
   81.6 dB at ss_hot 1.08 V (aim 82), 1.6 uA at L = 6 um: 42.9 and 40.6 dB, UGF 186 to 176 MHz
   at tt.
3. **Set point 36 mV high at ss_hot** (tt -9 mV). Cause: the fold-side PMOS source shortened to
   L = 0.5 um for a lighter fold node; against the bias diode at L = 1 um its current moved with
   the corner, and the replica's current (the difference of the mirrors) moved three times as much.
   Fix: L = 1 um like the bias diode.
4. **Set point 17 to 22 mV high at tt** with matched densities. Cause: DIBL at L = 0.5 um, the
   replica at Vds 0.57 V against the input's 0.26 V. Fix: a wide PMOS diode in the replica's
   drain (Vds about the input's).
5. **Set point 16 mV high after folding the fold-side source into 4 fingers.** Cause: 3.5 um
   fingers carry 6.7 % more than the bias diode's 10 um finger at the same W/L. Fix: width
   trimmed (14 um in 4 fingers).
6. **Upper range limit never acted** (output 0.93 to 0.98 V at tt with the input 0.25 V low).
   Cause: a follower clamp gated from the common gate's bias (vdd - 0.76 V) needs 0.5 V of Vsg for
   the 12 uA it must take. Fix: its own gate two diodes below vdd (about vdd - 0.9 V): output
   0.28 to 0.81 V at tt about a rest of 0.51 V, 0.16 to 0.70 V at ss_hot about 0.37 V.
