# ariboost

ariboost is analog IP for IHP SG13G2: a 500 kHz second-order switched-capacitor low-pass channel
filter for the baseband of a narrowband IoT receiver, clocked at 10 MHz, from 1.08 to 1.32 V and
-40 to 85 C. It is a fully differential low-Q Fleischer-Laker biquad with unity DC gain and a
Butterworth response. Its two OTAs are folded cascodes whose four cascodes are each held by a
gain booster. Each booster is a level-shifted folded common-source amplifier whose input is a
gate on the node it holds (a PMOS input on the sink's drain for the NMOS cascodes, an NMOS input
on the folding node for the PMOS cascodes), with a replica of that input on a level-shift node
of its own, so that the cascode's source sits one knee plus about 40 mV from its rail, as in a
wide-swing current mirror with enhanced output impedance. That keeps the OTA's gain above 75 dB
at 1.08 V at its operating point; with the outputs at vcm +- 0.2 V a side it falls below 75 dB at
85 C (gain_swing_db). No booster current enters the signal path.

Every block is on transistors (sg13_lv MOS, cap_cmim, the kit's resistors), and every leaf of the
filter is drawn in Magic, each by a short script under layout/ from the kit's device generators: the
OTA core with its four boosters, the switches (one cell a size), both integrators' capacitor arrays,
the CMFB, bias, the clock driver and the reset gating. Every bench of the filter simulates their
extractions (capacitance only); the integrators and the top that join them are still netlists with
estimated wire loads. The control logic (rtl/ctrl.sv) goes through the kit's stock OpenROAD flow,
and its routed netlist, as the kit's transistor-level standard cells (cells/ctrl.spice), runs in the
filter top in startup and power; filter_ac runs the same routed netlist in Icarus on the kit's
Verilog cell models, through ngspice's d_cosim. A behavioural model (model/ariboost.py) takes its
parameters from block runs at each corner and carries the long tone runs. The datasheet is
doc/datasheet.md; signoff/pending lists everything that is not met.

## Block diagram

```
 phi1 phi2 ──► clkdrv ──► p1 p1b p1e p1eb p2 p2b p2e p2eb ──► tgate, tgate_bs (every switch)
 en ──► ctrl ─► run ──► rstgate ─► rst rstb, r1 = p1 AND rst, r2 = p2 AND rst (reset switches)
        (phi1) └─► ready
 iref ───────► bias ───► vbn vbp (mirrors)  vbcn vbcp (booster set points)  vcmo vcmi vcmc
                                                                               │
 vinp ─┐   ┌────────── integrator 1 ──────────┐   ┌────────── integrator 2 ──────────┐
 vinn ─┴─► K1 ─► ota + cmfb, C_A ───► v1 ─────┼─► K5 ─► ota + cmfb, C_B, K6 ──► v2 ──┼─► voutp voutn
           ▲                                  │                                 │    │
           └──────────── K4 (from v2) ◄───────┴─────────────────────────────────┘    └─► vcm (out)
 ota = folded-cascode core + booster_n x2 (NMOS cascodes) + booster_p x2 (PMOS cascodes)
```

| block | file | ports | what it is |
|---|---|---|---|
| ariboost | cells/ariboost.spice | vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm en ready | the filter top: two integrators, each an OTA, a CMFB, a capacitor array and bottom-plate-sampled switches; hold-phase loads, reset, estimated wire loads between the leaves; the unit counts' .param line (from model/coefficients.py) |
| arr1, arr2 | cells/arr1.spice, cells/arr2.spice | arr1: g1p g1n r1p r1n v1p v1n l1p l1n l4p l4n d1p d1n vss; arr2: g2p g2n r2p r2n v2p v2n l5p l5n l6p l6n d2p d2n vss | each integrator's capacitors: unit cap_cmim (8.12 um, 100 fF) in one common-centroid array, both sides interleaved, the ratio-setting units (K1, K4 against C_A; K5, K6 against C_B) spread over it, a ring of dummies; the hold-phase loads as single 36.5 um capacitors |
| ota | cells/ota.spice | vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n | fully differential folded cascode, NMOS input, tail 200 uA; each PMOS source carries the whole tail plus 37 uA, so no folding node runs dry; each boost loop is a pin pair that the top joins |
| booster_n | cells/booster_n.spice | vdd vss in out vbcn vbp vbn | NMOS-cascode booster: PMOS input on the sink drain, replica on the set point vbcn, folded through an NMOS common gate, local Cc, range-limited output |
| booster_p | cells/booster_p.spice | vdd vss in out vbcp vbn vbp | PMOS-cascode booster: NMOS input on the folding node, replica on vbcp, folded through a PMOS common gate, local Cc, followers limiting the output each way |
| cmfb | cells/cmfb.spice | vdd vss outp outn cmc vcmo vcmc p1 p1b p2 p2b | switched-capacitor common-mode feedback, no static current |
| bias | cells/bias.spice | vdd vss iref vbn vbp vbcn vbcp vcmo vcmi vcmc | mirrors from iref; the boosters' set points from replicas of the rail devices at their knee; vcmo, vcmi, vcmc; MIM decoupling |
| tgate, tgate_bs | cells/tgate.spice, cells/tgate_bs.spice | a b ck ckb vdd vss | the integrators' switches: CMOS transmission gate (vcmi side); the same with a bootstrapped NMOS gate, its gate g labelled |
| tgate_s, tgate_bs_s | cells/tgate_s.spice, cells/tgate_bs_s.spice | a b ck ckb vdd vss (tgate_bs_s: and g) | the CMFB's small switches, one cell a size |
| clkdrv | cells/clkdrv.spice | vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb | complements and early phases for bottom-plate sampling, one inverter cell a size |
| rstgate | cells/rstgate.spice | vdd vss run p1 p2 rst rstb r1 r1b r2 r2b | reset gating from ctrl's run |
| ctrl | rtl/ctrl.sv; cells/ctrl.spice (generated by flow/to_spice.py) | clk en run ready (vdd vss in the netlist) | control logic, clocked by phi1: en's synchroniser, a 7-bit LFSR count, run after 16 periods, ready 32 after run |
| ariboost_an | cells/ariboost.spice | vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm run | the analog part alone, its reset driven by the pin run: the block benches (settle, model) drive it from the bench through 50 Ohm with real edges |

## Ports of the top

| port | kind | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| iref | current in | 10 uA into the pin (an NMOS diode at about 0.5 V) |
| phi1, phi2 | clock in | 10 MHz, two non-overlapping phases; phi1 also clocks ctrl |
| vinp, vinn | signal in | common mode vcm, full scale 0.8 Vpp differential |
| voutp, voutn | signal out | common mode vcm, load 0.5 pF a side; valid at the end of phase 2 |
| vcm | reference out | output common mode for the stage ahead |
| en | logic in | enable, asynchronous. Low clears every register of ctrl at once: run and ready go low and the filter is held in reset. en must be low while vdd rises and for at least four phi1 periods after vdd is valid (ctrl's registers power up unknown and only en clears them; the analog reset needs phi1 running). Its rise passes a two-register synchroniser: counting the first rising phi1 edge that samples en high as edge 1, run rises on edge 18 (2 + 16 periods) and ready on edge 50 (32 periods after run) |
| ready | logic out | high from that 50th edge until en falls; the startup bench fails if it rises before every watched signal has settled |

Reset shorts each OTA's outputs together (on alternate phases, so that each bootstrap
recharges) and ties its virtual grounds to vcmi; the CMFB holds the outputs' common mode at
vcmo through it.

## Results

Figures of the clean-clone CI run of commit 8f5dce8 (`.ci/run`, empty HOME, 8 cores, exit 0):
the sign-off runs of signoff/ariboost.toml (build/signoff/ariboost/spec/table.md and values.csv),
signoff/blocks.toml and signoff/ota.toml. Every leaf is its extraction (Magic, capacitance only;
the OTA's parallel fingers merged by layout/merge_fingers.py), which the run's decks name (each
cell in a run folder's cells.spice opens with "extracted by Magic", the OTA "extracted by the
project"); the integrators and the top are netlists with estimated wire loads between the
leaves; ctrl is its routed netlist as the kit's transistor cells with each net's routed wire
capacitance in startup and power, and as that routed netlist in Icarus (d_cosim) in filter_ac.
The OTA gain and noise rows run at 1.08 V and at -40 and 85 C at every corner (shown as -40 /
85), the rest at each corner's own supply (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -40
C, ff_cold 1.32 V -40 C); ss_hot and ss_cold share their process and passives, so their
temperature points are the same runs. signoff's own table calls the figures of this
configuration (kind models) "configured": the extractions.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status | netlist | bench |
|---|---|---|---|---|---|---|---|---|
| from the supply ramp until bias, boost loops and output common mode have settled, clocks running (startup) | <= 10 us | 3.595 | 4.495 | 4.395 | 3.395 | met | extracted leaves | startup |
| the same function at every corner (function) | <= 0.25 dB | 0.027 | 0.032 | 0.025 | 0.032 | met | extracted leaves | filter_ac |
| largest error against unity DC gain and the Butterworth response (-0.263 dB at 250 kHz, -3.0 dB at 500 kHz) (function_tt) | <= 0.25 dB | 0.027 | - | - | - | met | extracted leaves | filter_ac |
| filter gain at 500 kHz relative to DC: -3.0 dB within 0.25 dB (filter_gain_500k) | >= -3.25 and <= -2.75 dB | -3.027 | -3.032 | -3.025 | -3.032 | met | extracted leaves | filter_ac |
| whole filter from its supply, clocks running, mean over a whole number of clock periods (power) | <= 2 mW | 1.617 | - | - | - | met | extracted leaves | power |
| phase margin of each integrator's main loop, charge-transfer phase, feedback factor as in the filter (main_loop_pm) | >= 60 deg | 93.8 | 95.4 | 95.0 | 92.5 | met | extracted leaves | ota_loop |
| phase margin of each gain-boost loop (every booster of the OTA) (boost_loop_pm) | >= 45 deg | 52.7 | 55.4 | 52.5 | 50.2 | met | extracted leaves | ota_loop |
| phase margin of the common-mode feedback loop (cm_loop_pm) | >= 45 deg | 94.1 | 94.8 | 92.6 | 93.4 | met | extracted leaves | ota_loop |
| each booster's unity-gain frequency over the main loop's closed-loop bandwidth (booster_above_loop) | >= 1 | 1.773 | 1.741 | 1.364 | 1.564 | met | extracted leaves | ota_loop |
| each cascode's pole over its booster's unity-gain frequency (booster_below_pole) | >= 1 | 6.908 | 7.119 | 6.328 | 6.681 | met | extracted leaves | ota_loop |
| model against the transistor filter: passband gain at 250 kHz, parameters from block runs at the same corner (model_agreement) | <= 0.1 dB | 0.032 | 0.028 | 0.029 | 0.036 | met | model against extracted leaves | model |
| SFDR at 0.8 Vpp differential, from the model's long tone runs (sfdr (stretch)) | >= 70 dB | 87.6 | 87.2 | 89.3 | 88.3 | met | model against extracted leaves | model |
| first integrator, in the whole filter, within 0.1% of its final value after the charge-transfer edge, full-scale step (settle_0p1) | <= 40 ns | 29.6 | 37.9 | 28.2 | 22.0 | met | extracted leaves | settle |
| first integrator within 0.01% after the charge-transfer edge (settle_0p01 (stretch)) | <= 40 ns | 38.3 | 43.7 | 36.5 | 29.1 | missed at ss_hot (stretch, gates nothing) | extracted leaves | settle |
| stock OpenROAD flow: routing violations in the final database (logic_route) | <= 0 | 0 | - | - | - | met | stock flow | logic_flow |
| setup slack at the slow and the fast corner, 5% derate (logic_setup) | >= 0 ns | 9.635 | - | - | - | met | stock flow | logic_flow |
| hold slack at the slow and the fast corner, 5% derate (logic_hold) | >= 0 ns | 0.103 | - | - | - | met | stock flow | logic_flow |
| self-checking bench against the logic's model: mismatched outputs (logic_bench) | <= 0 | 0 | - | - | - | met | RTL and routed netlist (Icarus) | logic_tb |
| reset test in Icarus: output bits unknown after reset (logic_reset) | <= 0 | 0 | - | - | - | met | RTL and routed netlist (Icarus) | logic_tb |
| OTA input-referred noise density at 1 MHz, an estimate from .noise, at 1.08 V and at -40 and 85 C at every corner (ota_noise) | <= 15 nV/rtHz | 8.97 / 14.24 | 8.85 / 13.99 | 8.85 / 13.99 | 9.15 / 14.57 | met | extracted leaves | ota_noise |
| OTA DC gain, differential, at 1.08 V and at -40 and 85 C at every corner, loaded as in the filter (ota_dc_gain) | >= 75 dB | 90.8 / 85.5 | 90.1 / 84.8 | 90.1 / 84.8 | 91.4 / 84.8 | met | extracted leaves | ota_dc |
| least OTA DC gain over 30 fixed-seed mismatch samples at slow, -40 C, 1.08 V (ota_gain_mismatch) | >= 70 dB | - | - | least 89.5 (sample 26) | - | met | extracted leaves | ota_dc |

signoff/ota.toml ends SIGNOFF PASS (drc, lvs, pex, the core's gain at every corner and
temperature point, the planted layout fault). signoff/blocks.toml ends SIGNOFF PASS: drc, lvs and
pex of every drawn cell, settle_0p1 with every leaf extracted (37.90 ns at ss_hot, the worst
corner), the planted layout fault arr_unit_swap caught by lvs. signoff/ariboost.toml ends SIGNOFF
PASS: all 20 rows met at every corner and point (the stretch row settle_0p01 misses at ss_hot and
gates nothing), the [[rebuilt]] ctrl netlist equal to the flow's, and the four planted faults
caught (k4_wrong_phase by function_tt, k6_unit_missing, now one drawn K6 unit a side made dummy,
by model_agreement, ready_state_early by logic_bench, switch_renamed by its own ota_dc run).
signoff/pending holds the project's own open items only.

Since 4aebdbd signoff/ariboost.toml also includes the locked signoff/modes.limits.toml (the
fourth-order variant's and the bandwidth code's rows, in one pool with the filter's). Their twelve
rows have no bench yet and stand on signoff/pending, so the configuration ends SIGNOFF OPEN, which
is not signed off: the clean-clone CI run of eee34f1 (exit 0) gave the same 20 rows' figures as
8f5dce8's, value for value, SIGNOFF PASS for signoff/ota.toml and signoff/blocks.toml, and
SIGNOFF OPEN for signoff/ariboost.toml with only those twelve rows open and its four faults caught
(13,188 s of CPU, 2,226 s of wall time, while make crossings ran three runs beside it).

More figures of the same run:

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| OTA gain with the outputs at vcm +- 0.2 V a side, 1.08 V, -40 / 85 C (gain_swing_db) | 88.9 / 75.7 | 88.1 / 72.5 | 88.1 / 72.5 | 89.4 / 76.7 | ota_dc |
| frozen operating point from the clocked one (op_diff_mv, limit 5; ota_loop's three states) | 0.62 | 0.25 | 0.69 | 0.40 | ota_loop |
| least rise of a held gate over the supply in the clocked record (gate_lift_mv, limit 200; ota_loop; ota_dc and ota_noise at 1.08 V: 301 at ss -40 C and up) | 374 | 446 | 301 | 416 | ota_loop |
| largest gate drive v(g) - v(a) of a conducting switch, frozen against clocked (gate_drive_diff_mv, limit 20; ota_loop) | 0.22 | 0.08 | 0.23 | 0.19 | ota_loop |
| DC gain (dc_gain_db) | 0.014 | 0.012 | 0.010 | 0.019 | filter_ac |
| 250 kHz gain relative to DC (gain_250k_db) | -0.266 | -0.267 | -0.261 | -0.272 | filter_ac |
| output offset (offset_mv) | -0.19 | -0.17 | -0.15 | -0.22 | filter_ac |
| run rises, the logic in Icarus (t_run_us) | 2.10 | 2.10 | 2.10 | 2.10 | filter_ac |
| set-point error, booster_n / booster_p (spe_n1p_mv / spe_p1n_mv) | 3.6 / -19.7 | -8.3 / -21.2 | -11.2 / -33.0 | 13.8 / -17.9 | settle |
| folding nodes' least voltage / largest fall (fold_min_v, fold_drop_mv, limit 150) | 0.92 / 38 | 0.78 / 34 | 0.83 / 38 | 1.08 / 37 | settle |
| output common mode from vcm one period after run rises (lv_cm1_mv) | 3.8 | 4.2 | 0.2 | 4.8 | startup |
| DC gain error after the reset with a 0.1 V input held (dc_err_pct) | -1.4 | -1.9 | -1.2 | -1.0 | startup |
| vcmo and vcmi settled (t_vcm_us, t_vcmi_us) | 3.2, 3.6 | 3.4, 4.5 | 3.5, 4.4 | 2.6, 2.9 | startup |
| ready rises (t_ready_pin_us; en at 1.4 us) | 6.301 | 6.302 | 6.302 | 6.301 | startup |
| boosters and their held nodes from the rails after 1.4 us (rail_margin_mv) | 178 | 193 | 136 | 156 | startup |
| model: 250 kHz gain, model / transistors (model_250k_db, tran_250k_db) | -0.2511 / -0.2189 | -0.2539 / -0.2255 | -0.2512 / -0.2221 | -0.2506 / -0.2144 | model |
| model: integrator 1's settling pole (tau_ns) | 4.11 | 5.19 | 3.74 | 3.06 | model |
| model: largest harmonic at 0.8 Vpp without noise (hd_dbc) | -114.8 | -90.7 | -113.2 | -126.8 | model |
| model: sampled output noise, kT/C and the OTA's (noise_uvrms) | 168 | 177 | 138 | 154 | model |

logic_flow: setup slack is the least of slow and fast, hold likewise (5 % derate); ctrl is 11
registers and 24 other cells, 35 in all (80 x 80 um core), about 490 transistors.

The ideal of the netlist's unit counts gives -3.0267 dB at 500 kHz and -0.250 dB at 250 kHz
(`make coefficients`). The noise row is judged on the extracted core. Its shares of the output
noise power at 1 MHz by device group at the noise row's worst points (85 C, 1.08 V), from `make
noise-shares` (schematic, the circuits of fef8c25):

| point | vn (nV/rtHz) | pair | PMOS sources | sinks | booster_n | booster_p | cascodes, tail | rest of the filter |
|---|---|---|---|---|---|---|---|---|
| tt, 85 C, 1.08 V | 14.48 | 14.2 % | 45.7 % | 19.8 % | 8.8 % | 7.6 % | under 0.01 % | 3.8 % |
| ss, 85 C, 1.08 V | 14.17 | 14.7 % | 45.5 % | 19.4 % | 9.0 % | 7.9 % | under 0.01 % | 3.4 % |
| ff, 85 C, 1.08 V | 14.89 | 13.6 % | 45.5 % | 20.1 % | 8.8 % | 7.6 % | under 0.01 % | 4.3 % |

Before the margins work the boosters carried 24.5 % at ss_hot (11.9 and 12.6 %, schematic, commit
3a66433); now about 16.5 % at every point.

The boosted OTA against the plain one (`make plain`) is in doc/datasheet.md.
Beyond the rows, doc/datasheet.md gives supply rejection (nominal and over mismatch samples),
overload recovery, re-enable of the whole top, the slow-ramp start-up and the hold-phase kick on
v1, each with the run that made it (`make behaviour`, `make slowramp`); the review table
(doc/design_review.rst) gives every bench at the crossings of the ranges (`make crossings`).

## What the drawn leaves moved

Every leaf's extraction (the clean-clone CI run of 8f5dce8) against the same filter with every
leaf but the core a schematic with estimated wire loads (the clean-clone CI run of 2f354ab on
the same machine, its locked files as now), worst corner or each corner as shown:

| figure | schematic leaves (2f354ab) | drawn leaves (8f5dce8) | what moved it |
|---|---|---|---|
| integrator 1 to 0.1 % (settle_0p1, ns; tt, ss_hot, ss_cold, ff_cold) | 26.6, 34.9, 25.3, 19.6 | 29.6, 37.9, 28.2, 22.0 | the arrays' wiring on the virtual grounds and on K5's bottom plates, which load v1 in the transfer phase; the drawn switches and clock driver (doc/failures.md, every leaf drawn, item 2) |
| 500 kHz gain relative to DC (filter_gain_500k, dB) | -3.043, -3.042, -3.038, -3.043 | -3.027, -3.032, -3.025, -3.032 | not separated by leaf; the ideal of the unit counts is -3.0267 |
| largest response error (function, dB) | 0.043 | 0.032 | as the 500 kHz gain |
| 250 kHz gain relative to DC (gain_250k_db, dB) | -0.265, -0.263, -0.261, -0.266 | -0.266, -0.267, -0.261, -0.272 | within 0.006 dB |
| output offset (offset_mv, mV) | -0.13, -0.11, -0.10, -0.17 | -0.19, -0.17, -0.15, -0.22 | not separated by leaf |
| power at tt (mW) | 1.596 | 1.617 | not separated by leaf |
| start-up to settled (startup, us; ss_hot, ss_cold) | 4.395, 4.195 | 4.495, 4.395 | vcmi, the last signal to settle, settles 0.1 to 0.2 us later; not separated by leaf |
| main loop's crossover against the boosters (booster_above_loop; least, ss_cold) | 1.265 | 1.364 | the main loops' crossover is lower (ota_loop's fu_main); the drawn switches alone moved it by 2.2 % at most at tt (DR-19), the rest not separated |
| model against transistors at 250 kHz (model_agreement, dB; worst) | 0.005 | 0.036 | the model bench's transistor tone run reads 0.03 dB more gain at 250 kHz than filter_ac does on the same circuit, and only with the arrays drawn (0.003 dB with them as schematics); its half-period fit just after a reset from a DC solve is the suspect, not confirmed (doc/failures.md, every leaf drawn, item 7) |
| OTA gain at vcm +- 0.2 V a side, 85 C, 1.08 V (gain_swing_db; ss) | 75.9 | 72.5 | the OTA benches' clocked record (0.6 us from a DC solve) leaves the output common mode unsettled, and where it stands depends on the netlist's floating nodes at the first solve: with the hold-phase loads as single capacitors the frozen outputs sit 35 mV higher than with each as 20 units, and the swing's ends move against the cascodes' headroom; with 0.8 and 1.2 us records the figures still move by 1 to 2 dB with the record's length, so neither column is a settled figure; with every leaf drawn each record length run (0.6 us in CI, 72.5 dB; 0.8 and 1.2 us on scratch copies of ota_dc, 73.8 and 74.8 dB) puts it below 75 dB at ss, 85 C (doc/failures.md, every leaf drawn, item 6; signoff/pending, swing_margin) |
| OTA noise at 1 MHz, 85 C, 1.08 V (worst, ff) | 14.83 | 14.57 | not separated by leaf |

## Margins

Targets beyond the locked rows, at every locked corner and, for the OTA's gain and noise, at
1.08 V and -40 and 85 C at each process corner (ff at 85 C and 1.08 V is the crossing that the
fast corner missed). Worst figures of the runs of 732d96f and the CI run of 2aacd71 before the
margins work, of the clean-clone CI run of fef8c25 after it (the core drawn, every other leaf a
schematic; SFDR at ff, 85 C, 1.08 V from the model bench at that point, main after c385062), and
of the clean-clone CI run of 8f5dce8 with every leaf drawn. The margin is the distance from the
target in percent of the target, on the last column; a negative margin is a target missed.

| figure | target | before (worst, where) | fef8c25 (worst, where) | every leaf drawn, 8f5dce8 | margin |
|---|---|---|---|---|---|
| OTA DC gain at 1.08 V (ota_dc gain_db) | >= 78 dB | 75.6, ff 85 C | 84.9, ff 85 C | 84.8, ss 85 C | +8.7 % |
| OTA gain at vcm +- 0.2 V a side, 1.08 V (ota_dc gain_swing_db) | >= 75 dB | 58.8, ff 85 C | 75.9, ss 85 C | 72.5, ss 85 C | -3.3 % (missed: signoff/pending, swing_margin) |
| input-referred noise at 1 MHz (ota_noise vn_1mhz_nv) | <= 13.5 nV/rtHz | 15.33, ff 85 C (over the locked 15) | 14.83, ff 85 C | 14.57, ff 85 C | -7.9 % (missed: signoff/pending, noise_margin; +2.9 % on the locked 15) |
| boost-loop phase margin (ota_loop pm_boost_deg) | >= 50 deg | 46.1, ff_cold | 50.1, ff_cold | 50.2, ff_cold | +0.5 % |
| booster UGF over the main loop's closed-loop bandwidth (boost_ugf_ratio) | >= 1.2 | 1.12, ss_cold | 1.27, ss_cold | 1.36, ss_cold | +13.7 % |
| integrator 1 to 0.1 % (settle t_0p1_ns) | <= 36 ns | 35.0, ss_hot | 34.9, ss_hot | 37.9, ss_hot | -5.3 % (missed: signoff/pending, settle_margin; +5.2 % on the locked 40) |
| power at tt (power power_mw) | <= 1.8 mW | 1.52 | 1.60 | 1.62 | +10.2 % |
| SFDR at 0.8 Vpp, the model (model sfdr_db) | >= 80 dB | 81.6, ss_hot (small-signal gain at the level) | 86.3, ff 85 C (87.0 at ss_hot, the worst locked corner) | 87.2, ss_hot (ff 85 C not rerun) | +9.0 % |

What each change took, at tt 1.2 V (the OTA's supply current from its own pin in the core's
bench: 568.5 uA before, 598.4 uA now, each of two OTAs; the power bench: +0.074 mW):

| change | what it answered | current |
|---|---|---|
| booster_p's lower range clamp 0.3 um wide in place of 4 um | it leaked 0.1 uA at ff 85 C and held booster_p to 27 dB: the swing figure there | none |
| vbcp's set-point diode at L = 1 um, as the PMOS source | the set point followed the thresholds' spread, not the source's knee: the folding node 33 mV higher at ff 85 C | +2.5 uA, once, in bias |
| booster_n's common-gate bias diode narrower (fold node 0.27 V) | its fold sink was in triode at ff 85 C: +2 dB of booster gain | none |
| booster_n's replica at 1.5 times its input | less degeneration of the input at low frequency: gain and noise | about +2.7 uA a booster_n (about 18 uA each) |
| booster_p's replica at twice its input | noise of the fold-side source referred to the input: the locked noise row at ff 85 C | about +8.7 uA a booster_p |
| booster_p's common gate and load at 3 uA (1.6 before) | the common gate's pole near the booster's UGF: boost-loop margin | about +1.4 uA a booster_p (about 30 uA each) |
| booster_p's pmos devices drawn over its nmos devices | 10 % less wiring on its internal nets: boost-loop margin | none |

booster_p is over the 20 uA of its budget and the OTA over its 0.55 mA (already 0.569 mA at tt
before): the noise row at ff 85 C took it (doc/failures.md, Margins, item 5). The noise target is
missed: the core alone (pair, PMOS sources, sinks) is about 80 % of the noise power at ff 85 C,
13.3 nV/rtHz, so 13.5 needs core current or area. The gain at the swing's ends fell at ss_hot
(77.0 to 75.9 dB, booster_p's common gate at 3 uA for the boost loop's margin). The model's SFDR
rose with its secant gain (doc/datasheet.md, distortion), not with the circuit.

## CI time

The clean-clone CI run of 8f5dce8 (`.ci/run`, empty HOME, 8 cores, exit 0): CI cpu time 13,605 s
(226.8 CPU-minutes: 13,531 s user, 74 s system), wall time 2,107 s (35.1 minutes) on 8 cores.
signoff/ariboost.toml took 12,665 s of CPU and 1,999 s of wall time; signoff/blocks.toml, run
beside it, 732 s and 285 s; signoff/ota.toml 40 s and 10 s. The clean-clone CI run of 2f354ab,
the circuits before the leaves were drawn, on the same machine (its locked files as now: the
lock's modes.limits.toml copied in): 13,137 s (219.0 CPU-minutes: 13,074 s user, 63 s system),
2,087 s of wall time, both configurations SIGNOFF PASS. The drawn leaves and their
configuration cost 3.6 % more CPU time and 20 s more wall time; on this machine both runs miss the
30-minute aim on 8 cores (signoff/pending, ci_cpu_time). This machine is slower than the one of
fef8c25's run below: 2f354ab's CI took 219 CPU-minutes here against 181 there for the same
benches. The clean-clone CI run of a0c6c1c (documents changed only since 3a3021f; exit 0, SIGNOFF
PASS for ota and blocks, SIGNOFF OPEN for ariboost with only the modes' twelve rows open, its
four faults caught; of its figures only these, the stretch notes (sfdr 87.15 dB, settle_0p01
43.72 ns at ss_hot) and a gain_swing_db of 72.46 dB among its ota_dc logs were read, and its run
folders were not kept) took 18,436 s of CPU (18,362 s
user, 73 s system) and 2,931 s of wall time on 8 cores, in a later session on a machine whose
CPU figures are not compared with those above.

Minutes of each simulation by bench and corner from the run of 8f5dce8, as .ci/run prints them
(benches/run_times.py: each run is one ngspice thread, timed from its command file to its log;
blocks.toml's four settle runs overlapped the filter's first runs, sixteen runs on eight cores,
so their minutes read high; the faults' reruns are not in the table; ota_dc and ota_noise at
their -40 / 85 C, 1.08 V points, ota_dc's ss_cold column the nominal run and its 30 mismatch
samples), against the run of 2f354ab on the same machine:

| bench | tt | ss_hot | ss_cold | ff_cold | all | 2f354ab |
|---|---|---|---|---|---|---|
| startup (whole top, transistor ctrl, 6.6 us) | 14.7 | 13.4 | 14.3 | 15.5 | 58.0 | 54.1 |
| ota_dc (-40 / 85 C; ss_cold also 30 samples) | 0.8 / 0.8 | 0.9 / 0.7 | 33.3 + 0.9 / 0.8 | 0.9 / 0.7 | 39.8 | 42.3 |
| filter_ac (whole top, ctrl in Icarus) | 8.1 | 7.8 | 8.0 | 8.2 | 32.1 | 29.5 |
| ota_loop | 6.5 | 5.3 | 7.6 | 6.8 | 26.2 | 26.0 |
| model | 4.4 | 3.8 | 4.2 | 4.2 | 16.6 | 15.6 |
| settle | 2.8 | 2.8 | 2.8 | 2.8 | 11.1 | 11.5 |
| power (whole top, transistor ctrl) | 10.5 | - | - | - | 10.5 | 10.0 |
| ota_noise (-40 / 85 C) | 1.0 / 1.0 | 1.1 / 1.0 | 1.0 / 0.9 | 1.0 / 0.9 | 7.9 | 8.0 |
| blocks.toml: settle, every leaf drawn | 4.5 | 4.6 | 4.5 | 4.3 | 17.9 | - |
| all | | | | | 220.1 | 197.0 |

The rest of CI's time is the faults (ariboost.toml's four: 452 s of wall time, k6_unit_missing's
model at four corners the longest), make logic, the layout and the unit tests.

The figures below are those of the clean-clone CI run of fef8c25 on the machine of that session,
kept for the levers they name.

The clean-clone CI run of fef8c25 (`.ci/run`, empty HOME, 8 cores, exit 0): CI cpu time 10,843 s
(181 CPU-minutes: 10,791 s user, 51 s system), wall time 1,700 s (28.3 minutes) on 8 cores. The
sign-off run of signoff/ariboost.toml took 10,645 s of CPU and 1,615 s of wall time: its 20 rows
1,226 s, its three planted faults 388 s (filter_ac at tt and the model at four corners on patched
copies); signoff/ota.toml 9 s. A second clean-clone run, of a31e4e2 (the same circuits and
benches; post-script headers and tests changed), took 11,320 s of CPU (189 CPU-minutes) and
1,869 s (31.2 minutes) of wall time on the same machine, both configurations SIGNOFF PASS: the
30-minute aim on 8 cores is met in one run and missed by 69 s in the other.

Against eb76538 with the same locked files on that machine (`.ci/run` of a clone of eb76538 with
signoff/*.limits.toml copied in, on 4 of the 8 cores, `taskset -c 0-3`, while other runs used the
rest; patience 3 in its configuration so that no run was cut by signoff's time-outs): CI cpu time
13,953 s (233 CPU-minutes: 13,900 s user, 53 s system). This run is 78 % of it, against the 60 %
aimed at (about 140 CPU-minutes; an aim since retired). On 2 cores the 181 CPU-minutes were
about 95 minutes of wall time there, inside CI's 120, but on a 2-core machine 1.5 times slower
about 140, over it.

Minutes of each simulation by bench and corner from the same run, as .ci/run prints them
(benches/run_times.py: each run is one ngspice thread, timed from its command file to its log;
the faults' reruns are not in the table; ota_dc and ota_noise at their -40 / 85 C, 1.08 V points,
ota_dc's ss_cold column the nominal run and its 30 mismatch samples):

| bench | tt | ss_hot | ss_cold | ff_cold | all |
|---|---|---|---|---|---|
| startup (whole top, transistor ctrl, 6.6 us) | 10.4 | 10.0 | 10.3 | 11.7 | 42.4 |
| filter_ac (whole top, ctrl in Icarus) | 5.2 | 5.1 | 5.2 | 5.5 | 21.1 |
| power (whole top, transistor ctrl) | 8.7 | - | - | - | 8.7 |
| ota_dc (-40 / 85 C; ss_cold also 30 samples) | 0.9 / 0.8 | 1.0 / 0.8 | 30.0 + 1.0 / 0.8 | 0.8 / 0.8 | 36.8 |
| ota_loop | 5.7 | 3.6 | 5.5 | 5.2 | 20.1 |
| model | 3.5 | 3.4 | 3.5 | 3.6 | 14.0 |
| settle | 2.5 | 2.4 | 2.4 | 2.5 | 9.8 |
| ota_noise (-40 / 85 C) | 0.9 / 0.8 | 1.0 / 1.0 | 1.0 / 0.8 | 0.8 / 0.8 | 7.1 |
| logic_tb, logic_flow (make logic builds the flow: about 1 CPU minute) | 0.0 | - | - | - | 0.0 |
| all | | | | | 159.9 |

Against eb76538's own run in the README before this work (2aacd71, the same benches): startup
64.2 to 42.4 CPU-minutes, filter_ac 48.8 to 21.1; ota_dc and ota_noise grew with the locked
temperature points (35.3 to 43.9). The rest of CI's time is the faults (about 17 CPU-minutes),
make logic, the layout and the unit tests.

### CI levers

Each lever against the slower way, one bench at one corner on the same machine (8 cores shared
with other runs), in CPU minutes of the ngspice run:

| lever | slower way | this way | figures |
|---|---|---|---|
| ready 32 periods after run in place of 64: startup 6.6 us in place of 9.8 | 15.6 at ss_hot (the clean-clone CI run of 2aacd71) | 10.2 at ss_hot (067ae2f); with 2 fF from every node 10.1, 10.0, 9.6, 10.5 at tt, ss_hot, ss_cold, ff_cold (c988923) | t_ready_us 3.595, 4.395, 4.195, 3.395 (3.495 at tt before); ready at 6.30 us, 1.9 us after the last signal settled (ss_hot); rail margin 182, 195, 137, 162 mV |
| filter_ac with ctrl's routed netlist in Icarus (d_cosim) in place of its transistors | 10.95 at tt (067ae2f) | 5.2, 5.0, 4.8, 5.1 at tt, ss_hot, ss_cold, ff_cold (8.2 at tt before trtol was set back to 7) (6320068) | tt: response_err_db 0.0420 against 0.0418, gain_500k_db -3.0420 against -3.0418, offset_mv -0.134 against -0.135; response_err_db 0.041, 0.038, 0.044 at ss_hot, ss_cold, ff_cold (0.041, 0.037, 0.043 in the run above) |
| k4_wrong_phase's row | settle_0p1, settle at four corners: about 9.6, caught by 2.6 ns (42.6 ns at tt, 43.0 at ss_hot) | function_tt, filter_ac at tt: 4.7, caught by 15.2 dB (response_err_db 15.5) | the fault stays on function_tt |
| the OTA benches' clocked transient 0.6 us in place of 0.7 | ota_dc at tt, both temperatures: 1.67; at ss_cold with two mismatch samples 3.13 (b75e03b) | 1.42; 2.85 (c079d31) | against eb76538: ota_dc 91.97 and 81.31 dB against 91.95 and 81.26 at tt, 91.52 and 84.89 against 91.51 and 84.87 at ss_cold, samples 1 and 2 91.41 and 90.83 against 91.40 and 90.82, all 30 from 90.62 dB (sample 8; 26.3 CPU-minutes for the 32 runs at ss_cold); ota_noise 9.411 and 15.002 nV/rtHz against 9.408 and 15.001 at tt; ota_loop at tt: margins 92.66, 49.39, 94.33 deg against 92.60, 49.43, 94.33, booster ratio 1.370 against 1.368 |
| the OTA benches' clocked transient with the solver's step held to 1 ns in place of 0.5 (not kept) | ota_dc at tt, 85 C, 1.08 V: 45.2 CPU-s, 11,924 Newton iterations; ota_noise there 48.3 CPU-s (5befb12) | 41.5 CPU-s, 10,484 iterations; 40.2 | ota_dc 81.30985 against 81.30962 dB, at ss_cold 91.52044 both ways, samples 91.411 and 90.834; ota_noise 15.0015 against 15.0016 nV/rtHz; but ota_loop's frozen state 0 at tt did not solve (Design failures, CI cost, item 9) |
| ota_loop's AC sweeps at 10 points a decade in place of 20 (not kept) | 343.6 CPU-s at tt (5befb12) | 336.3 | margins 92.60, 49.387, 94.337 deg against 92.66, 49.387, 94.334, booster ratio 1.366 against 1.370: 2 % of the time, since each sweep's own operating point (gmin stepping, about 4.3 s) costs more than its points |

Where an OTA bench's time goes (ota_loop's deck at tt on 5befb12, a time stamp after each analysis):
the clocked transient about 40 s; every `op` and every `ac` solves the frozen operating point anew,
each by dynamic gmin stepping after its direct Newton iterations fail (about 4.3 s and 1,100
iterations); a sweep's 147 points add about 0.6 s. ota_loop makes 76 such solves a corner, ota_dc
five a run (the four after the transient: 4,344 of its 11,924 Newton iterations at tt, 85 C,
1.08 V), ota_noise three.

## Layout

![the ota core](layout/ota.png)

![integrator 1's capacitor array](layout/arr1.png) ![integrator 2's capacitor array](layout/arr2.png)

![the integrators' bootstrapped switch](layout/tgate_bs.png)

![ctrl as routed by the stock flow](doc/ctrl_routed.png)

Each leaf is drawn by its own Magic script under layout/ from the kit's device generators
(`make layout`), on shared procedures (layout/lib.tcl: rows of devices wired through one metal3
channel, ties, ports; layout/switch.tcl: the four switches; layout/array.tcl: the capacitor
arrays). Every port is labelled on metal; substrate and well ties in every cell. signoff/blocks.toml
checks every cell (the kit's KLayout DRC deck, LVS, capacitance-only extraction) and runs settle
with all of them extracted; signoff/ariboost.toml simulates the same extractions in every bench.
Sizes and extracted wiring from signoff/blocks.toml in the clean-clone CI run of 8f5dce8
(build/signoff/blocks):

| cell | what its layout holds | size (um) | wiring (fF) |
|---|---|---|---|
| ota | NMOS row over a vss tie, PMOS row under a vdd tie, one wiring channel; a two-dimensional common-centroid input pair with dummies (15 fingers a side as units of 8 and 7), mirrored halves, each booster beside its cascode | 399.0 x 55.7 | 1278 |
| arr1 | 7 rows of 8 units: C_A, K1 and K4 of both sides interleaved, every branch and side centred on the array's centre; a ring of dummies; top plates on TopMetal1 stubs to tracks in the channels, bottom plates on metal3 lines under a vss metal5 shield in the channels, to trunks at the sides; the hold-phase loads above | 121.0 x 182.1 | 698 |
| arr2 | 10 rows of 9 places: C_B, K5 and K6 of both sides (86 units, 4 dummies at row ends); C_B and every x centroid centred, K5 and K6 within 2.2 um of the centre in y | 131.3 x 229.8 | 1050 |
| tgate_bs, tgate_bs_s | NMOS over their vss tie, PMOS under their own wells (the bootstrap devices in a well on top), the bootstrap capacitor beside the switch; g labelled | 28.2 x 12.7 | 38, 35 |
| tgate, tgate_s | one NMOS, one PMOS | 2.8 x 9.6, 2.3 x 7.1 | 8, 4 |
| cmfb | the sense and refresh capacitors side by side at the axis, the n side drawn and mirrored to the p side; the eight switches as subcells at the outer edge; gs1p, gs1n, gs3p, gs3n, sp, sn, sbp, sbn labelled | 106.1 x 42.2 | 309 |
| bias | mirror diodes beside their copies in one row, replicas beside what they copy; rppd and rhigh drawn with bar 0; the decoupling MIMs beside the rows and the two 3 x 3 arrays of vcmi and vcmo under them | 176.8 x 141.6 | 390 |
| clkdrv | both phases in one NMOS and one PMOS row; each true and complement routed side by side, the outputs on 0.5 um tracks | 94.5 x 16.1 | 184 |
| rstgate | one row pair | 22.4 x 15.2 | 33 |

layout/rules.py measures two of the kit's rules on every drawn cell (LU.b: 11.2 um worst, in
bias, against 20; the space beside wide lines: no violation). Planted layout faults:
tests/faults/pair_drain_swap.patch (one pair unit's drain on the other folding node) fails the
core's LVS; tests/faults/arr_unit_swap.patch (one C_A unit's top plate on the other side's
virtual ground) fails arr1's LVS. Magic's own DRC flags MIM.e at every MIM top-plate connection
(signoff/pending, magic_drc_mim_e).

## Use

Two commands set up and run everything on a fresh machine of this project's kind (the kit under
$PDK_ROOT, ngspice, Magic, netgen, KLayout, Python 3 and the sign-off tool):

    make          # the main job: every bench at tt side by side, each figure met or missed
    make test     # what CI runs (.ci/run installs what it uses, then calls this)

`make` draws every leaf, runs the control logic through its flow and bench, and runs every
bench at tt side by side (the model and logic benches too); it fails only when a bench cannot
run. `make test` runs the project's own tests, draws every leaf and measures two of the kit's
rules on each (layout/rules.py), runs the control logic through the stock flow (`make logic`),
runs `signoff run signoff/ota.toml`, then `signoff run signoff/blocks.toml` beside `signoff run
signoff/ariboost.toml`, prints each bench's
CPU minutes and signoff/pending. Outside CI:

- `make plain`: the OTA without boosters (cells/ota_plain.spice) against the boosted one, DC
  gain and integrator 1's settling at tt and ss_hot (build/plain/plain.md);
- `make plots`: the datasheet's curves (doc/img/, doc/plots.py);
- `make model`: the model bench at tt;
- `make ctrl-tr`: ctrl alone as transistors through an enable sequence at ss_hot and ff_cold;
  `make ctrl-png`: the routed ctrl's picture;
- `make sweeps` (switch on-resistance), `make crossings` (every block's benches at
  ss -40 C 1.32 V, ff 85 C 1.08 V and tt with slow and fast passives, scratch corners; a subset
  with BENCHES="..."), `make slowramp` (the analog part's start-up from a 100 us supply ramp at
  ss_hot), `make noise-shares` (ota_noise's device-group shares, schematic, at 85 C and 1.08 V at tt,
  ss and ff);
- `make behaviour`: the datasheet's behaviour benches (supply rejection with mismatch samples,
  overload recovery, re-enable of the whole top, the hold-phase kick on v1; a subset with
  BENCHES="...");
- `make tone`: the analog part's harmonics at 0.8 Vpp differential near 195 kHz, a coherent record
  of 256 output samples (benches/tone_hd.sp, TONE_CORNER, default ss_hot; about an hour a run).

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It
simulates every bench at every corner of the locked limits and holds each figure to the
specification; it also checks the drawn core (DRC, LVS, extraction). The last line of its run is
the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on signoff/pending.

## Layout of the repository

```
cells/      one block a file; cells/ariboost.spice is the filter top
benches/    plain ngspice decks, one per figure family, their include files and post scripts
layout/     one Magic script a drawn cell and their shared procedures, the project's rule script,
            the layout pictures
model/      the coefficient design and unit-count search; the measurement primitives; the
            behavioural model, its fits and its command bench (model/bench.py)
rtl/        ctrl in SystemVerilog
tb/         ctrl's self-checking bench and reset test (Icarus)
flow/       ctrl through the stock OpenROAD flow; the routed netlist as transistor-level cells
signoff/    the locked limits, the three configurations, the pending list; crossings.toml.in and
            behaviour.toml.in, from which make crossings and make behaviour write theirs
tests/      tests of the project's own code; cases/ (written here), faults/ (planted bugs)
doc/        datasheet.md and its plots (doc/plots.py), design_review.rst (the review table),
            failures.md
```
