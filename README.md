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
at 1.08 V with the outputs at vcm +- 0.2 V a side, and no booster current enters the signal
path.

Every block is on transistors (sg13_lv MOS, cap_cmim, the kit's resistors). The OTA core with
its four boosters is drawn in Magic (layout/ota.tcl) and extracted; every bench of the filter simulates that extraction. The model,
the control logic and the datasheet are the next part; signoff/pending lists everything that is
not met or not built yet.

## Block diagram

```
 phi1 phi2 ──► clkdrv ──► p1 p1b p1e p1eb p2 p2b p2e p2eb ──► tgate, tgate_bs (every switch)
 en ─────────► rstgate ─► rst rstb, r1 = p1 AND rst, r2 = p2 AND rst (reset switches)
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
| ariboost | cells/ariboost.spice | vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm en ready | the filter top: two integrators, unit-capacitor arrays of cap_cmim (counts from model/coefficients.py), bottom-plate-sampled switches, hold-phase loads, reset, estimated wire loads |
| ota | cells/ota.spice | vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n | fully differential folded cascode, NMOS input, tail 200 uA; each PMOS source carries the whole tail plus 37 uA, so no folding node runs dry; each boost loop is a pin pair that the top joins |
| booster_n | cells/booster_n.spice | vdd vss in out vbcn vbp vbn | NMOS-cascode booster: PMOS input on the sink drain, replica on the set point vbcn, folded through an NMOS common gate, local Cc, range-limited output |
| booster_p | cells/booster_p.spice | vdd vss in out vbcp vbn vbp | PMOS-cascode booster: NMOS input on the folding node, replica on vbcp, folded through a PMOS common gate, local Cc, followers limiting the output each way |
| cmfb | cells/cmfb.spice | vdd vss outp outn cmc vcmo vcmc p1 p1b p2 p2b | switched-capacitor common-mode feedback, no static current |
| bias | cells/bias.spice | vdd vss iref vbn vbp vbcn vbcp vcmo vcmi vcmc | mirrors from iref; the boosters' set points from replicas of the rail devices at their knee; vcmo, vcmi, vcmc; MIM decoupling |
| tgate, tgate_bs | cells/tgate.spice, cells/tgate_bs.spice | a b ck ckb vdd vss | CMOS transmission gate; the same with a bootstrapped NMOS gate |
| clkdrv | cells/clkdrv.spice | vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb | complements and early phases for bottom-plate sampling |
| rstgate | cells/rstgate.spice | vdd vss en p1 p2 rst rstb r1 r1b r2 r2b | reset gating from en (until the control logic exists, en low is the reset) |

Reset shorts each OTA's outputs together (on alternate phases, so that each bootstrap
recharges) and ties its virtual grounds to vcmi; the CMFB holds the outputs' common mode at
vcmo through it.

## Results

Figures of the clean-clone CI run of commit 37ad017 (`.ci/run`, empty HOME, 8 cores): the
sign-off runs of signoff/ariboost.toml (build/signoff/ariboost/spec/table.md and values.csv) and
of signoff/ota.toml. In both the OTA is the extracted core (Magic, capacitance only; in the
filter with its parallel fingers merged by layout/merge_fingers.py); every other block is
schematic with estimated wire loads. The OTA gain rows run at 1.08 V at every corner, the rest
at each corner's own supply (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -40 C, ff_cold
1.32 V -40 C). "met" and "missed" are against the locked limit.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status | bench |
|---|---|---|---|---|---|---|---|
| OTA DC gain at 1.08 V (ota_dc_gain) | >= 75 dB | 88.5 | 84.9 | 91.5 | 92.3 | met, extracted | ota_dc |
| drawn core alone at 1.08 V (core_dc_gain, signoff/ota.toml) | >= 75 dB | 88.4 | 84.7 | 91.3 | 92.3 | met, extracted | ota_core |
| OTA gain, 30 mismatch samples (ota_gain_mismatch) | >= 70 dB | - | - | least 90.6 (30 of 30) | - | met, extracted | ota_dc |
| first integrator to 0.1 %, worst period (settle_0p1) | <= 40 ns | 26.8 | 35.1 | 25.3 | 19.8 | met, extracted | settle |
| 500 kHz gain relative to DC (filter_gain_500k) | -3.0 +- 0.25 dB | -3.040 | -3.041 | -3.035 | -3.041 | met, extracted | filter_ac |
| OTA noise at 1 MHz, estimate from .noise (ota_noise) | <= 15 nV/rtHz | 12.2 | 14.8 | 9.3 | 9.5 | met, extracted | ota_noise |
| power at tt, 1.2 V (power) | <= 2 mW | 1.51 | - | - | - | met | power |
| function (function_tt, function) | <= 0.25 dB | 0.040 | 0.041 | 0.035 | 0.041 | met, extracted | filter_ac |
| main-loop margin (main_loop_pm) | >= 60 deg | 92.6 | 94.5 | 93.9 | 90.9 | met, extracted | ota_loop |
| boost-loop margin (boost_loop_pm) | >= 45 deg | 49.4 | 52.4 | 47.0 | 46.1 | met, extracted | ota_loop |
| CM-loop margin, reset included (cm_loop_pm) | >= 45 deg | 94.3 | 94.9 | 92.5 | 93.7 | met, extracted | ota_loop |
| booster UGF over main-loop bandwidth (booster_above_loop) | >= 1 | 1.37 | 1.34 | 1.12 | 1.34 | met, extracted | ota_loop |
| cascode pole over booster UGF (booster_below_pole) | >= 1 | 8.7 | 8.9 | 7.3 | 8.3 | met, extracted | ota_loop |
| start-up to settled (startup) | <= 10 us | 3.6 | 4.4 | 4.2 | 3.3 | met, extracted | startup |
| model against transistors (model_agreement) | <= 0.1 dB | - | - | - | - | not built: pending | - |
| logic bench, reset, route, setup, hold | 0, 0, 0, >= 0, >= 0 | - | - | - | - | not built: pending | - |
| stretch: SFDR at 0.8 Vpp (sfdr) | >= 70 dB | - | - | - | - | not built | - |
| stretch: 0.01 % settling (settle_0p01) | <= 40 ns | 35.4 | 42.6 | 33.5 | 26.3 | missed at ss_hot (gates nothing) | settle |

Every binding row is met at every corner on the extracted core; signoff run of
signoff/ariboost.toml ends SIGNOFF OPEN only for the model and logic rows, which are not built.
signoff/ota.toml ends SIGNOFF PASS (drc, lvs, pex, the core's gain, the planted layout fault).

More figures of the same run:

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| OTA gain with the outputs at vcm +- 0.2 V a side, 1.08 V (gain_swing_db) | 84.0 | 77.0 | 89.9 | 89.9 | ota_dc |
| frozen operating point from the clocked one (op_diff_mv, limit 5) | 0.15 | 0.20 | 0.18 | 0.10 | ota_dc |
| switches' frozen against clocked on-resistance (ron_frozen_err_pct, limit 20) | 0.005 | 0.006 | 0.008 | 0.004 | ota_dc |
| DC gain (dc_gain_db) | 0.011 | 0.009 | 0.007 | 0.012 | filter_ac |
| 250 kHz gain relative to DC (gain_250k_db) | -0.262 | -0.262 | -0.258 | -0.264 | filter_ac |
| output offset (offset_mv) | -0.11 | -0.10 | -0.08 | -0.13 | filter_ac |
| set-point error, booster_n / booster_p (spe_*_mv, mean over the judged periods) | 5.4 / -9.9 | -8.3 / -10.4 | -12.9 / -22.9 | 16.8 / -9.0 | settle |
| folding nodes' least voltage / largest fall (fold_min_v, fold_drop_mv, limit 150) | 0.92 / 42 | 0.80 / 39 | 0.84 / 43 | 1.06 / 40 | settle |
| boosters' largest excursion, booster_n / booster_p (mV) | 21 / 37 | 22 / 37 | 15 / 43 | 23 / 34 | settle |
| output common mode from vcm one period after reset (lv_cm1_mv) | 1.8 | 2.5 | -1.5 | 1.1 | startup |
| DC gain error after a 3 us reset with a 0.1 V input held (dc_err_pct) | -1.1 | -1.5 | -0.9 | -0.7 | startup |
| vcmo and vcmi settled (t_vcm_us, t_vcmi_us) | 2.7, 3.6 | 3.2, 4.4 | 3.3, 4.2 | 2.3, 2.9 | startup |
| boosters and their held nodes from the rails after 1.4 us (rail_margin_mv) | 180 | 194 | 137 | 160 | startup |

The ideal of the netlist's unit counts gives -3.0267 dB at 500 kHz and -0.250 dB at 250 kHz
(`make coefficients`). The noise row is judged on the extracted core. Its shares of the output
noise power at 1 MHz by device group, from `make noise-shares` (schematic, commit 3a66433):

| corner | vn (nV/rtHz) | pair | PMOS sources | sinks | booster_n | booster_p | cascodes, tail | rest of the filter |
|---|---|---|---|---|---|---|---|---|
| tt | 12.24 | 14.3 % | 42.8 % | 19.9 % | 10.1 % | 9.9 % | under 0.01 % | 3.1 % |
| ss_hot | 14.85 | 13.5 % | 41.4 % | 17.6 % | 11.9 % | 12.6 % | under 0.01 % | 3.1 % |
 The OTA benches freeze
the clocked filter 3 periods after reset (a 0.7 us transient); against 1 us, ota_dc at ss_cold
moved by 0.05 dB (91.51 against 91.46) and took 1.9 in place of 2.6 CPU minutes (runs made
while designing). booster_p's set-point error reaches -22.9 mV at ss_cold, over the 20 mV aimed
at (signoff/pending).

## CI time

From the same CI run (commit 37ad017): CI cpu time 8257 s (138 minutes), wall time 1545 s on 8
cores; the sign-off run of signoff/ariboost.toml 8158 s of CPU and 1517 s of wall time (its
planted fault, filter_ac at tt on a patched copy, 343 s of that), signoff/ota.toml 27 s. Minutes
of each simulation by bench and corner, as .ci/run prints them (benches/run_times.py: each run is
one ngspice thread, timed from its command file to its log, so on a loaded machine a little
above its CPU time; the fault's rerun is not in the table):

| bench | tt | ss_hot | ss_cold | ff_cold | all |
|---|---|---|---|---|---|
| filter_ac | 7.2 | 7.4 | 7.5 | 7.3 | 29.4 |
| ota_dc (ss_cold: 30 mismatch samples and the nominal run) | 1.1 | 1.0 | 37.1 | 1.1 | 40.2 |
| ota_loop | 5.6 | 5.0 | 5.9 | 5.7 | 22.1 |
| ota_noise | 1.3 | 1.2 | 1.3 | 1.2 | 4.9 |
| power | 2.4 | - | - | - | 2.4 |
| settle | 7.0 | 7.0 | 7.2 | 7.2 | 28.5 |
| startup | 5.3 | 5.2 | 5.1 | 5.1 | 20.8 |
| ota_core (signoff/ota.toml) | 0.0 | 0.0 | 0.1 | 0.0 | 0.2 |
| all | 29.9 | 26.8 | 64.0 | 27.7 | 148.6 |

On 2 cores the same CPU time is about 70 minutes of wall time, inside CI's 120. While this run
went, one more simulation of this project's (make slowramp) shared the machine.

## Layout

![the ota core](layout/ota.png)

layout/ota.tcl draws the OTA with its four boosters from the kit's Magic device generators:
an NMOS row over a vss tie and a PMOS row under a vdd tie with one wiring channel between them,
a two-dimensional common-centroid input pair with dummies (15 fingers a side as units of 8 and
7), mirrored halves, each booster beside its cascode, and every port labelled on metal, the
boost-loop pin pairs included. 378.6 x 55.0 um (20,883 um2), 1246 fF of extracted wiring.
layout/rules.py measures two of the kit's rules on the GDS (LU.b: 9.28 um worst against 20; the
space beside wide lines: no violation). The planted fault tests/faults/pair_drain_swap.patch
(one pair unit's drain on the other folding node) fails LVS.

## Use

Two commands set up and run everything on a fresh machine of this project's kind (the kit under
$PDK_ROOT, ngspice, Magic, netgen, KLayout, Python 3 and the sign-off tool):

    make          # the main job: every bench at tt side by side, each figure met or missed
    make test     # what CI runs (.ci/run installs what it uses, then calls this)

`make` fails only when a bench cannot run. `make test` runs the project's own tests, draws the
OTA core and measures two of the kit's rules on it (layout/rules.py), runs
`signoff run signoff/ota.toml` and `signoff run signoff/ariboost.toml`, prints each bench's CPU
minutes and signoff/pending. Outside CI: `make sweeps` (switch on-resistance), `make crossings`
(each block's shortest bench at ss -40 C 1.32 V, ff 85 C 1.08 V and tt with slow and fast
passives, scratch corners), `make slowramp` (start-up from a 100 us supply ramp at ss_hot),
`make noise-shares` (ota_noise's device-group shares, schematic, tt and ss_hot).

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It
simulates every bench at every corner of the locked limits and holds each figure to the
specification; it also checks the drawn core (DRC, LVS, extraction). The last line of its run is
the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on signoff/pending.

## Layout of the repository

```
cells/      one block a file; cells/ariboost.spice is the filter top
benches/    plain ngspice decks, one per figure family, their include files and post scripts
layout/     the core's Magic script, the project's rule script, the layout picture
model/      the coefficient design and unit-count search; the measurement primitives
signoff/    the locked limits, the two configurations, the pending list
tests/      tests of the project's own code; cases/ (written here), faults/ (planted bugs)
doc/        design_review.rst (the review table), failures.md
```
