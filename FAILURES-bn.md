# booster_n and the OTA core's currents (notes to merge into the failures list)

Block runs are plain ngspice runs of benches/booster_n.sp (bias, booster_n, a sink and an NMOS
cascode as in the ota, the cascode's drain held at vdd/2), from a scratch folder outside the
repository with the kit's corner libraries: tt 1.2 V 27 C, ss_hot 1.08 V 85 C (slow passives),
ss_cold 1.08 V -40 C, ff_cold 1.32 V -40 C, and ff 1.08 V 85 C as a crossing. The set point error
is the sink's drain minus (its knee + 40 mV), the knee being the Vds where the sink's gds is twice
its value at 0.5 V: 138 mV at tt, 159 at ss_hot, 107 at ss_cold, 114 at ff_cold. OTA figures are
`signoff sim ... --schematic --samples 0` runs of one bench at one corner.

1. **Core currents 25 % up with the first cut's boosters** (tail 200 uA, PMOS sources 237 uA,
   sinks in 20 fingers of the vcmc replica; pair, sources and cascodes widened at the same
   densities). ota_dc at tt 1.08 V: 85.1 dB; ota_noise at tt: 18.3 nV/rtHz, the core's share
   (pair, sources, sinks) 34 % (10.6 nV/rtHz alone, 12.1 before), the boosters 62 %.
2. **The block bench's output holder on vcmo pulled vcmo to 50 mV** (set point 47 mV, booster
   railed). Cause: the half-OTA's 130 uA went into the bias's 6.7 kOhm vcmo divider. Fix: the
   bench holds the cascode's drain at vdd/2 from its own source.
3. **A set point from a sink finger held at 90 % of its current did not track the knee**
   (ss_cold 250 mV against a 146 mV target, ff_hot 134 against 199). Cause: the finger's current
   keeps rising with Vds (DIBL), so 90 % of it is no fixed point of the curve. Fix: a self-cascode
   in bias (the sink's finger in triode under a wide device on the same gate): its Vds is about
   Vt ln(1 + W2/W1) plus a moderate-inversion part, and the knee itself is about 5 Vt at every
   process corner. A width made of 10 um fingers gives about 40 mV less than one finger of the
   same width; 280u/1u in 28 fingers gives vbcn 179 mV at tt, 204 at ss_hot, 151 at ss_cold,
   150 at ff_cold (targets 178, 199, 147, 154).
4. **First folded cut: fold sink 25 % high, load at half its current** (input 7.5 uA of an
   8.8 uA tail, output stuck). Cause: the load sized for L = 1 um at L = 2 um; the fold sink at
   L = 1 um ran high from DIBL at a Vds above its diode's. Fix: load width doubled, fold width
   trimmed for equal input and replica currents.
5. **Booster gain 36 dB, unity-gain frequency 27 to 43 MHz.** Cause: the common gate at Vds
   0.15 V (near its knee), an 8u/1u input pair in moderate inversion (gm/Id 13), and the replica on
   the same source node, which halves the input's gm. Fix: fold node lowered, input pair
   16u/0.5u in weak inversion, common gate at L = 0.5 um, Cc down to 2x2 um, and a 430 fF MIM
   from the source node to vdd, so that the full input gm acts above about 60 MHz (the doublet
   there settles in a few ns).
6. **booster_n 32 % of the OTA's output noise power** (ota_noise at tt: 20.5 nV/rtHz). Cause,
   from the per-device split of that run: the fold sink's gate came from a local 1 uA diode, and
   the fold copied the diode and its feeding PMOS about 9 times into the fold node, whose current
   noise becomes a voltage on the sink drain (i/Gm) and reaches the output through the sink's gds
   (about 100 uS at 0.17 V; block run: 1.8 A of output per A at the fold node). Larger diode
   area changed nothing (thermal, not flicker); 3 uA in the diodes gave 16.6 % (18.4 nV/rtHz).
   Fix: the fold sink on vbn, a line shared by both sides of the OTA, so that its gate noise is
   common mode; the local diodes now only bias the common gate. booster_n's share 4.8 % at tt
   (17.4 nV/rtHz; booster_p 54 %) and 5.7 % at ss_hot (20.3 nV/rtHz; booster_p 46 %). The block
   bench prints the booster's own output current noise against the sink's (4.3 and 6.1 pA/rtHz
   at tt). Not met: the row (15 nV/rtHz) while booster_p keeps about half the noise power; the
   core with booster_n alone is about 11.5 nV/rtHz at tt and 13.8 at ss_hot from these shares.
7. **Set point error -20 to -26 mV at ss_hot and ss_cold.** Cause: the replica's drain at 0 V and
   the input's at the fold node (0.28 V): at L = 0.5 um, DIBL made the replica carry more at the
   same Vsg; and a fold sink at L = 2 um on the L = 1 um iref diode's gate moved apart from the
   PMOS mirrors over corners (input 6.7 uA, replica 3.2 uA at ss_cold). Fix: the replica's drain
   on a diode near the fold node's level, the bias's set point device wider (280u), and the fold
   sink as two L = 1 um devices in series (the diode's length, the ro of about L = 2 um). Block
   bench: +2.7, -5.7, -14.6, +8.0 mV at tt, ss_hot, ss_cold, ff_cold (+2.9 at ff 85 C 1.08 V),
   with vcmc as in 10.
8. **Not met: upper range limit.** The output falls no lower than 0.2 to 0.25 V (a follower from
   the common gate's bias), but rises to the load's saturation (vdd - 0.1 V) when the input falls.
   Tried, in the range run (input swept 0 to 0.6 V) and the block bench:
   - a PMOS from out with its gate on the fold sink's diode: clamps at 0.90 V (tt), 0.71 (ff_hot),
     but leaks at ff 85 C (booster gain 15 dB there);
   - the same with its gate on vbcn (tracks the cascode's Vgs): 0.81 / 0.71 V, gain 28.5 dB at tt;
     with its bulk on vdd: 0.86 / 0.76 V, gain 39.3 dB at tt, 22 dB at ff 85 C;
   - a 2u PMOS on vbcn, bulk on vdd, L = 0.13 or 0.5 um: 0.70 to 0.78 V at every corner, but
     the gain falls to 23 to 29 dB at tt; a clamp within 0.2 V of rest leaks more than the
     booster's 0.4 uS output conductance allows;
   - an NMOS diode from out to the fold node: no clamp (the fold node rises with out).
   Recovery from the top is fast (the fold sink's 9.6 uA less the load's 4.1 uA into about 85 fF:
   0.4 V in about 6 ns). Where it stands: open; the settle bench's booster excursion answers it.
9. **DC gain at ss_hot 1.08 V 80.5 dB, below the 82 dB aimed for** (ota_dc; 83.2 dB at tt 1.08 V).
   Cause: the 25 % higher currents lower every ro; the NMOS side's output resistance is about
   17 MOhm (block run, ss_hot); with gm1 taken as 1.7 mS there (not measured), A0 puts the PMOS
   side near 10 MOhm. Fix so far: booster_n's load at L = 4 um (+1.8 dB of booster gain):
   81.3 dB at ss_hot (with vcmc as in 10). Where it stands: the rest is likely on the PMOS side (booster_p's gain);
   no run shows the split.
10. **ota_dc stopped at ss_cold: the frozen operating point 10 mV from the clocked one** (2.3 mV
    with the first cut's boosters). Cause: the clocked CMFB leaves an output common-mode offset
    of about 1.4 times the difference between the cmc that the sinks need and vcmc, and with the
    sink drains now held at the knee (0.14 V at ss_cold against about 0.2 V before) the sinks
    need 8 mV more gate than the vcmc diode (a finger at Vds = Vgs) gives. Attempts: vcmc taken
    from the set point's own sink finger (its gate at the drain voltage the boosters hold) at
    6.6 uA: 7.3 mV (ss_cold), 6.3 mV (tt 1.08 V), vcmc now 4 to 5 mV high; at 5.8 uA: 5.9 and
    6.0 mV, 4 to 6 mV low. Fix: 6.2 uA in that finger: 1.8 mV at ss_cold (A0 81.5 dB), 0.9 mV at
    tt 1.08 V (A0 84.1 dB).
