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
