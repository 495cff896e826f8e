# Design failures

Each failure met while designing, with its cause and its fix (or "not fixed", and where it
stands). Block runs were made at design time with plain ngspice decks around one block; the
figures they name are schematic figures. Rows that stay unmet are on signoff/pending with their
best figure; a row is called out of reach only after three recorded attempts, listed under it.

## OTA and boosters

1. **booster_n's common source in triode** (Vds 36 mV). Cause: its cascode gate came from one
   narrow diode, at 0.39 V. Fix: two stacked diodes (gate about 0.67 V).
2. **booster_p's output stuck high, loop dead.** Cause: the set point sat about 0.13 V from vdd,
   and the internal cascode gates were mis-set (the PMOS cascode gate too low, the NMOS load in
   triode). Fix: resized, then reworked as in 3.
3. **A diode level shift put the boosters' common source in strong inversion** (gm/Id 4 to 7;
   booster_p's unity-gain frequency 40 MHz, below the 88 MHz main loop). Cause: a diode shift is
   about one threshold, so the common source needed Vgs >= 0.45 V. Fix: a poly-resistor shift
   (I1 Rls, rhigh, bypassed by a MIM); the common source runs in weak inversion, gm about three
   times higher. Cost: the resistors' noise (see 10).
4. **Tail current 212 uA instead of 160 uA.** Cause: 8 um tail fingers against the 2 um iref
   diode, and vcmi too high (0.95 V). Fix: 2 um fingers in the tail (ng = 16); the vcmi resistor
   shortened (vcmi 0.835 V at tt).
5. **The DC operating point of an OTA bench converged to a dead state** (outputs at 0 V).
   Cause: gmin stepping found the all-off solution of the bench's closed DC loop. Fix at design
   time: nodesets on the outputs, virtual grounds, folding nodes, cascode sources and booster
   outputs.
6. **The boosters' range clamp cost 8 dB of A0** (booster_n 29 dB in circuit). Cause: a long,
   low-threshold diode clamp from out to g leaked 14 nA; its conductance, multiplied by the gain
   from g to out, loaded the level shift. Fix: a minimum-length clamp (higher threshold);
   booster_n's loop gain 44.6 dB at tt.
7. **booster_p's cascoded NMOS load in triode at ss_hot** (Vds 19 mV). Cause: its output, the
   PMOS cascode's gate, rests at only 0.2 to 0.33 V at 1.08 V. Fix: one long NMOS load (20u/8u).
   booster_p's gain is then about 36 dB (below the 40 dB of the plan), set by that load's DIBL.
8. **A0 79.6 dB at ss_hot 1.08 V** (plan 82). Cause: the output resistance of the PMOS side,
   with ro of an L = 0.5 um input pair at the folding node. Fix: input pair 96u/1u, booster_p's
   common source doubled in width. A0 82.25 dB at ss_hot 1.08 V (block bench).
9. **Not fixed: output swing vcm +- 0.2 V a side at ss_hot 1.08 V with Vds >= Vdsat + 30 mV.**
   Cause: the kit model's Vdsat stays at 0.15 to 0.19 V at 85 C even in weak inversion; four
   stacked devices need 0.675 V plus 0.12 V of margins, leaving +-0.14 V a side in 1.08 V. At tt
   1.2 V the swing holds with +24 mV (block bench). Where it stands: ota_dc prints the figure
   (vds_margin_mv) at every corner; the review table carries it as open.
10. **Not fixed: OTA noise above 15 nV/rtHz at 1 MHz.** In the filter (ota_noise at tt, OTA 1
    alone): 18.4 nV/rtHz; shares of the output noise power: booster_p 42 %, PMOS sources 22 %,
    booster_n 14 %, sinks 10 %, input pair 7 %. Cause, from per-device contributions in block
    runs: the current source that feeds each booster's level-shift resistor (its current noise
    times Rls, 70 kOhm, sits in series with the booster's input, and the loop copies it onto the
    folding node, where the output conductance of the PMOS source and the input pair turns it
    into output current) is 34 % at tt; the PMOS sources' own noise 23 %; the rhigh shifts 9 %;
    the boosters' gain devices only 2 %. Attempts, each in block benches around the OTA loaded
    as integrator 1 (tt 1.2 V / ss_hot 1.08 V, nV/rtHz):
    - attempt 1: larger booster common sources. Moved the set points and clashed with booster_n's
      clamp; reverted.
    - attempt 2: a resistor-divider level shift in place of the current source (the quietest:
      14.8 at ss_hot). A0 fell to 80.7-81.3 dB at ss_hot (2 dB a booster) and collapsed to
      62.9 dB at ss_cold, where the shift tracks the wrong way and booster_p's output railed;
      reverted.
    - attempt 3: larger-area, longer level-shift sources with more current and shorter Rls
      (booster_n 5.1 uA with a 5.7 um rhigh; booster_p 3.2 uA from a 2.2u/2.5u source), PMOS
      sources 280u/1.4u, sinks 32u/2u: 14.0 / 17.1, every other corner under 15, A0 83.1 dB at
      ss_hot. It narrows the low-side swing (the NMOS cascode's margin at vcm - 0.2 V: -37 mV
      at tt against -40 mV now at tt 1.08 V in ota_dc), and misses at ss_hot.
    - attempt 3b: the same with the sinks' swing kept (89.6u/1.4u, twice the gate load on cmc):
      15.6 / 19.1.
    Neither set is in the netlist yet: both were measured only in block benches, not in the
    filter's benches. Where it stands: the row is pending with 18.4 nV/rtHz; the next step is
    attempt 3b in the filter, with booster_p allowed about 24 uA (block run: 16.1 at ss_hot).
11. **booster_n's output reached 1.02 V during the supply ramp at ss_cold** (at 1.1 us); the
    clamp does not hold while the supply is still rising. Everything settles by 5.7 us (block
    bench). Not fixed; the startup bench's figure stands for it.

## Switches, clock driver and CMFB

12. **clkdrv would not load.** Cause: an inverter parameter named `ln`, which ngspice reads as
   its natural-log function. Fix: renamed to `nl`/`pl`.
13. **clkdrv's true and complement outputs swapped** (p1 rose when phi1 fell). Cause: the pair's
   drivers were wired to the wrong outputs. Fix: swapped; the edge measurements caught it.
14. **clkdrv's early lead only 0.28 ns at ff_cold** (plan 0.3 to 1 ns). Cause: delay inverters at
   L = 0.5 um are too fast there. Fix: L = 0.6 um; 0.36 to 0.81 ns over the corners (block bench).
15. **cmfb moved cmc by only 0.80 of a common-mode offset.** Cause: the junction capacitance of a
   6 um tgate on the refresh capacitor's bottom plate. Fix: smaller cmc-side switches (0.90 to
   0.92 with 2u/0.5u).
16. **C_C over its 0.2 pF budget at the slow capacitor corner** (11.5 um squares: 220 fF). Cause:
   sized at the typical density. Fix: 10.8 um squares, 194 fF at that corner.
17. **A tgate_bs held on from power-up is never boosted** (8.8 kOhm at tt, 47 kOhm at ss_cold,
   block bench). Cause: a bootstrap charges only while its switch is off. Fix, in the top: every
   switch that reset holds on is a pair of tgate_bs on r1 = p1 AND rst and r2 = p2 AND rst, so
   each recharges every other phase. The bootstrapped NMOS's gate-to-bulk voltage reaches
   V(a) + vdd (1.98 V at ff_cold) while its channel is inverted (the oxide sees Vgs = vdd); noted,
   not changed.

## Filter design and measurement code

18. **A placeholder set of unit counts put 500 kHz at -3.181 dB**, 0.17 dB low. Cause: plain
    rounding of the coefficients. Fix: the counts searched by model/coefficients.py
    (-3.0267 dB); tests/test_coefficients.py holds the netlist to them.
19. **The netlist reader accepted a garbled line** (`n5=1 2` read as n5 = 1). Cause: it picked
    out key=value pairs and ignored the rest. Fix: the whole .param line must parse as pairs.
20. **settle_fit read a step that was not there** (4 ns from 1e-11 V of numerical noise when
    the edge was placed after the step). Cause: the settling band scales with the step and had
    shrunk to nothing. Fix: a least step (--min-step, 10 mV) below which the run fails.

## The filter top and its benches

21. **In reset the OTAs' outputs dragged vcmo to 0.09 V** (tt, 1.08 V), and the filter left
    reset with its outputs at the bottom rail and booster_n's output railed high. Cause: reset
    ties the outputs to vcmo, so every OTA's common-mode current error flows into vcmo; the sinks
    ran 14 % above the PMOS side (8 um sink fingers against the 4 um vcmc replica) and vcmo was
    a 71 kOhm divider. Fix: sinks in 4 um fingers like the replica, the replica's source trimmed
    (6.95 um), vcmo from 13.5 kOhm a side (6.7 kOhm, 44 uA); the error is now under 1 uA an
    output at tt and the outputs leave reset at vcmo.
22. **The OTA benches' operating point differed from the clocked transient by 36 mV** (tt).
    Cause: the DC loops held each integrating capacitor at vcm - vcmi, but in the clocked filter
    the virtual grounds' common mode sits about 30 mV below vcmi, where the switches' charge
    leaves it. Fix: the DC loops take each capacitor's voltage from the transient at the same
    phase; 2 to 3 mV at tt.
23. **The same check then failed by 24 mV at ss_cold, 7 to 11 mV at tt and ff_cold** after a
    change of the CMFB. Cause: the transient was read 9 periods out of reset, while the output
    common mode was still settling from the reset (23 mV at 0.5 us, 3 mV at 1.2 us, 0.1 mV at
    2 us, tt); and vcmo sits about 14 mV lower in the clocked filter than in a frozen solve,
    because every bootstrapped switch on vcmo draws its capacitor's charge from it each period
    (123 fF x 0.54 V x 10 MHz, about 0.7 uA a switch). Fix: the transient runs 2 us and is read
    16 periods out of reset, and the bisection holds the output common mode to vcm as the
    transient has it; 1.4 mV at tt, 2.1 at ss_cold, 1.8 at ff_cold.
24. **The CMFB's refresh capacitors were small against their switches' charge** (45 fF, 2 um
    bootstrapped switches). Their injected charge sets a static output common-mode error of
    Dq/C_S. Fix: C_S 98 fF, output-side switches 0.5 um (tgate_bs now takes its main widths as
    instance parameters).
25. **The first solve of the whole filter failed** (gmin and source stepping, then a failed
    transient start). Cause: switched-capacitor nodes that float at DC, and a DC loop source that
    followed vcmi itself, through which the solver found a state with vcmi below ground. Fix:
    rshunt 1e12 in the sign-off options, and the DC loops' sources set from solved values.
26. **The OTA benches' transient stalled at its first step** (ss_hot, ff_cold, a mismatch
    sample). Cause: the 1 TH inductors of the DC loops, left in the circuit through the transient.
    Fix: the DC-only paths are resistors that are open in the transient (1e15 Ohm), closed in the
    frozen solves (1 Ohm), open in AC and noise (ngspice's ac= value) and noiseless.
27. **The settle bench stopped the clock before the sample it was to settle.** Cause: phase 1 was
    gated off at 3.000 us, before the phase-1 pulse of the step's period. Fix: gated at 3.049 us.

## Second round: the benches on the clocked circuit

28. **The OTA benches judged a circuit whose switches were off.** A DC solve holds no bootstrap
    charge, so every tgate_bs sat unboosted in the frozen states (12.5 to 28 kOhm). Fix: each
    bootstrapped gate, and vcmi, vcmo and vcmc, is held at its clocked level through a path open
    in the transient, in AC and in noise (benches/probes.spice); opcheck prints each conducting
    switch's frozen against clocked on-resistance (579 against 559 Ohm at tt in the first run,
    ron_frozen_err_pct 3.5; then under 0.2 % once the references were held too). With the old
    boosters the main loop's crossover fell to 67 MHz (phase 2) and 125 MHz (phase 1) at tt and
    booster_above_loop rose from 0.74 to 1.27.
29. **The first cmc servo of the frozen states ran away** (outputs 523 mV off, cmc at 43 V).
    Cause: a linear servo of gain 100 on the output common mode found a second solution with
    the outputs high. Fix: gain 10, clamped to the rails, centred on the clocked cmc; the frozen
    state then lies 0.08 mV from the clocked one at tt (it replaces a 20-step bisection: 1 solve).
30. **Three of 30 mismatch samples at ss_cold gave no figure with the first cut's boosters**
    (servo method, 27 samples from 70.2 to 84.4 dB). Samples 3 and 29 solved to a state 31.8 and
    5.2 mV from the clocked one, a 62 mV differential shift of integrator 1 (a dead-booster
    solution of the old booster_n, whose bias came from its own input); sample 28's first solve
    stopped on 'timestep too small'. Answered by the rebuilt boosters (see the runs in the README).
31. **ota_noise lost its nodes.** The probes' .save lines for the bootstrapped gates left the
    noise run with only those vectors. Fix: `.save all` in that deck.
32. **Reset dragged vcmo by 0.16 to 0.31 V** (vcm 0.83 V at tt, 0.82 at ss_cold, 0.97 at ff_cold
    in a held reset; 0.92 V during the ss_cold start-up, where booster_p's outputs fell to 43 mV).
    Cause: the outputs were tied to vcmo, and the OTAs' common-mode current error (the sinks'
    replica against the PMOS sources, 4 to 8 % of the branch current over the corners) flowed
    through vcmo's 6.75 kOhm divider; a 7 % larger vcmc replica swung it to -0.03 to -0.12 V
    (about 36 mV for each % of error). Fix: in reset each OTA's outputs are shorted together on
    alternate phases and the CMFB, no longer preset, holds their common mode at vcmo: 4.1 mV
    (ss_cold) and 2.8 mV (ss_hot) from vcm one period after release (startup's lv_cm1_mv).
33. **The clocked transient then started from a meaningless reset.** With the outputs shorted
    their common mode has no DC path, and the first solve put them at 1.09 V at tt; the CMFB
    had not pulled them down 2.5 periods later, where the reset state is read, and the boost
    loops of booster_p read |T| = 1e-5. Fix: for the first solve and 100 ns a bench current into
    cmc holds that common mode at vcm (benches/start.spice and probes.spice); its source's DC
    value is 0, so it is absent from the frozen solves, AC and noise.
34. **vcmi settled at 8.9 us at ss_hot** (t_ready 8.9 us of 10). Cause: the switched
    capacitors draw their charge from vcmi every period, a large share of its 9.5 uA bias. Fix:
    three times the current in the vcmi replica at the same density and drop (28.5 uA, rhigh
    1.5 um wide): 4.1 us at ss_cold and 4.3 us at ss_hot with the reset of 32.
35. **The rail check of the start-up bench caught the first cut's booster_n dead** (sink drains
    at -5.8 mV from ground after the supply was valid at ss_hot). The rebuilt booster_n holds them
    up 0.2 us after the ramp ends (14 mV at 1.0 us, 174 mV at 1.2 us), so the check starts at
    1.4 us, four periods after the supply is valid, the earliest that en may rise.

36. **OTA noise at ss_hot 15.5 nV/rtHz on the extracted core** (limit 15; 15.3 on the schematic),
    the boosters about 28 % of the output noise power there. The boosters' noise reaches the
    output through the rail device's output conductance, which is large at its knee. Attempts,
    each moving both set points further from their rails (ota_noise and ota_dc at ss_hot,
    extracted unless said):
    - 1: about 20 mV further (vbcn's wide device 280u to 450u, vbcp's diode 1.52u to 0.95u):
      14.72 (schematic), 14.92 (extracted), gain 83.4 dB, gain_swing_db 65.5 dB; in the CI run
      14.62 at ss_hot and met at every corner, but the crossing at ff, 85 C, 1.08 V lost its
      gain: 72.1 dB (limit 75; 77.3 with the first setting).
    - 2: about 40 mV further (700u, 0.6u): 14.82, but the gain at ss_hot fell to 72.8 dB
      (gain_swing_db 31 dB): the cascodes leave saturation. Rejected.
    - 3: about 10 mV further (350u, 1.2u): 14.78 at ss_hot, and 75.6 dB at ff, 85 C, 1.08 V:
      kept. The row holds with 1.5 % to spare at its worst corner.
37. **The boosters' UGF fell under integrator 1's crossover in hold on the extracted core**
    (booster_above_loop 0.84 at tt). Cause: the drawn core's wiring on the cascode gates and the
    booster nodes (about 120 fF on each folding node, 42 to 47 fF on the booster pins) took the
    boosters from 157 to 186 MHz (schematic) to 105 to 125 MHz, under the 126 MHz crossover of
    integrator 1 in hold. Fix: the hold-phase load from 0.8 pF to 1.4 pF (1.06 at ss_hot, 1.08
    at tt), then 2 pF: 1.14 to 1.39 at the four corners.
38. **Whole-filter transients ran about three times slower on the extracted core.** Cause: Magic
    extracts each finger as a device: 284 MOS in the OTA against 73 in the schematic. Fix:
    layout/merge_fingers.py merges parallel fingers (same nets, length and finger width) into one
    device with their summed width and junctions, 280 fingers into 69 devices, every capacitor
    kept; ota_dc at ss_cold gives 91.508 dB merged against 91.507 unmerged, in 1.0 against 1.9
    CPU minutes.
39. **The cascode pole could not be measured in reset** (ota_loop at tt: booster_p's 'meas fp'
    found no fall). Cause: the reset state read from a transient whose outputs' common mode had
    not settled (see 33), where booster_p's loop was dead. Fixed with 33.

## Second round: booster_n and the core's currents (block runs and OTA benches)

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

## Second round: booster_p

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
7. **booster_p 19.7 % of OTA 1's output noise power at tt** (ota_noise 18.2 nV/rtHz with the
   booster_n branch's booster; booster_n 41.5 %, PMOS sources 19.0 %). Cause: at 1 MHz the
   level-shift bypass (0.8 pF) is open, so the input is degenerated by the replica: each current
   source at the fold is referred to the input as i (1/gm_in + 1/gm_r), four times i/gm_in with
   the replica at a third of the input's current, and the sink under ls as i/gm_r; the fold
   node's conductance (PMOS source near its knee plus the pair, about 115 uS) then turns that
   voltage into output current with a gain above one. Fix: replica current equal to the input's
   (8.5 uA each, same 20 uA), the common gate's bias diode filtered by a MOS capacitor: the
   booster's output noise in the block bench fell from 57 % to 36 % of one PMOS source's (power
   ratio 0.33 to 0.13). Costs UGF: 186 to 159 MHz at tt, 128 MHz at ss_hot (block bench).
   In the filter (ota_noise, OTA 1): 17.1 nV/rtHz at tt with booster_p at 9.1 %, 20.4 nV/rtHz
   at ss_hot with booster_p at 11.7 %. Then the input and replica at half the density (16u/0.5u
   each, gm/id up): block-bench output noise power of the booster 0.09 of a PMOS source's, UGF
   170 MHz at tt; in the filter 16.9 nV/rtHz at tt (booster_p 6.7 %), 20.1 at ss_hot (8.7 %).
   Not "almost nothing" yet: what is left is the fold-side source and the sink under ls, still
   referred through the degenerated input, and the fold node's conductance near the knee.
8. **The OTA benches' operating-point check failed at tt (5.48 mV, limit 5 mV)** with this
   booster and the booster_n branch's. The difference is common mode on every pin of both OTAs
   (4.1 mV on OTA 1, 5.5 mV on OTA 2), with cmc equal to the clocked run's within 0.06 mV; 30
   halvings in place of 20 gave the same 5.48 mV, so it is not the bisection's resolution but
   the clocked output common mode sitting off vcm. At 1.08 V: 4.2 mV at tt, 3.2 mV at ss_hot.
   Not fixed here (the bench is not this block's); the figures below were taken with the limit
   raised to 10 mV in a scratch copy.

## Second round: filter_ac and settle

1. **filter_ac read its own step.** The ideal filter of the netlist's counts, read with the old
   windows, printed 0.12 mV of offset and -0.012 dB of DC gain. Cause: the tone window opened
   3.5 us after the DC step, and the pole pair (radius 0.803 a period, tau 0.46 us) leaves about
   1e-4 of a 0.3 V step there; its tail went into the fit's DC term (the offset) and from there
   into the DC gain. Fix: the offset in a window of its own before any input; the DC level and
   the tones start together, at phases that put the ideal filter's steady state at rest at the
   start, so the ideal has no free response at all. The ideal now reads back within 3e-6 dB.
2. **A start without those phases is slow to clear.** For a filter with coefficients 0.05 to
   0.2 % off the ideal (as a circuit is), tones started at zero phase on a 0.1 V DC level read
   0.26 dB off in a 2 us fit window opened 1 us after the start, and still 0.004 dB off after
   3 us. With the solved phases the same filter reads within 0.001 dB after 1 us: the bench
   waits 1 us and fits 2 us (4.76 us in all, against 9.5).
3. **A zero-transient start was impossible at the old levels.** With 0.2 V of DC and two
   0.1 V tones the steady state cannot pass through rest: the tones move y by at most 0.17 V
   against the DC level's 0.2 V. Fix: 0.1 V of DC with the two 0.1 V tones.
4. **An offset window 0.4 to 1.0 us after reset reads 75 % of an offset.** An offset builds up
   from reset through the filter's own step response (reset holds both outputs at vcmo). Fix:
   the window is 0.8 to 1.4 us after reset, where it reads 99 %.
5. **settle's single step was not the worst period.** The full-scale step's own period settles
   in 24.1 ns at tt; a period with v1 near its peak, pulled by integrator 2's sampling
   capacitor (about 0.2 V of disturbance against 0.16 V), takes 28.7 ns (36.8 at ss_hot,
   where the old bench read 32.0). Fix: every period of
   a step sequence that reaches both of v1's peaks (-0.39 and +0.42 V) is judged, against an
   absolute band (0.1 % of v1's full-scale step, 0.16 V) and the end-of-phase value.
6. **A relative band cannot judge a period with no step.** Near v1's peak the per-period step
   falls to a few mV, and a band relative to it would shrink to microvolts. Fix: the band is
   relative to v1's full-scale step (--step-fs), as the old bench's 0.16 V step gave it.
7. **A known answer built with the jump at the edge sample moved the disturbance estimate.**
   In the reordered settle case, v1 at the edge instant still held the previous period's value,
   0.42 V from the final, and the residual estimate took it as the disturbance. Fix: the
   disturbance is read strictly after the edge.
8. **The settle cases were 2.6 MB each** at a 0.1 ns grid over 14 columns. Fix: a 0.2 ns grid
   only in the judged phases, 5 ns elsewhere: 136 kB each.

## The drawn core

| failure | cause | fix |
|---|---|---|
| `magic::gencell` placed nothing in batch mode ("Box tool must be present") | with `-dnull` the box tool is not active until asked for | `tool box` and a `box` before the first `gencell` |
| every S/D terminal of a device read at one place | `findlabel` leaves the box where it was when a label is missing (nf = 1 devices label D and S, not D0 and S1) | the box is set to a sentinel before each `findlabel` and a missing label is caught |
| LVS: the resistors' heads open (16 unmatched nets, each rhigh end) | a gencell's `FIXED_BBOX` lies 0.46 um inside the rhigh cell's shapes, and `getcell` places by it, so pins read from the shapes were 0.46 um off | each cell is placed by its fixed box; pins are read from the shapes' corner and offset by the difference |
| Rhi.d, 600 hits (SalBlock to Cont) | fix_gds.py first put nSD and EXTBlock over the whole pSD of the rhigh cell, which covers the guard ring's contacts too | nSD and EXTBlock over the resistor's poly and heads only, grown by 0.18 um, as the kit's PCell draws them |
| M2.d, M3.d, M4.d (least area 0.144 um2), M1.d | 0.3 x 0.3 um via pads at the ends of stacks (gate taps, capacitor plates) hold 0.09 um2 | via pads 0.3 x 0.5 um, along the line they end; 0.3 x 0.3 only where both metals are long lines (track crossings) |
| M1.d on the 0.15 to 0.5 um fingers | the generator's source and drain pads on a narrow finger are 0.3 x 0.21 um | each such pad is extended 0.4 um away from the gate row |
| M1.b between gate bar and S/D pads (0.165 um) | the gate bar carried out to the tap was drawn 0.21 um wide at the contacts' centre, over the pads of a narrow finger | a 0.16 um bar set 0.05 um off the contacts, away from the pads |
| M2.b, 0.205 um, between the pair block and the tail | the pair block's width left out one gap, so its last gate drop ran 0.9 um from the tail's first column | the block's width counts four gaps |
| M3.b between adjacent tracks | 0.5 um tall via pads on 0.7 um track pitch | 0.3 x 0.3 pads at track crossings |
| NW.e at the vdd tie's ends, then Cnt.c | the n tie ran to the nwell's edge; shortened by 0.6 um, Magic set its contact array 0.04 um from the active's end | the tie runs the full row and the nwell extends 0.6 um past it |
| Cnt.c and Cnt.g2 by the thousand | 0.5 um wide tie strips: Magic then draws two rows of contacts that do not fit | 0.4 um strips |
| LU.b 19.33 um (limit 20) at the input pair's upper row | the pair's two rows stand 18 um over the only substrate tie | a substrate tie between the pair's rows (LU.b now 11.2 um) |
| LVS fails: "the schematic holds ideal elements, which can't be drawn: XCwfp, XCwfn, XCwop, XCwon, XCwt" | cells/ota.spice still holds its estimated wire loads (cparasitic) | for the cells' owner: drop them from cells/ota.spice now that the core is drawn; with them removed (checked on a copy) LVS passes, 59 devices and 19 ports |

| failure | cause | fix |
|---|---|---|
| "xbp2_Mclh s: no free metal4 column" | a metal4 column was kept 0.75 um from every other; booster_p's 2-finger L = 0.2 um device has its columns 0.58 um apart | columns kept 0.55 um apart (0.3 um pads, 0.21 um metal4 space) |
| LVS: booster_p's x, ls and dr one net (each side) | the finger widths were Tcl integers, so `$fw/4` gave 0 for the 2 um fingers: the drain and source straps of XMin and XMr lay on one line | finger width kept as a double |
| Cnt.c and Cnt.g2 at the ends of the vss and vdd ties | Magic centres its contact row in a tie strip; for some lengths the end contacts sit 0.06 um from the active's end (0.07 needed) | each tie strip cut to 0.34 n + 0.06 um long, which leaves 0.12 um at each end |
| M2.b (notch) at the rising drain of XMin and XMr | the label's centre lies 5 nm off the column's, so a rise that began above the strap's via pad left a 0.005 um step facing the pad's edge | a rise from a strapped terminal starts inside its via pad |
| spec: ota_core at ss_cold gave no value (AC: "trouble with node iref") | from zero the extracted core's operating point failed at ss_cold (gmin, source stepping and transient start all failed); the schematic solved | the bench starts its outputs at vdd/2 (.nodeset); every corner then solves |
| a failed Magic run left the old GDS in place for the checks | the Makefile did not look at Magic's log | the target is removed first and the make fails unless the log has the script's last line |

## The model and its bench

| failure | cause | fix |
|---|---|---|
| the model bench's first whole-filter run stopped at once ("unknown subckt: xdut.xcore.xbias ... bias"), and ngspice still exited 0 | with `cell = "ota"` signoff's netlist for a command bench holds the OTA alone | `cell` lists every leaf; the bench fails on any error line in ngspice's output, not only on its exit code |
| the 250 kHz fit on 21 output samples read 0.03 dB off for a filter 0.5 % off its coefficients (a check on the model alone) | the fit's natural modes were the ideal filter's, and the free response of a filter with other poles leaked into the tone | the fit also takes the modes' derivatives in r and theta; the error is then under 0.001 dB, but a -80 dBc third harmonic that the model lacked would bias it by about 0.02 dB |
| the first SFDR figures (82 to 84 dB, 4096 samples) were the noise floor's largest bin, not a harmonic (-105 dBc without noise) | kT/C and OTA noise in 2048 bins | records of 16384 samples, and the largest harmonic printed on its own (hd_dbc) |
| the slew rate read from the full-scale transfer (221 V/us at tt) is not slewing | the OTA does not slew on a 0.16 V transfer: the output jumps about 0.11 V within 1 ns as the capacitors share charge, then settles with one pole | printed as the steepest slope seen; slew x tau (0.86 V) lies above every step, so the model settles exponentially throughout, as the circuit does |

## Control logic

| failure | cause | fix |
|---|---|---|
| flow: PDN-0185, "insufficient width (52.92 um) to add straps on layer TopMetal2" | the stock grid's top-metal straps (pitch 75.6 um, offset 13.6 um) need a core wider than a few dozen cells fill at any utilisation | die and core set by hand: an 80 x 80 um core |
| reset test: every sample counted as an unknown output, with run and ready both 0 | Icarus 13's $isunknown on a concatenation of two wires returns 1 for 2'b00 | the test is the reduction XOR compared with 1'bx |
| ctrl_tr: the threshold measures found nothing ("vector vdd is not available") | the deck saves only the nodes it reads; v(vdd) was not among them | half the supply comes in as a .csparam |
| ctrl_tr at ss_hot, looser runs to save time (reltol 1e-2; 2e-3 with vntol 10 uV; 1e-3 with trtol 30): ready never rose, and with trtol 30 run rose 17 periods late | too loose a truncation error for the flops' switching (not looked into further) | the configuration's reltol 1e-4 |
| ctrl_tr, "timestep too small": at ss_hot with reltol 1e-3 and a 50 or 100 ns largest step; at ff_cold with reltol 1e-3 at en's 0.5 ns fall (node clk), then with 2 ns en edges at a clock edge at 7.85 us, also with a 10 ns largest step or 20 fF on clk | not found; at the configuration's reltol 1e-4 gear still stopped at ff_cold (clock edge at 5.15 us, node clk; with 50 fF on clk and en, at 2.45 us) and trapezoidal at ss_hot (4.65 us; 5.35 us without rshunt); at reltol 1e-3, itl4 100, gmin 1e-10 (which also gave ready on edge 49 at ff_cold) and a 0.1 ns print step did not help at ff_cold; without rshunt gear at reltol 1e-4 ran through at ff_cold | reltol 1e-4, a 20 ns largest step, en's edges 2 ns; gear at ss_hot, trapezoidal at ff_cold (the deck's trap=1); about 3 CPU-minutes a corner |

## Plain OTA (make plain) and the datasheet's plots

| failure | cause | fix |
|---|---|---|
| a diode alone could not set the NMOS cascode gate: 0.51 V at the narrowest 0.3/0.3 um device and 4.8 uA, 0.56 V needed | the diode runs at too high a density for a Vgs one knee above the cascode's | a cascode replica at the cascode's density as the diode, its source on a device in triode under the same gate (its width sets the source level) |
| the plain OTA's sink drains at 0.21 V, not vbcn's 0.18 V (tt, 1.08 V) | the cascodes run at Vds 0.33 V, the diode replica at Vds = Vgs; DIBL at l = 0.3 um puts the cascodes' sources 28 mV above the replica's | the triode device 0.76 um wide in place of 0.6: replica source 0.155 V, sink drains 0.184 V |
| plain settle: "no such vector xdut.nb1p" at every corner | the booster pins were left unconnected inside ota_plain, and ngspice drops a net that no device touches; settle saves the boosters' outputs | a replica branch on each booster output pin, in place of its booster, which the top joins to the cascode gate as for ota |
| signoff sim of benches/response.sp: "no line 'name = number' was printed", with exit 0 | the deck only wrote its record | it prints the output's peak-to-peak (vout_pp_v); doc/plots.py fails a run whose output holds that message |
| plain OTA: integrator 1 to 0.1 % in 35.5 ns at tt against the boosted 26.8, with a tail near 1e-3 of the step from 20 to 40 ns | the cascodes' gate charge in a full-scale transfer moved each replica line (0.6 pF) by 2.9 mV (settle's exc_nb1p_mv), which recovers through the replica's 1/gm | 2.4 pF a line: 0.8 mV, 29.0 ns |

## The top with its logic

1. **The routed ctrl more than doubled the cost of a whole-filter run** (startup, 2.5 us at tt:
   231 CPU-s against 91 s for the analog part alone, at nearly the same 9,400 time points).
   Cause: ngspice evaluates every device at every iteration, and the first cut's ctrl (two binary
   counters, 14 registers) held 686 transistors, more than the analog part's devices. Fix: one
   7-bit LFSR count with run and ready set on two of its states (11 registers, about 490
   transistors: 199 s for the same run); filter_ac, settle and the model's tone run at reltol
   1e-3 (filter_ac at tt on the analog part alone: figures within 0.0014 dB and 0.011 mV of
   reltol 1e-4, in 3.4 against 6.1 minutes); the OTA benches' clocked transient and settle with
   the solver's step held to 0.5 ns (records unchanged; ota_dc at tt identical to 0.003 dB,
   settle 0.15 ns shorter) .
2. **A 2 ns largest step in startup stopped with 'timestep too small' at node phi1** (tt, 5.45
   us). Fix: none; startup keeps its 0.5 ns step.
3. **startup at ff_cold stopped with 'timestep too small'** at a clock edge, at a net of ctrl
   (5.10 us, xctrl.n03), with the routed ctrl in the top. The same happened to ctrl alone
   (benches/ctrl_tr.sp, gear, at 6.75 us, node clk). Tried on the whole top at ff_cold: 3 fF on
   every ctrl net (stopped at 1.70 us, node voutp), that with rshunt off (2.15 us, phi1), rshunt
   off alone (7.70 us, xctrl.n03), trapezoidal (6.40 us, phi1); on ctrl alone: gmin 1e-15 (1.35
   us), rshunt off (4.40 us), abstol 1e-10 (0.52 us), cshunt 0.1 fF (3.00 us); gear of first
   order ran through on ctrl alone but stopped on the whole top (6.70 us, xctrl.n03), as did
   rshunt off at reltol 1e-4 (9.15 us, phi1). Ran through on ctrl alone: rshunt 1 GOhm (which would load the OTAs' outputs, so not used) and cshunt 1 fF (run on
   edge 18.004, ready on edge 82.004). Fix: the benches that hold the logic (filter_ac, startup,
   power) add 1 fF from every node to ground (.options cshunt=1e-15).

## CI cost

1. **One period out of reset in the OTA benches' clocked transient** (0.4 us in place of 0.7:
   en at 0.2 us, the frozen states 1.5 periods after the reset in place of 3.5) moved ota_dc at
   tt, 1.08 V, 85 C by 0.18 dB (81.44 against 81.26) and gain_swing_db by 1.8 dB. Cause: the
   integrators and the CMFB have not reached the state of three periods out of reset. Fix: the
   same three periods out of reset after two periods of reset in place of three (0.6 us): 81.31
   and 91.97 dB against 81.26 and 91.95, noise 9.411 and 15.002 nV/rtHz against 9.408 and 15.001,
   ota_loop at tt as in the README's run, 15 % less time.
2. **d_cosim: run never rose in the pin-order test on the RTL.** Cause: benches/ctrl_io.v had no
   timescale, so Icarus took 1 s units and every event fell at one instant; and the RTL's
   registers stay unknown until en falls, which en low from t = 0 is not. Fix: `timescale 1ns/10ps
   in ctrl_io.v; the test drops en once. The routed netlist, on the kit's cell models, clears its
   registers while en is low.
3. **startup at ff_cold stopped with 'timestep too small' at node phi1** (4.05 us, a falling
   phi1 edge, during the ready count) once the stock flow had placed and routed the 32-period
   count; the 64-period netlist ran through with 1 fF from every node. Cause: not found; as
   before, the routed cells at ff_cold. Tried, each ran through (t_ready_us 3.395 as before,
   10.5 CPU-minutes): 2 fF from every node; 20 fF of wire on phi1 in the top. Fix: startup adds
   2 fF from every node (cshunt), a bench change only.
4. **filter_ac with ctrl in Icarus took 8.2 CPU-minutes at tt, not the half of 10.95 expected.**
   Cause: ngspice sets trtol to 1 in a deck that holds XSPICE devices ('Reducing trtol to 1 for
   xspice 'A' devices'), seven times tighter a truncation error than the other benches run at.
   Fix: `set xtrtol = 7` before the transient: 5.2 CPU-minutes, figures within 0.0004 dB and
   0.0013 mV of the transistor ctrl's run.
5. **The OTA benches' clocked transient at reltol 3e-3 stopped with 'timestep too small'** in
   both mismatch samples tried at ss_cold (at 598 ns, node phi2, and 549 ns, node phi1, clock
   edges), though the nominal runs had moved by 0.03 dB at most for 15 % less time. Fix: none;
   reltol stays 1e-3 (both samples ran through, 91.41 and 90.83 dB).
6. **ota_loop at 10 points a decade in place of 20 saved 2 %** (336 against 344 CPU-s at tt, one
   run each on the loaded machine; pm_main_deg 92.60 against 92.66, pm_boost_deg 49.387 both,
   boost_ugf_ratio 1.366 against 1.370). Cause: an AC point costs little (an `ac` of one point
   took 4.9 s, of 147 points 5.5 s); each `ac` solves the frozen operating point again, and that
   solve fails its direct Newton iterations and converges by dynamic gmin stepping, about 4.3 s
   and 1,100 Newton iterations at tt. ota_loop makes 76 such solves (72 sweeps, three `op`, the
   transient's), about 90 % of its time; ota_dc makes five (the four after its transient:
   4,344 of 11,924 Newton iterations at tt, 85 C).
   Fix: none; 20 points a decade kept. The lever left is that solve, not the sweeps.
7. **option noopiter in the OTA benches** (no direct Newton iterations before gmin stepping):
   ota_dc at tt, 85 C, 1.08 V 40.7 against 45.2 CPU-s with the same figures, ota_loop at tt 335.5
   against 343.6 (with gminfactor 100 as well, 333.0). But in ngspice 45 noopiter skipped gmin
   stepping too: in ota_loop's first frozen state an `op` went to source stepping, which failed,
   then to a transient operating point, which stopped with 'timestep too small', and ngspice
   went on ('The operating point could not be simulated successfully') with values 2e-10 V from
   the previous solve. A failed solve that the bench does not see. Fix: not used.
8. **KLU in place of Sparse in ota_loop** (`.options klu`): the transient's operating point
   failed ('timestep too small'), and every measurement after it. Fix: none; Sparse kept. With
   itl1 = 1000 the direct Newton iterations still failed and gmin stepping followed (4.4 s for
   the op against 2.7 s at itl1 = 100, the same solution). gminfactor 100 or 3 in place of 10:
   1,339 and 1,213 Newton iterations for the op against 1,215, the same solution.
9. **The OTA benches' clocked transient with the solver's step held to 1 ns in place of 0.5 ns**
   saved time and kept the figures of ota_dc and ota_noise: ota_dc at tt, 85 C, 1.08 V (commit
   5befb12's deck, the same run folder) 10,484 Newton iterations against 11,924 (1,771 time points
   against 2,304), 41.5 against 45.2 CPU-s, gain_db 81.30985 against 81.30962, op_diff_mv 0.173
   against 0.174; at ss_cold 91.52044 dB at -40 C both ways, 84.891 at 85 C, samples 1 and 2
   91.411 and 90.834 dB (91.41 and 90.83 before), both through; ota_noise at tt, 85 C 15.0015
   against 15.0016 nV/rtHz, 40.2 against 48.3 CPU-s. But ota_loop at tt failed: in state 0
   (reset) the frozen operating point did not solve (dynamic and true gmin stepping, source
   stepping and the transient operating point all failed), and the bench went on with no frozen
   values, printed op_diff_mv = 0 and passed its 5 mV check. Cause: the frozen state's solve is
   sensitive to the clocked levels it is held at, which moved with the step. Fix: the step stays
   0.5 ns; opcheck.spice now fails the bench when a frozen state leaves fewer pin differences than
   pins (the failed solve above now stops the run with an error).

## Margins

OTA figures are `signoff sim` runs of one bench at one corner on the extracted core unless
marked schematic; "ff 85 C" is ff_cold at 85 C and 1.08 V, the crossing that the locked gain and
noise rows now run. The frozen-state sweeps of the output level are ota_dc's deck with the swing
sources stepped from -0.2 to +0.2 V a side and every device's operating point printed.

1. **Gain at vcm +- 0.2 V a side 58.8 dB at ff 85 C** (DC gain 75.6). Cause, from the sweep
   (schematic): at either end one half has its PMOS cascode 88 mV under its Vdsat (output at
   0.73 V, folding node at 0.82 V) and the other its NMOS cascode 47 mV under, so each half's
   output resistance rests on its booster alone, and booster_p's loop gain there was 27 dB at
   rest and 23 dB at the end (43 dB at ss_hot): its lower range clamp, an NMOS follower 4u/0.13u
   from ls, conducted 89 nA at rest (gm 2.1 uS, four times the booster's output conductance).
   With ideal 60 dB boosters the same core gives 98.9 and 90.4 dB. Fix: the clamp 0.3 um wide
   (3.5 nA): 83.5 and 72.9 dB (schematic). No current.
2. **booster_p's set point tracked process the wrong way.** vdd - vbcp was 0.236, 0.251 and
   0.267 V at ss, tt and ff 85 C, while the PMOS source's knee (the Vds where its gds is twice
   its value at 0.5 V) is 0.308 V at all three: the set point's diode at L = 4 um against a
   source at L = 1 um, whose thresholds part over process. Fix: the diode at L = 1 um (0.58u in
   two fingers at 5 uA, 2.5 uA more in bias): 0.240, 0.239, 0.234 V at 85 C and 0.182, 0.183,
   0.180 V at -40 C; the folding node 33 mV higher at ff 85 C.
3. **booster_n's fold sink in triode at ff 85 C** (26 mV under its Vdsat, the fold node at
   0.22 V; gain 40 dB). Fix: the common gate's bias diode XMnd 2 um wide (fold node 0.27 V):
   42 dB. Tried: 1 um (fold node 0.33 V): the common gate and the input came within 30 mV of
   triode; not kept.
4. **booster_p's gain, attempts that failed** (schematic, ff 85 C):
   - input and replica at L = 1 um (32 um): ls rose 33 mV (the threshold falls with L) and the
     input's Vds fell to 0.20 V: 41.6 against 43.0 dB; not kept.
   - the common gate's bias lowered (XMdc 0.15 to 0.25 um wide) to give the input more Vds: the
     input's Vds fell instead (x is its drain); at 0.15 um vcg fell 146 mV (narrow-width shift)
     and the input went into triode; not kept.
   - the load at L = 12 um (2.66 um): +0.5 dB at ff 85 C, but the load mirrors an L = 1 um diode
     and carried 20 % more at ss_hot than at ff; back at L = 6 um.
   - the replica at twice the input's current with its sink at 4.8 um: the replica ran 11 % above
     the input's density and the folding node sat 17 mV low: gain at the swing's ends -1.3 dB.
     Fix: the sink at 4.46 um (equal densities).
5. **Noise target 13.5 nV/rtHz not met** (locked row 15; before: 15.33 at ff 85 C, 14.78 at
   ss_hot, extracted). The boosters carried 21 % of the output noise power at ff 85 C, booster_p's
   fold-side PMOS source (10 uA, gm/Id about 10, no headroom to degenerate) 5.4 % alone, since
   at 1 MHz the level-shift bypass is open and the input is referred through gm_in gm_r /
   (gm_in + gm_r). Attempts:
   - 1: booster_n's replica at 1.5 times its input (18 uA) and booster_p's as before, both within
     their 20 uA: 14.52 at ss_hot and 15.36 at ff 85 C (schematic), over the locked row at
     ff 85 C once item 2 raised the folding node there (booster_p 12.7 %).
   - 2: with booster_p's replica at twice its input (booster_p 30 uA with item 6): 14.09 at
     ss_hot, 14.80 at ff 85 C (extracted, 4d177d8); kept, for the locked row. booster_p is over
     the 20 uA of its budget and the OTA about 0.6 mA against 0.55 mA.
   - 3: booster_n's replica at twice its input as well (21 uA): 14.04 at ss_hot (schematic),
     0.3 % of the noise power for 3 uA a booster; not kept.
   Where it stands: the core alone (pair, PMOS sources, sinks) is 80 % of the noise power at
   ff 85 C, 13.3 nV/rtHz; 13.5 there needs core current or area (the PMOS sources' flicker is
   22 % of their noise at 1 MHz).
6. **Boost-loop margin 45 to 47 deg on the extracted core** (46.9 at ss_cold, 45.5 at ff_cold
   with booster_p's common gate at 2.4 uA; 56 and 54 on the schematic). Cause: the common gate's
   pole at x (35 fF of wiring of about 70 fF) near the booster's unity-gain frequency, and
   booster_p's pmos devices drawn beside booster_n's, away from its nmos devices. Fix: booster_p's
   pmos devices over its nmos devices (x 10 % less wiring): 49.9 and 48.5 deg; then 3 uA in the
   common gate and the load: 52.5 and 50.2 deg. Tried: 3.2 uA: the gain at vcm +- 0.2 V fell to
   74.9 dB at ss_hot; 2.8 uA: 49.6 deg at ff_cold.
7. **The core's own bench gave no figure at tt and ff, -40 C** (first solve: gmin and source
   stepping, then the transient start, failed) with booster_p's replica doubled. Fix: ota_core
   sets the cascode gates near their rest levels (.nodeset), as it already did the outputs.
8. **Not fixed: booster_p's set point moved further from its line** (settle's spe_p1n_mv, -33.0 mV
   at ss_cold and -21.2 at ss_hot, against -22.9 and -10.1 before; limit of the plan 20 mV).
   Cause: with the replica at twice the input and 3 uA in the common gate, the input's current
   (the fold-side PMOS source less the NMOS load) is a smaller difference of two mirror types
   and moves more over process, and the replica's share of the sink moves with it. Not trimmed:
   a narrower sink moves ff the other way and raises the noise there, where the locked row has
   1 % to spare. Open on signoff/pending (booster_p_setpoint).

## Datasheet benches and crossings

1. **make crossings had benches for three of its rows only** (ota_dc, switch_ron, power, copied
   into signoff/crossings.toml.in). Fix: the file holds only the scratch corners, and the target
   appends signoff/ariboost.toml's cells and benches (its include of the locked limits and its
   faults left out), so every bench runs at the crossings with the post lines CI uses; BENCHES
   picks a subset.
2. **supply_rej at 100 kHz took 16 minutes a run at tt** (12.4 us of the analog part at reltol
   1e-4, the machine shared), so the nominal run and the mismatch samples would have held about
   1.6 hours. Fix: the sine at 250 kHz, still in the passband, fitted over one of its periods (40
   clock periods): 6.4 us a run. The 100 kHz run is kept in the datasheet as the nominal figure
   at that frequency.
3. **kick_fit read a 28 ns recovery from the end of phase 2** (settle at ss_hot), where the kick
   comes only at phi1's rising edge, 5.5 ns later plus the clock driver's delay. Fix: judged from
   phi1's edge (--t-hold 0.5e-9 in the next period).
4. **kick_fit's first window (from 0.85 us) needed v1 at 0.795 us**, before settle's record
   starts (0.8 us): every run would have failed. Found by its test. Fix: the window from 0.9 us.
5. **overload_fit first took a watched node's level as its mean over the whole reference
   window**, which holds the start from reset; a node still settling there read as drift after
   the overload. Found by its test. Fix: the mean over the last 10 periods before the overload.
6. **reenable_fit failed the reset with 10.8 mV on v1d** (tt): it judged every point while en
   was low, and in reset each phase edge kicks v1d and vod by a few mV for about 5 ns (the
   output-shorting switches' charge), gone to 1 uV by the phase's end. Fix: the reset judged at
   the end of phase 2, where the next stage samples; the post rerun on the same record.
7. **filter_ac at the crossing ss, -40 C, 1.32 V stopped with 'timestep too small' at node phi1**
   (3.30 us, the whole top with its logic, reltol 1e-3 and 1 fF from every node, as at ff_cold
   before, item 3 of the top with its logic); startup (9.8 us) and power ran through at the same
   crossing. Not fixed: no second setting was tried in this pass, so the crossing has no
   filter_ac figures.

## Every leaf drawn

Layout checks (Magic's scripts under layout/, DRC in the kit's KLayout deck and LVS through
signoff):

| failure | cause | fix |
|---|---|---|
| tgate: M2.b and V2.b, and LVS "the ports a and ck are shorted" | the core's `mos` and `tworow` assume its long devices: at L = 0.13 um the finger pitch is 0.51 um, too tight for a metal2 or metal4 drop on every column, and the gate bar carried out to the right ran over the pmos drop | small-device rows (`sleaf` in layout/lib.tcl): each column its own drop (nmos on metal2, pmos through a via stack on metal4), the gate led out on metal1 to a column 0.56 um past the last diffusion column |
| M2.d on fingers tied to a rail | the generator's 0.2 x 0.44 um metal2 strip is under metal2's least area | a 0.3 x 0.5 um pad on those columns |
| tgate_bs: a to b 6.1 fF | port tracks ran the whole cell, under the bootstrap capacitor | ports reach the left edge only: 2.2 fF |
| clkdrv LVS: W 8 against 10 um | Tcl integer division (10/4) drew 2 um fingers | finger widths as doubles |
| M1.d on the 0.3 um fingers (clkdrv, bias) | the generator's pads under metal1's least area | pads extended away from the gate row |
| bias M1.b, 0.175 um | the G label lies 5 nm off the gate contacts, so the gate bar came near the pads of the 0.29 um pmos | the bar snapped to the contact row |
| bias M2.d at the rppd head | the head's metal2 pad held 0.133 um2 | pad enlarged |
| bias TM1.b notches | the strap joining the decoupling array's top plates stopped short of them | it meets them |
| bias: 80 x 80 um decoupling MIMs | the kit's Magic generator draws 30 um at most | each as nine 26.63 um units in parallel (m = 9), the same capacitance with its edge term (9612.0 against 9612.8 fF) |
| arrays: via stack at the substrate tie | via1 to via4 stacked on one spot lacked metal overlap | a staircase with pads of both metals at each via |
| arrays: Cnt.c at the substrate tie | no p diffusion around the contact | p diffusion painted around it |
| arrays: TV1.d | TopVia1 drawn 1.3 um, so TopMetal1 overlapped it by less than 0.32 um | TopVia1 0.62 um |
| arrays: Magic's MIM.i | via4 within 0.81 um of a MIM's or contact's edge | bottom-plate vias kept clear of the edges |
| arrays: Slt.c (metal wider than 30 um without slits) | the hold loads' TopMetal1 36 um wide | the generator's contact cover at 78 %: 28 um, the MIM still 36.5 um square |
| Magic's own DRC: MIM.e ("MiM cap spacing to unrelated metal6") at every top-plate connection | Magic reports it on a bare kit cap_cmim written to GDS and read back, and on the core (16); the kit's KLayout deck, which signoff runs, passes every cell | not fixed: signoff/pending, magic_drc_mim_e |

Circuit figures the drawing moved:

1. **tgate_bs on the extraction: on-resistance 25 % higher** (558 against 446 Ohm at tt, switch_ron
   on the extracted and the schematic switch). Cause: the gate node's wiring (about 10 fF on g
   and top) against the 9 um bootstrap capacitor left the boosted gate 0.1 V lower (1.494
   against 1.590 V with a at 0.5 V; the extraction without its wiring capacitors gives 1.613).
   Fix: the bootstrap capacitor 11.5 um square, 8 times the drawn gate node as the schematic
   had it against its 15 fF: 472 Ohm extracted.
2. **settle at ss_hot 40.21 ns with every leaf drawn** (limit 40; 34.9 on the schematic leaves).
   Found by removing one group of extracted wiring at a time (settle at tt, 31.3 ns with the
   arrays drawn, 25.5 with their wiring removed): arr2's l5p and l5n (K5's bottom plates, which
   load v1 while integrator 2 samples it in the transfer phase, about 290 fF each) cost 2.6 ns;
   arr1's virtual grounds g1p, g1n (161 fF, 86 of it to the metal5 shield under their tracks)
   and r1p, r1n (82 fF) 2.1 ns; v1, l1, l4 1.1 ns; the drawn switches 0.7 ns at ss_hot, the
   drawn clkdrv 0.34 ns. Cause: a metal4 line for every bottom-plate net under every column,
   each from the bus to its topmost unit, under the plates of other nets and 1 um from the other
   side's line. Fixes, one run each at ss_hot and tt: (a) the two sides' lines at a column's
   edges and 1 um between plates (v1p to v1n 120 to 51 fF): 31.66 to 31.30 ns at tt; (b) the
   bottom plates on metal3 lines in the channels beside their rows, under the shield, to trunks
   at the sides (l5p 282 to 80 fF, v1p 282 to 150 fF): 38.09 ns at ss_hot, 29.74 at tt; (c)
   clkdrv's delay inverters at L = 0.5 um (below).
3. **clkdrv's late phases 0.6 ns later drawn** (ss_hot, 300 fF a line: late rise 2.13 against
   1.53 ns after phi, early lead 1.20 against 0.81 ns). Cause: the wiring on the L = 0.6 um delay
   inverters' nets (4.4 and 7.5 fF). Fix: L = 0.5 um: late rise 1.90 ns, early lead 0.41 ns
   (ff_cold) to 0.99 ns (ss_hot), over the 0.36 ns the schematic had at ff_cold.
4. **The planted copy of tgate_bs without its g label passed the OTA benches** (ota_noise at tt:
   14.245 nV/rtHz at 85 C, gate_lift_mv 419; the fault would have gone uncaught). Cause: signoff's
   extraction names every net after the schematic through the LVS match, so the unlabelled gate
   still extracts as g and the holds land. Fix: the label is kept; the fault
   that leaves a hold on no device is a switch renamed in the netlist while the bench still holds
   its gate (switch_renamed, every OTA bench stops at its clocked record's check). The copy
   without the label stays in doc/design_review.rst (DR-19) and on signoff/pending.
5. **switch_renamed was not counted as caught on main_loop_pm** (the CI run of 490df56: "no item
   of spec:main_loop_pm went from pass to fail", its four runs "gave no value"). Cause: signoff
   counts a run that stops with an error as no value, not as a failed row, and a bench that
   cannot read a held gate must stop rather than print a figure. Fix: the fault is an own test
   (command and says): one ota_dc run at tt, 85 C, which passes on the project and stops with
   "is no bootstrapped gate" on the patched copy.
6. **gain_swing_db at ss, 85 C, 1.08 V fell from 75.9 to 72.5 dB** (ota_dc in the CI run of
   8f5dce8 against that of 2f354ab; the DC gain 85.0 to 84.8 dB). Found by swapping one leaf at a
   time between drawn and schematic (ota_dc at ss_hot, 85 C, each a scratch configuration on the
   tree of 8f5dce8): drawn cmfb, bias, switches or arrays alone each left it at 71.4 to 72.5 dB,
   and with every leaf a schematic it was 70.1 dB (69.7 to 70.1 with the 9 um bootstrap
   capacitors, then the old bias or the old clkdrv put back as well; 70.9 with every leaf drawn
   and 9 um bootstrap capacitors); 75.8 dB came back only with the hold-phase loads as 20 units
   each, as before, in place of one 36.5 um capacitor of the same capacitance (2.204 against
   2.202 pF at wcs). Cause: the clocked record the frozen state copies is 0.6 us long from a DC
   solve, and the output common mode has not settled there: the outputs sit at 0.542 V with
   vcm at 0.529 V with single hold loads, at 0.507 V with vcm at 0.519 V with 20 units (the
   levels printed at the frozen index). The hold load's top plate floats in phase 2, and the
   first solve's floating nodes differ between the two netlists. At +-0.2 V a side the
   cascodes sit at the edge of their headroom, so 35 mV of common mode moves the gain there by
   6 dB. Longer records, two and four more reset periods before the same three periods out of
   reset (scratch copies of ota_dc and opcheck.spice, ss_hot, 85 C): 0.8 us gives 73.8 dB with
   every leaf drawn, 74.9 with every leaf a schematic and 20-unit hold loads, 71.5 with single
   ones; 1.2 us gives 74.8, 73.8 and 72.9. The three still do not meet, and each moves by 1 to
   2 dB with the record: the output common mode is still settling after 1.2 us, and the 75.9 dB
   of the schematic leaves' CI run was one point of that spread, not a settled figure. Not fixed:
   the figure is a margin target (signoff/pending, swing_margin); a start from settled levels
   (the common-mode loop's capacitors at their clocked charge) is the lever, for every OTA bench.
7. **model_agreement rose from 0.005 to 0.036 dB** (limit 0.1; the CI run of 8f5dce8): the
   model bench's transistor tone run reads 0.03 dB more gain at 250 kHz (-0.219 against -0.251
   dB at tt) than filter_ac reads on the same circuit (-0.266 relative to DC, DC +0.014, as with
   the schematic leaves). The model bench at tt on scratch configurations of 8f5dce8's tree: the
   arrays as schematics and every other leaf drawn, 0.003 dB; bias as a schematic, 0.032; every
   leaf a schematic, 0.002 (0.0006 with 20-unit hold loads). So the drawn arrays move it. The
   model bench fits half a period of the 250 kHz tone, 2 us from 0.5 us after a reset that starts
   from a DC solve, where filter_ac fits two tones over 2 us long after its reset; the drawn
   arrays' floating nodes at that first solve, as in item 6, are the suspect. Not confirmed, not
   fixed; the planted fault k6_unit_missing is still caught by 0.35 dB.
8. **The design text claimed the OTA's gain above 75 dB at 1.08 V with the outputs at vcm +- 0.2
   V a side** (README's opening, the datasheet's design and boosted-against-plain sections), where
   gain_swing_db read 72.5 dB at ss, 85 C in the CI run of 8f5dce8 (item 6). Cause: the text
   rested on the locked corners' figures of earlier runs (77.0 dB at ss_hot, DR-2) and was not
   narrowed when the figure fell under 75 dB (58.8 at ff, 85 C before the margins work; 72.5 with
   every leaf drawn). Fix, documents only: above 75 dB at the operating point, below it at full
   swing at 85 C; the boosted-against-plain table's swing rows named as the earlier OTA's; the
   range "73 to 75 dB" of the README and swing_margin withdrawn, since no record length run gives a
   settled figure. The circuit is unchanged and swing_margin stays open.
