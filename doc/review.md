# Review table

Each finding of the plan's design review (DR-1 to DR-13) and each case of its second review,
with the bench or test that answers it and its result now. Figures are schematic figures from
the runs named; "CI" means the sign-off run of signoff/ariboost.toml that .ci/run makes, whose
figures land in build/signoff/ariboost/spec/table.md. Where a figure was read from a run made
while designing, the command is named.

| ID | finding | answered by | result now |
|---|---|---|---|
| DR-1 | plain transmission gates are off near mid-supply at ss_cold 1.08 V | benches/switch_ron.sp (`make sweeps`), run before the switches were sized | tgate_bs: at most 635 Ohm from 0.3 to 0.8 V at ss_cold (446 at tt); plain tgate 19.7 kOhm at 0.6 V at ss_cold; tgate at vcmi (0.85 V) 827 Ohm, Ron x 0.5 pF = 0.41 ns. Sweep table below. Met. |
| DR-2 | the output stack does not fit in 1.08 V at full swing | ota_dc prints vds_margin_mv (least Vds - Vdsat of OTA 1's main path with the outputs at vcm +- 0.2 V a side) at every corner | open: -56 mV at tt, -95 mV at ss_hot, -77 mV at ss_cold, -25 mV at ff_cold, all at 1.08 V (plan >= +30 mV); the full swing does not fit four stacked devices with the kit's Vdsat at 1.08 V. On signoff/pending (swing_headroom). |
| DR-3 | integrator 1 swings 1.6 times the output | tests/test_coefficients.py: both integrators' peaks against the output's, and the netlist's counts against the script | peaks \|V1/X\| 0.945, \|Y/X\| 1.000 (scaled); the netlist carries the searched counts. Met. |
| DR-4 | folding nodes collapse on full-scale transfers | settle prints fold_min_v and exc_*_mv (booster excursions) after the full-scale step | met: folding nodes' least voltage after the full-scale step 0.77 V at ss_cold (0.96 tt, 0.83 ss_hot, 1.10 ff_cold); largest booster excursion 22 mV (ff_cold); 0.1 % in 18 to 32 ns over the corners. |
| DR-5 | AC and noise operating points set open-loop | benches/opcheck.spice: DC loops closed in the bench (1 TH), cmc bisected to vcm within 1 mV, the frozen operating point compared with the clocked transient; the deck stops above 5 mV | met at every corner without mismatch: op_diff_mv 1.4 (tt), 0.75 (ss_hot), 2.3 (ss_cold), 1.8 (ff_cold); in reset, printed apart (about 20 mV: a DC solve leaves the bootstrapped switches unboosted). With mismatch, 12 of 30 samples at ss_cold exceed 5 mV (the CMFB's common-mode error) and give no gain figure: on signoff/pending. |
| DR-6 | stability checked in charge transfer only | ota_loop: every main, boost and CM loop of both OTAs in reset, phase 1 and phase 2; the rows take the worst; the hold-phase load arr_d in the top | main loops 68.9 deg at tt, worst 62.5 (ss_cold, integrator 1 holding); boost loops worst 61.0 deg; in reset the main loops never reach |T| = 1 (peaks 0.58 to 0.81); booster_p's unity-gain frequency lies under integrator 1's crossover in hold and transfer (ratio 0.62 to 0.76): missed, on signoff/pending. The hold-phase load arr_d (0.8 pF) is not enough. |
| DR-7 | boost loops cannot be broken in an extracted cell | ota's boost loops come out as pin pairs (nbo/ncg, pbo/pcg) that the top joins; ota_loop probes between them | in the first cut; the layout is not drawn yet |
| DR-8 | CM-loop margin from a differential injection | ota_loop: single-ended Tian probe at cmc between the CMFB and the OTA, in both stopped states of the CMFB (phases 1 and 2) and in reset | 82.9 deg worst (ss_cold), 92.5 at tt, in both stopped states; in reset the CM loop rises above |T| = 1 in a band and is not judged yet (signoff/pending, cm_loop_reset) |
| DR-9 | DC gain has no margin at its worst corner | ota_dc at all four corners at 1.08 V (the row's `at`) | met on the schematic: 85.1 (tt), 82.5 (ss_hot), 82.1 (ss_cold), 87.2 (ff_cold) dB at 1.08 V; the ff, 85 C, 1.08 V crossing was not run. |
| DR-10 | noise budget ignored the PMOS sources' gm | ota_noise prints share_*_pct of each device group at 1 MHz | shares of the output noise power at 1 MHz, tt: booster_p 43 %, PMOS sources 22 %, booster_n 14 %, sinks 10 %, input pair 7 %, tail and cascodes under 0.01 %, the rest of the filter 4 %; the row misses (18.4 nV/rtHz at tt), on signoff/pending. |
| DR-11 | 500 kHz closes only with searched counts | tests/test_coefficients.py prints the ideal gain of the chosen counts | -3.0267 dB at 500 kHz (0.016 dB from -3.0103); plain rounding misses by 0.15 to 2.90 dB. Met. |
| DR-12 | a reset that shorts C_A turns the input pair off | reset ties outputs to vcmo and virtual grounds to vcmi (cells/ariboost.spice); startup prints lv_* (integrator 1's output common mode and differential, booster outputs) one period after reset lets go | outputs and virtual grounds stay apart in reset (lv_diff1_mv 0 at every corner), but one period after release integrator 1's output common mode is 0.88 V at tt and 0.96 V at ss_hot (vcmo about 0.6 V) and booster_p's output sits at 0.03 V at ss_hot: the OTAs push their common-mode current into vcmo during the power-up reset. It settles by 3.2 us, inside the start-up row (7.9 us worst). Open, on signoff/pending (reset_startup_cm). |
| DR-13 | CI time has no margin against 30 minutes | .ci/run prints the wall time of the sign-off run and of the whole CI | CI took 3629 s on 8 cores on a clean clone (signoff run 3617 s: the spec check 2687 s, the planted fault 929 s), over the 30-minute aim: the 30 mismatch samples of ota_dc, each with its 2 us clocked transient, and the four ota_loop runs are the largest parts. Not closed; under CI's 120-minute limit. |

## Cases of the second review

| case | finding | answer | result now |
|---|---|---|---|
| 1 | the folding-node clamp cannot turn on at 1.08 V | each PMOS source carries the whole tail plus 30 uA (190 uA against a 160 uA tail), so the starved side keeps 30 uA; no clamp. A block step at ss_cold 1.08 V: folding nodes dip 60 mV at most, boosters move 61 mV at most, 0.1 % in 10.7 ns. In the filter: settle's fold_min_v and exc_*_mv | fixed (in the filter: folding nodes 0.77 V at least (ss_cold), boosters within 22 mV, 0.1 % in at most 32 ns) |
| 2 | bootstrapped output reset switches held on are never charged | each output reset switch is two tgate_bs on r1 = p1 AND rst and r2 = p2 AND rst (cells/rstgate.spice), so each bootstrap recharges every other phase while reset is held; the CMFB output is preset to vcmc in reset too. A tgate_bs held on without a break droops 2 mV in 2 us and passes 1 kOhm only after about 150 us at ss_hot (block bench) | fixed in the circuit; the test at ss_cold with an input offset after a long reset is not built yet (signoff/pending) |
| 3 | with en high at power-up, ready can rise with no reset and before the filter has settled | the ctrl logic is not built yet: its rule (en low until vdd is valid and phase 1 has run four periods, clearing all state; ready only after everything has settled, checked by the startup bench) stands on signoff/pending with the logic. The startup bench already holds en low until 1.5 us (vdd valid at 1 us, then four periods); ready is held low in this first cut | not built yet |

## DR-1 sweep

On-resistance in Ohm, both terminals at the level, from `make sweeps` (benches/switch_ron.sp
through `signoff sim signoff/ariboost.toml switch_ron --corner ss_cold` and `--corner tt`):

| level (V) | tgate_bs, ss_cold 1.08 V | tgate, ss_cold 1.08 V | tgate_bs, tt 1.2 V | tgate, tt 1.2 V |
|---|---|---|---|---|
| 0.30 | 543 | 2934 | 413 | 1382 |
| 0.35 | 557 | 4145 | 420 | 1659 |
| 0.40 | 572 | 6142 | 427 | 2048 |
| 0.45 | 586 | 9228 | 433 | 2573 |
| 0.50 | 601 | 13202 | 439 | 3121 |
| 0.55 | 616 | 17333 | 443 | 3230 |
| 0.60 | 627 | 19748 | 445 | 2642 |
| 0.65 | 634 | 8903 | 446 | 1910 |
| 0.70 | 635 | 2612 | 445 | 1380 |
| 0.75 | 633 | 1539 | 444 | 1041 |
| 0.80 | 629 | 1079 | 442 | 825 |
| 0.85 | 624 | 827 | 440 | 683 |
