Design review
=============

Every finding of the plan's reviews (DR-1 to DR-26), the second review's cases and the findings
on the first cut (R-1 to R-13) and on the signed-off filter (R2-1 to R2-9), with the test or run
that answers each and its result. Figures of DR-17 to R2-8 are from the clean-clone CI run of
commit fef8c25, the rest from the clean-clone CI run of commit 37ad017 (``.ci/run``: the sign-off runs
of ``signoff/ariboost.toml`` and ``signoff/ota.toml``), with the OTA extracted, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 18 20

   * - ID
     - failing case
     - severity
     - fix, or why none
     - test or run
     - result
   * - DR-1
     - transmission gates off near mid-supply at ss_cold 1.08 V
     - high
     - tgate_bs (bootstrapped NMOS gate) for signal and vcmo; vcmi at about 0.85 V
     - switch_ron (``make sweeps``)
     - tgate_bs at most 635 Ohm from 0.3 to 0.85 V at ss_cold; plain tgate 19.7 kOhm at 0.6 V. Met
   * - DR-2
     - the output stack does not fit 1.08 V at full swing
     - medium
     - level shifts at the rail device's knee; judged by gain at the swing's ends (DR-14)
     - ota_dc gain_swing_db
     - gain_swing_db 84.0 (tt), 77.0 (ss_hot), 89.9 (ss_cold), 89.9 (ff_cold) at 1.08 V, extracted; printed, no limit
   * - DR-3
     - integrator 1 swings 1.6 times the output
     - medium
     - coefficients scaled for dynamic range
     - tests/test_coefficients.py
     - peaks of V1/X 0.945 and of Y/X 1.000. Met
   * - DR-4
     - folding nodes collapse on full-scale transfers
     - high
     - each PMOS source carries the whole tail plus a margin; range-limited boosters
     - settle fold_min_v, fold_drop_mv, exc_*_mv
     - fold_drop_mv 39 to 43 (limit 150), fold_min_v 0.80 V at ss_hot; boosters within 43 mV. Met
   * - DR-5
     - AC and noise operating points set open-loop
     - high
     - DC-only loops in the bench; cmc servoed to the clocked output common mode; the deck fails above 5 mV
     - opcheck.spice (op_diff_mv in ota_dc, ota_noise, ota_loop)
     - op_diff_mv 0.10 to 0.20 at every corner, 30 of 30 mismatch samples under 5 mV. Met
   * - DR-6
     - stability checked in charge transfer only
     - high
     - hold-phase load; every loop judged in reset, phase 1 and phase 2
     - ota_loop
     - every loop in reset, phase 1 and phase 2: main 90.9 deg, boost 46.1, CM 92.5 at worst; hold-phase load 2 pF. Met
   * - DR-7
     - boost loops cannot be broken in an extracted cell
     - medium
     - each boost loop a pin pair, labelled in the layout
     - ota_loop probes between the pairs
     - the drawn core labels every pin pair; ota_loop runs on the extracted core. Met
   * - DR-8
     - CM margin from a differential injection
     - medium
     - single-ended probe at cmc between cmfb and ota
     - ota_loop pm_cm_deg
     - pm_cm_deg 92.5 deg at worst, reset included (crossing margins). Met
   * - DR-9
     - no DC-gain margin at ss_hot 1.08 V
     - high
     - 82 dB budgeted at ss_hot on the schematic; boosted cascodes
     - ota_dc at every corner at 1.08 V; ff, 85 C, 1.08 V in ``make crossings``
     - 84.9 dB at ss_hot 1.08 V extracted (tt 88.5, ss_cold 91.5, ff_cold 92.3); ff, 85 C, 1.08 V in ``make crossings``: 75.6 dB (the set points' noise trim was sized to keep it; see below)
   * - DR-10
     - noise budget ignored the PMOS sources' gm
     - medium
     - budget with the real load factor
     - ``make noise-shares`` (ota_noise's share table, schematic, tt and ss_hot)
     - shares at ss_hot (``make noise-shares``, schematic): PMOS sources 41 %, sinks 18 %, pair 13 %, booster_p 13 %, booster_n 12 %; the row met on the extracted core
   * - DR-11
     - 500 kHz closes only with searched unit counts
     - medium
     - the coefficient script searches integer counts
     - tests/test_coefficients.py
     - -3.0267 dB at 500 kHz (ideal of the counts). Met
   * - DR-12
     - a reset that shorts C_A turns the input pair off
     - high
     - outputs shorted together (on alternate phases) with the CMFB holding their common mode at vcmo, virtual grounds to vcmi in reset; tying the outputs to vcmo dragged it 0.16 to 0.31 V (doc/failures.md)
     - startup lv_cm1_mv, lv_diff1_mv, dc_err_pct
     - outputs shorted in reset, CMFB active: lv_cm1_mv -1.5 to 2.5 one period after release; dc_err_pct -0.7 to -1.5 % after a 3 us reset with 0.1 V held. Met
   * - DR-13
     - CI time has no margin
     - high
     - shorter clocked transients, fewer simulated periods, fault on one corner
     - CI prints cores, CPU and wall time and each bench's CPU minutes
     - CI 138 CPU minutes, 1545 s on 8 cores (about 70 minutes on 2)
   * - DR-14
     - the output stack does not fit at ss_hot with the model's Vdsat
     - medium
     - swing judged by the OTA's gain at vcm +- 0.2 V a side
     - ota_dc gain_swing_db at every corner
     - as DR-2; the set points moved about 10 mV further from the rails for noise, which cost gain_swing_db at ss_hot (79.6 to 77.0 dB)
   * - DR-15
     - core noise near its budget without the boosters
     - high
     - core currents 25 % up within 0.55 mA; boosters with gate inputs
     - ota_noise at every corner; share table at tt and ss_hot
     - ota_noise 12.2 (tt), 14.8 (ss_hot), 9.3 (ss_cold), 9.5 (ff_cold) nV/rtHz, extracted. Met
   * - DR-16
     - a shared level-shift line multiplies its error and cannot be driven
     - medium
     - each booster has its own level-shift node; only gate-only set-point lines are shared
     - settle prints each booster's set-point error
     - no level-shift node shared: each booster's input and replica share only their own source node; set-point lines vbcn, vbcp gate-only. settle's spe_*_mv: booster_n -12.9 to 16.8 mV, booster_p -8.9 to -22.9 mV (ss_cold): booster_p misses the 20 mV aim at ss_cold (signoff/pending)
   * - case 1
     - the folding-node clamp cannot turn on at 1.08 V
     - high
     - no clamp: each PMOS source carries the tail plus a margin
     - settle fails when a folding node falls more than 150 mV (the signoff goal cannot reach the figure)
     - fold_drop_mv 43 at worst against the 150 mV bound; tool row on signoff/pending (review_case1_row)
   * - case 2
     - bootstrapped output reset switches held on are never recharged
     - high
     - each output reset switch is two tgate_bs on p1 AND rst and p2 AND rst
     - startup: input offset held through a 3 us reset at every corner, dc_err_pct after release
     - lv_cm1_mv within 2.5 mV of vcm, dc_err_pct -0.9 % at ss_cold; works at every corner
   * - case 3
     - ready can rise with no reset and before the filter has settled
     - high
     - ctrl (rtl/ctrl.sv): en clears every register at once; its rise passes a two-register synchroniser; run (the end of reset) 16 periods later, ready 32 periods after run (64 until the CI levers, DR-17); en must be low while vdd rises and four phi1 periods after (README, ports)
     - logic_tb (the RTL and the routed netlist against an edge-counting model, en dropped at nine points of the count, glitches, 60 seeded pulses; registers forced unknown); startup runs the whole top with the routed ctrl as transistors and fails if ready rises before every watched signal has settled (startup_fit.py --ready)
     - clean-clone CI run of commit 2aacd71: logic_tb 0 failures and 0 unknown outputs; ready rises at 9.50 us at every corner, after every watched signal (3.4 to 4.4 us); met
   * - R-1
     - boosters not in the specified form; their level-shift current noise in the signal path
     - high
     - booster_n: PMOS input on the sink drain; booster_p: NMOS input on the folding node; each with its replica on its own level-shift node
     - ota_noise, ota_loop, settle
     - booster shares of the output noise power at ss_hot 12 % (booster_n) and 13 % (booster_p), against 57 % for both in the first cut at tt; the noise row met at every corner
   * - R-2
     - OTA benches judged a circuit whose switches are off
     - high
     - every bootstrapped gate and the references held at their clocked level in the frozen states
     - opcheck.spice: ron_frozen_err_pct (limit 20 %), read from the devices' gds; since the switches were drawn (DR-19), gate_drive_diff_mv (limit 20 mV) and gate_lift_mv (at least 200) from node voltages
     - ron_frozen_err_pct 0.008 % at worst (limit 20 %), the run of 37ad017; gate_drive_diff_mv 0.23 mV at worst and gate_lift_mv 301 mV at least in the CI run of 8f5dce8; loops judged on the clocked circuit
   * - R-3
     - half the mismatch samples gave no figure
     - high
     - frozen state reproduces the clocked output common mode, offset included
     - ota_dc, 30 samples at ss_cold
     - 30 of 30 samples, least 90.6 dB (ss_cold sample 8). Met
   * - R-4
     - CI over its time aim
     - high
     - shorter transients (1 us in the OTA benches, 4.76 us in filter_ac), one frozen solve a state
     - CI time table in the README
     - CI 138 CPU minutes, 1545 s on 8 cores (about 70 minutes on 2); OTA benches 0.7 us, filter_ac 4.76 us, startup 7 us, the extracted core's fingers merged
   * - R-5
     - swing judged by the model's Vdsat
     - medium
     - gain at vcm +- 0.2 V a side (gain_swing_db)
     - ota_dc
     - gain_swing_db printed at every corner; Vds - Vdsat no longer printed
   * - R-6
     - CM loop in reset not judged; cases 1 and 2 without a run or row
     - medium
     - margin at each unity crossing, or peak below 1; case 1 and case 2 as above
     - ota_loop (cm*_s0), settle, startup
     - reset CM loop margin 92.5 deg at worst; case 1 and case 2 as above
   * - R-7
     - review table in the wrong place and form
     - low
     - this file
     - \-
     - done
   * - R-8
     - cells and benches not in the house style
     - low
     - short labels, reasons beside the devices
     - reading
     - done for the cells and benches
   * - R-9
     - booster_n could hold itself dead at power-up
     - high
     - no internal bias taken from a booster's own input
     - startup rail_margin_mv: every booster output and held node off the rails from 1.4 us
     - rail_margin_mv 137 to 194 at every corner; the first cut's booster_n failed it at ss_hot (-5.8 mV)
   * - R-10
     - settle did not test the worst period
     - high
     - every period of a full-scale sequence judged, the worst printed
     - settle t_0p1_ns, worst_edge_us
     - worst period 35.1 ns at ss_hot (the old single step read 32.0). Met
   * - R-11
     - start-up margin thinner than printed (vcmi creeping)
     - medium
     - vcmi's replica at three times the current; reset no longer drags vcmo
     - startup t_vcmi_us, t_vcm_us
     - t_vcmi_us 4.4 at worst, t_ready_us 4.4 at worst (limit 10). Met
   * - R-12
     - the main job stopped at the first missed row
     - medium
     - ``make`` runs every bench at tt side by side and fails only when one cannot run
     - ``make``
     - done
   * - R-13
     - filter_ac read part of itself
     - medium
     - offset window with no input; DC and tones together from phases that start the ideal filter at rest
     - tests/test_filter_settle.py: the ideal of the counts reads back within 3e-6 dB and 0 mV
     - met
   * - DR-17
     - the CI levers do not reach the budget; a drawn top simulated whole breaks 2 cores
     - budgets
     - ready 32 periods after run (startup 6.6 us in place of 9.8); filter_ac's logic as the routed netlist in Icarus through d_cosim; the OTA benches' clocked transient 0.6 us; k4_wrong_phase kept on function_tt (one filter_ac run at tt); a frozen state that does not solve now fails the OTA benches (it had passed with no figures read); the drawn top to enter as back-annotated wire loads (next stage)
     - README, CI time: make test's CPU time from the clean-clone run, against eb76538 with the same locked files on the same machine
     - 181 CPU-minutes (10,843 s) and 1,700 s of wall time on 8 cores (fef8c25), against 233 (13,953 s) for eb76538 with the same locked files on this machine: 78 %, the 60 % aimed at missed (signoff/pending, ci_cpu_time; attempts in doc/failures.md, CI cost); the wall time inside 30 minutes in that run, 31.2 minutes (1,869 s, 189 CPU-minutes) in a second clean-clone run of a31e4e2
   * - DR-18
     - the margin targets pull against each other and against power
     - budgets
     - noise taken from the boosters first (booster_p's replica at twice its input); the boost loop's margin from booster_p's common gate at 3 uA; one power budget with the current each change took (README, margins)
     - ota_loop at ss_cold and ff_cold, settle at ss_hot, power at tt, ota_noise at every point
     - boost-loop margin 50.1 deg at ff_cold and 52.4 at ss_cold, booster ratio 1.27 at ss_cold, settle 34.9 ns at ss_hot, power 1.60 mW at tt (the OTA 598 uA, signoff/pending, ota_current_budget); noise 14.83 nV/rtHz at ff 85 C, the 13.5 target missed (signoff/pending, noise_margin). Noise shares on the final circuit: README, results
   * - DR-19
     - drawn switches cannot stand in for parameterised instances; the OTA benches lose their hold on them
     - limits
     - one named cell a size (tgate, tgate_s, tgate_bs, tgate_bs_s), no instance parameter in a drawn cell; g labelled in tgate_bs, a port of tgate_bs_s, named gs1p, gs1n, gs3p, gs3n in the cmfb; the frozen states hold each by name; the on-resistance judged from node voltages (each conducting switch's gate drive v(g) - v(a), frozen against clocked, gate_drive_diff_mv, limit 20 mV); a held node must rise 0.2 V over the supply and fall under 0.2 V in the clocked record (gate_lift_mv), or the deck fails
     - filter_ac and settle at tt before and after the renaming (2f354ab against d79756c); ota_loop at tt with the drawn switches against the schematic switches (scratch configurations on the tree of 032ecc6 with the 11.5 um bootstrap capacitors of e76e3f4, the other leaves as schematics); ota_noise at tt on a copy of tgate_bs drawn without its g label; the planted fault switch_renamed (CI)
     - renaming: response_err_db 0.04261 against 0.04213, gain_500k_db -3.0426 against -3.0421, settle t_0p1_ns 26.644 against 26.641 (within 0.002 dB and 0.2 ns). Drawn against schematic switches: main-loop crossovers within 2.2 % (fu_main1_s1 97.1 against 95.0 MHz, fu_main2_s1 91.7 against 93.7), boost_ugf_ratio 1.460 against 1.493 (-2.2 %), pole_ugf_ratio 6.895 against 6.913 (-0.3 %); met. The unlabelled copy does not fail: signoff's extraction names g from the schematic through the LVS match, so the holds land (ota_noise at tt on that copy, fe902e0 with its patch, 14.245 nV/rtHz at 85 C; signoff/pending, switch_unlabelled_copy); a hold on a renamed switch stops every OTA bench with an error at its clocked record's check (switch_renamed, an own test in signoff/ariboost.toml: one ota_dc run at tt, 85 C, which passes on the project and fails on the patched copy). In the clean-clone CI run of 8f5dce8 (every leaf drawn): every held gate rises at least 301 mV over the supply (gate_lift_mv, ss -40 C 1.08 V; limit 200), the gate drives agree within 0.23 mV (gate_drive_diff_mv, limit 20), the frozen pins within 0.69 mV (op_diff_mv, limit 5)
   * - DR-20
     - the drawn top cannot be LVS-matched against the top that the rows simulate
     - ordinary
     - LVS schematics without wire estimates; back-annotated per-net capacitance through a generated include held by [[rebuilt]]
     - LVS of every drawn leaf (signoff/blocks.toml); LVS of the top; settle and filter_ac at ss_hot, back-annotated against the extracted top
     - answers so far: every drawn leaf's schematic holds no ideal element (the unit capacitor's bottom-plate estimate is gone with the arrays) and matches its layout; every port is on metal at its cell's edge. The estimates left are the wiring between the leaves (the integrators' g, v and r nets, the clock lines, run and ready in cells/ariboost.spice), which the drawn top's back-annotated include is to replace. Open: the top, its LVS schematic and LEF are not built (signoff/pending, assembled_top)
   * - DR-21
     - the fast-hot low-supply crossing was unguarded
     - limits
     - the locked gain and noise rows run at -40 and 85 C at 1.08 V at every corner
     - ota_dc_gain and ota_noise at ff_cold, 85 C, 1.08 V in CI
     - ota_dc_gain at ff_cold, 85 C, 1.08 V: 84.9 dB; ota_noise there 14.83 nV/rtHz; both met
   * - DR-22
     - vcmi falls with the bandwidth code and leaves its switches off at ss_cold
     - limits
     - vcmi and vcmo hold their level at every code; only the mirror lines and the replicas of scaled devices follow it
     - bias's operating point at code 00 at ss_cold, tt and ff 85 C; switch_ron at vcmi at code 00; the code-00 function row at ss_cold
     - open: the bandwidth code is not built (signoff/pending, fourth_order and the modes' rows)
   * - DR-23
     - one bias recovers four integrators' charge, and ready comes first
     - limits
     - vcmi's branch sized for four integrators; ariboost4's start-up rows at code 11 and 00 at ss, -40 C, 1.32 V
     - startup4 and startup4_62k5 (signoff/modes.limits.toml)
     - open: ariboost4 is not built (signoff/pending, ariboost:spec:startup4 and startup4_62k5)
   * - DR-24
     - the slowest code costs about 3.7 times a fast run
     - budgets
     - a code-k deck takes a print step 2^k times longer; the variant's rows and their cost listed
     - the code-00 run at tt at both steps; the clean-clone CI run
     - open: no code-k deck exists yet
   * - DR-25
     - a second configuration runs after the first and adds its own tail
     - budgets
     - every locked row of the filters in the one models configuration; the drawn leaves' configuration keeps one short row
     - the clean-clone CI run's wall time by configuration (README, CI time)
     - so far: signoff/ariboost.toml includes signoff/modes.limits.toml beside ariboost.limits.toml (one pool; its rows open until their benches exist); signoff/blocks.toml has one row (settle) and runs beside signoff/ariboost.toml: 285 s of wall time inside ariboost's 1,999 s (the CI run of 8f5dce8)
   * - DR-26
     - ready can rise while the clock and the code disagree
     - mode changes
     - the code never asks for less current than the clock needs (clock down, then code; code up, then clock), stated on the datasheet
     - a re-enable bench at ss_hot, 11 to 00 and back; ctrl's bench with a code change in the count
     - open: the bandwidth code is not built
   * - slow ramp
     - start-up from a slow supply ramp was never run; ready's count shortened to 32 periods
     - medium
     - ``make slowramp``: the analog part after a 100 us ramp at ss_hot, its reset held by the bench through the ramp and released where ctrl would (the whole top holds about 150 CPU-minutes there and was not run)
     - slowramp at ss_hot, commit a53c3b3, the circuits of 732d96f
     - bias lines, vcm levels and output common modes settled when the ramp ends (100 us); the NMOS boosters move once more when the reset is released and are settled at 102.6 us, 2.7 us before ready would rise on edge 50 (105.3 us); nothing within 195.7 mV of a rail after 100.4 us
   * - R2-1
     - noise missed and 17 dB of gain lost across the swing at ff, 85 C, 1.08 V
     - high
     - cause, from the output level stepped in ota_dc's frozen state (schematic, every device printed): at +-0.2 V a side the high output's PMOS cascode sits 88 mV under its Vdsat and the low output's NMOS cascode 47 mV under, so each half's output resistance rests on its booster alone, and booster_p gave only 27 dB there (43 at ss_hot): its lower range clamp (4/0.13 um) leaked 89 nA at ff 85 C; vbcp's diode at L = 4 um also moved the set point the wrong way over process. Fix: the clamp 0.3 um wide, vbcp's diode at L = 1 um, booster_n's fold node raised (its sink was in triode), booster_p's replica at twice its input (noise)
     - ota_dc and ota_noise at 85 C, 1.08 V at ff_cold in CI (doc/failures.md, margins)
     - ff_cold at 85 C, 1.08 V: gain_db 84.9, gain_swing_db 76.9 (58.8 before), vn_1mhz_nv 14.83 (15.33 before); met
   * - R2-2
     - three rows passed their corners by 1 to 2.5 %; the boosters carried a quarter of the noise
     - medium
     - the margin targets (README, margins), each with the current it took
     - README margins table from the CI run
     - every margin target met at every corner and point but noise (14.83 against 13.5, pending); README, margins
   * - R2-3
     - CI costs 228 to 353 CPU-minutes; 2 cores may miss 120 minutes
     - high
     - as DR-17
     - .ci/run's CPU and wall time
     - 181 CPU-minutes (10,843 s) and 1,700 s of wall time on 8 cores (fef8c25), against 233 (13,953 s) for eb76538 with the same locked files on this machine: 78 %, the 60 % aimed at missed (signoff/pending, ci_cpu_time; attempts in doc/failures.md, CI cost); the wall time inside 30 minutes in that run, 31.2 minutes (1,869 s, 189 CPU-minutes) in a second clean-clone run of a31e4e2
   * - R2-4
     - crossings ran only each block's shortest bench
     - medium
     - ``make crossings`` runs every bench of signoff/ariboost.toml at each crossing, or a subset
     - make crossings (section Crossings below)
     - every bench ran at every crossing: the whole filter on the circuits of 732d96f (filter_ac at ss, -40 C, 1.32 V stopped with timestep too small: signoff/pending), the OTA benches again on the final circuits; tables below
   * - R2-5
     - no supply rejection, overload recovery or re-enable behaviour in the datasheet
     - medium
     - benches supply_rej, overload, reenable (``make behaviour``), with tested post scripts
     - doc/datasheet.md, behaviour sections, each naming its run
     - supply rejection at 250 kHz, 10 mV on the supply, tt: differential 66.0 dB nominal (fe7899c), 52.9 to 69.7 dB over 5 mismatch samples (0f1fc63); output common mode 7.2 dB (6.98 to 7.49), half the ripple, since vcm is half the supply by design. Overload (twice full scale for 2 us): back within 4 mV of the unclipped response in 0.7 us at tt (69f54f2) and 1.4 us at ss_hot (557b785), nothing latched. Re-enable: en falling in the count drops run within 0.93 ns, with ready high run and ready within 0.93 ns; held in reset at 0.3 uV; after the new rise run on edge 18 and ready on edge 50, as stated (tt, commit c385062)
   * - R2-6
     - each hold-phase edge kicks v1 while the hold-phase load's bottom plate returns to vcmo
     - low
     - none needed: v1 recovers long before integrator 2 samples it; said where the hold-phase load is explained
     - kick (settle's record, benches/kick_fit.py) at ss_hot, commit 69f54f2 with its post of 9c15d6f, circuits of 732d96f
     - after the 161.6 mV full-scale step v1 kicks -71.2 mV at phi1's edge (-0.43 to -0.44 of the step), back within 1 mV in 17.5 ns and within 0.16 mV in 23.7 ns; v1 ends the hold phase 0.02 mV from where the transfer left it. Explained in doc/datasheet.md, design
   * - R2-7
     - benches opened with five to eight lines on their sequence and windows; post scripts with long docstrings
     - low
     - each deck and post script keeps its title line and at most a line on a hazard; the sequences and windows are in the section Benches below
     - read of benches/
     - done
   * - R2-8
     - the model overstated distortion (about -82 dBc at ss_hot against -92.6 on transistors); its SFDR at tt was its own noise
     - medium
     - the model's gain at a level is now the secant gain, v / e(v), e(v) the integral of 1 / (the measured small-signal gain) from the operating point: the charge a transfer leaves goes with it; hd_dbc from the long tone runs without noise; the 195 kHz record's harmonics printed (hd2_195k_dbc, hd3_195k_dbc)
     - ``make tone`` (benches/tone_hd.sp: the analog part at 0.8 Vpp differential, 195.3 kHz, a coherent record of 256 output samples, noiseless) at ss_hot, commit 41b5be7 on the circuits of 732d96f, against the model with that corner's parameters from the model bench of 732d96f
     - transistors: HD3 -92.62 dBc, HD2 -122.0, HD5 -107.9. Model, small-signal gain at the level (before): HD3 -81.82; secant gain (now): HD3 -94.95, 2.3 dB under the transistors, the rest the parabola through three measured gains. In the CI run of fef8c25 the model's largest harmonic without noise is -93.7 dBc at ss_hot and -114 to -127 at the other corners; SFDR 87.0 to 89.1 dB, set by the model's sampled noise (86.3 dB at ff, 85 C, 1.08 V)
   * - R2-9
     - the text claimed over 75 dB at full swing
     - low
     - narrowed: over 75 dB at the operating point, under it at full swing, 85 C
     - read of README, datasheet, pending
     - done; gain_swing_db 72.5 dB at ss, 85 C (8f5dce8)

Crossings
---------

With every leaf drawn (``make crossings CROSSINGS=ff_hot_lv BENCHES="settle ota_loop filter_ac
startup power model switch_ron"`` on the tree of eee34f1, the circuits of 8f5dce8; ota_dc and
ota_noise run at ff, 85 C, 1.08 V in CI): at ff, 85 C, 1.08 V settle_0p1 36.46 ns, ota_loop
pm_main_deg 93.7, pm_boost_deg 55.5, pm_cm_deg 94.9, boost_ugf_ratio 1.69, pole_ugf_ratio 7.54
(op_diff_mv 0.25, gate_lift_mv 385), filter_ac response_err_db 0.028 and gain_500k_db -3.028
(offset -0.15 mV), startup t_ready_us 3.595 (vcmi at 2.70 us, ready at 6.30 us, rail margin 199
mV), power 1.48 mW, the model's err_250k_db 0.042 and sfdr_db 86.5, switch_ron 569 Ohm at most
for tgate_bs. Every row's limit holds there. The other three crossings were not rerun with the
leaves drawn.

``make crossings`` (scratch corners outside CI, signoff/crossings.toml.in with the benches of
``signoff/ariboost.toml``, extracted OTA; the circuits of commit 732d96f): the whole filter's
benches at each crossing the ranges allow, run at commits 7611aa8 (startup), 0f1fc63 (filter_ac and
power at ss -40 C 1.32 V and ff 85 C 1.08 V), 32488c4 (the same at tt) and d8d5481 (switch_ron),
none of which changes a circuit, bench or post script of these rows. Each figure is at the
crossing's own supply.

.. list-table::
   :header-rows: 1

   * - crossing
     - filter_ac response_err_db
     - gain_500k_db
     - offset_mv
     - power (mW)
     - startup t_ready_us (latest signal)
     - ready pin (us)
     - rail margin (mV)
     - tgate_bs largest Ron (Ohm)
     - tgate Ron at vcmi (Ohm)
   * - ss, -40 C, 1.32 V
     - stopped at 3.30 us ('timestep too small', node phi1; doc/failures.md)
     - -
     - -
     - 1.632
     - 5.20 (vcmi)
     - 9.50
     - 150.9
     - 373
     - 965
   * - ff, 85 C, 1.08 V
     - 0.049
     - -3.049
     - -0.109
     - 1.406
     - 3.60 (nb2p, nb2n)
     - 9.50
     - 205.2
     - 546
     - 493
   * - tt, slow passives
     - 0.043
     - -3.043
     - -0.154
     - 1.511
     - 4.70 (vcmi)
     - 9.50
     - 181.3
     - 438
     - 683
   * - tt, fast passives
     - 0.039
     - -3.039
     - -0.090
     - 1.539
     - 3.50 (nb2p, nb2n)
     - 9.50
     - 181.3
     - 455
     - 683

The whole filter meets at every crossing what its rows ask at the locked corners, where it
ran: the response within 0.049 dB of the ideal (limit 0.25), the gain at 500 kHz -3.039 to
-3.049 dB, the untrimmed offset -0.09 to -0.15 mV; start-up settles in 3.5 to 5.2 us (vcmi last
where the passives or the cold slow process are slowest; limit 10 us) and ready rises at 9.50 us
at each crossing, after every watched signal, with 151 mV or more between every watched node and
a rail; the bootstrapped switches stay at or under 546 Ohm. Power is 1.41 to 1.63 mW, the most at
1.32 V. filter_ac could not be simulated at ss -40 C 1.32 V (doc/failures.md, datasheet benches
and crossings, item 7), so the response there is open.

The OTA's benches at the crossings on the final circuits (``make crossings BENCHES="ota_dc
ota_noise ota_loop settle"``, commit c385062, the OTA of 55062be extracted; each at the
crossing's own supply):

.. list-table::
   :header-rows: 1

   * - crossing
     - ota_dc gain_db
     - gain_swing_db
     - vn_1mhz_nv (nV/rtHz)
     - pm_main / pm_boost / pm_cm (deg)
     - boost_ugf_ratio
     - pole_ugf_ratio
     - settle t_0p1 / t_0p01 (ns)
     - fold_min_v / fold_drop_mv
   * - ss, -40 C, 1.32 V
     - 93.7
     - 93.1
     - 8.96
     - 93.3 / 51.3 / 93.5
     - 1.66
     - 6.46
     - 21.3 / 27.9
     - 1.05 / 46
   * - ff, 85 C, 1.08 V
     - 84.9
     - 76.9
     - 14.83
     - 92.9 / 55.4 / 95.1
     - 1.49
     - 7.49
     - 33.4 / 41.8
     - 0.81 / 36
   * - tt, slow passives
     - 90.3
     - 88.6
     - 11.45
     - 93.4 / 52.4 / 93.8
     - 1.68
     - 6.77
     - 26.0 / 34.1
     - 0.92 / 43
   * - tt, fast passives
     - 90.2
     - 88.3
     - 12.21
     - 92.9 / 52.8 / 94.3
     - 1.46
     - 7.02
     - 30.4 / 39.6
     - 0.92 / 40

Every OTA row holds at every crossing with the margins of the locked corners: at ff, 85 C,
1.08 V the gain is 84.9 dB (75.6 before the margins work) and 76.9 at vcm +- 0.2 V a side (58.8
before), the noise 14.83 nV/rtHz (15.33 before; the 13.5 target missed, signoff/pending,
noise_margin), the boost loops 51 deg or more, integrator 1 to 0.1 % in 33.4 ns at worst. The
model at ff, 85 C, 1.08 V (model bench, main after c385062): SFDR 86.3 dB, its largest harmonic
without noise -94.8 dBc, err_250k_db 0.003. The whole-filter benches above ran on the circuits of
732d96f and the 64-period ready count, and were not rerun on the final circuits.

The earlier run below (commit after 37ad017, each block's
shortest bench) is kept for comparison.


.. list-table::
   :header-rows: 1

   * - crossing
     - ota_dc gain_db at 1.08 V
     - gain_swing_db
     - tgate_bs largest Ron (Ohm)
     - tgate Ron at vcmi (Ohm)
     - power (mW)
   * - ss, -40 C, 1.32 V
     - 95.0
     - 94.5
     - 373
     - 965
     - 1.62
   * - ff, 85 C, 1.08 V
     - 75.6 (first setting of the set points 77.3; 20 mV further out 72.1)
     - 58.8
     - 546
     - 493
     - 1.40
   * - tt, slow passives
     - 90.6
     - 89.0
     - 438
     - 683
     - 1.50
   * - tt, fast passives
     - 90.5
     - 88.6
     - 455
     - 683
     - 1.53

Every block works and meets its rows at each crossing; the OTA's gain at ff, 85 C, 1.08 V has
0.6 dB to spare, the least of any corner or crossing, and is the case to add to the locked
corners if the limits are revised.


Benches: sequences, windows and measurements
--------------------------------------------

What each bench drives, where it reads, and what its post script does; the decks and scripts
carry only their title lines.

settle (benches/settle.sp, settle_fit.py)
   The analog part, its reset (run) driven from the bench through 50 Ohm with real edges. The
   input holds -0.4 V from reset; v1 reaches its negative peak (-0.39 V, ideal) in period 13,
   where the input steps to +0.4 V (sampled in period 14's phase 2): a full-scale step, after
   which v1 overshoots to its positive peak (+0.42 V, periods 23 to 25) while integrator 2
   samples it. Periods whose charge-transfer edge (50 ns into the period) lies in 0.85 to
   2.75 us are judged (8 to 27). In each, v1 must stay within 0.1 % (t_0p1_ns) or 0.01 %
   (t_0p01_ns) of v1's full-scale step in one period, k1 x 0.8 V = 0.16 V, of its final value,
   in ns after the edge; the worst period is printed with worst_edge_us. The final value is v1
   at 95 ns, the end of the phase before the early phase opens, not the asymptote; for the
   worst period the script estimates what the tail still had to move as the largest distance
   from the final value in the phase times exp(-(t_final - t_edge)/tau), tau = (t_0p01 -
   t_0p1)/ln 10 (tau_ns, resid_uv). fold_min_v is the folding nodes' least voltage from the
   first judged edge to the last final; fold_drop_mv their largest fall below their level at the
   first judged edge (above 150 mV a folding node is running dry and the script fails);
   exc_<booster>_mv each booster output's largest excursion in a judged phase from its level
   at the phase's edge; spe_<booster>_mv each booster's set-point error (the node it holds
   against its set-point line, mean over the judged periods). It fails when no judged period
   steps by half the full-scale step.

filter_ac (benches/filter_ac.sp, filter_fit.py)
   The whole top with its logic as the routed netlist in Icarus: en low four periods, then ctrl
   holds the reset 17 more (run at 2.1 us, printed as t_run_us); no input until t_on (3.56 us),
   then a DC level (0.1 V) and two tones (250 and 500 kHz, 0.1 V each) together, their start
   phases chosen so that at t_on the ideal filter's steady-state response is zero (y at the
   first input sample, v1 a period before), so the run starts without a free response of its
   own. Output and input are sampled once a period (at 95 and 47 ns), the sequence the next
   stage sees. The offset is the output's mean 0.8 to 1.4 us after reset (2.9 to 3.5 us), where
   an offset building up from reset has reached 99 %, with no input; the fit window starts 1 us
   after t_on (4.56 to 6.56 us), where a circuit 0.2 % off the ideal coefficients has left its
   free response 0.001 dB behind. A sine fit of both gives each tone's amplitude and the DC
   terms; dc_gain_db is (output DC term - offset) / (input DC term - input mean in the offset
   window); gain_<f>k_db each tone's output over input amplitude less dc_gain_db;
   response_err_db the largest of |dc_gain_db| and |gain - target| (-0.263 dB at 250 kHz,
   -3.0 dB at 500 kHz).

startup (benches/startup.sp, startup_fit.py)
   The whole top with its logic as the kit's transistor cells, from a 1 us supply ramp, clocks
   and reference running, an input offset of 0.1 V held through the reset: en low until 1.4 us
   (vdd valid, then four periods), ctrl holding the reset 17 periods more (run at 3.1 us), ready
   32 periods after that (6.3 us). Each watched signal is sampled once a period at the end of
   phase 2; its final value is the last sample, and its start-up time the first sample of the
   last run of samples within its band of that (2 mV, 1 mV for the bias lines and common-mode
   references); t_ready_us is the latest. It fails when a signal is still outside its band one
   period before the record's end. The booster outputs and the nodes they hold must stay at
   least 50 mV from both rails from 1.4 us on (rail_margin_mv); a booster that sits railed or dead
   shows there. The ready pin's first rise through half the supply after 1.4 us is
   t_ready_pin_us; the script fails when it never rises, rises before t_ready_us, or falls back.

ota_dc, ota_noise, ota_loop (benches/opcheck.spice, probes.spice, loop_ac.spice, loop_fit.py,
noise_share.py)
   The filter with its probe pairs opened runs a clocked transient, then is frozen in reset,
   phase 1 or phase 2 and held to the transient's levels there (DR-5, DR-19): the operating
   point fails above 5 mV from the clocked one. Every held bootstrapped gate (by its labelled or
   ported name) must rise 0.2 V over the supply and fall under 0.2 V in the clocked record, or
   the bench stops (gate_lift_mv); each conducting switch's gate drive v(g) - v(a), frozen
   against clocked, must agree within 20 mV (gate_drive_diff_mv). ota_loop's post reads each loop as a Tian return
   ratio (positive at DC for negative feedback) and prints each pair's margin and unity-gain
   frequency, the least margin of each group (main, boost, CM), boost_ugf_ratio (each
   booster's unity-gain frequency over its OTA's main-loop crossover in the same state) and
   pole_ugf_ratio (each cascode's pole over its booster's unity-gain frequency). In reset the
   switches break each main loop (outputs shorted, virtual grounds on vcmi): it never reaches
   |T| = 1, the script prints its largest |T| and fails should it reach 1; the CM loop in reset
   may stay under 1 at low frequency, so its margin is the least over its crossings. ota_noise's
   post sorts each device's total output noise into groups by name at 1 MHz (the totals'
   squares must add to the output noise within 1 %) and refers the devices of a group to the
   input alone (vn_1mhz_nv: the OTA of integrator 1).

response (benches/response.sp, doc/plots.py)
   The analog part, reset until 0.3 us, no input until 1.06 us, then six tones of 0.05 V
   (100 kHz to 1.5 MHz) together, each a whole number of cycles in the 10 us fit window (2.06 to
   12.06 us), their start phases solved, as in filter_ac, so the ideal filter starts at rest.

ota_core (benches/ota_core.sp)
   The drawn core alone with the bias cell: 2 pF integrating capacitors over 0.86 pF on the
   input side (a feedback factor of 0.7 less the pair's own gate capacitance), 1.8 pF a side of
   load; the DC loops close through 1 TH inductors, open at 10 Hz.

ctrl_tr (benches/ctrl_tr.sp, make ctrl-tr)
   en rises at 0.12 us, falls at 0.52 us (during the reset count) and rises again at 0.62 us;
   the rising clk edge at 0.65 us is the first to sample it, so run is due on edge 18 from there
   (2.35 us) and ready on edge 50 (5.55 us).

run_times (benches/run_times.py)
   Reads each run's command file and log (post.log where a post ran; command.log for a command
   bench, whose simulations run one after another) and prints one row a bench, one column a
   corner, mismatch samples summed into their corner, and the total.

plain (benches/plain.py, make plain)
   ota_dc at 1.08 V and settle, one bench at one corner a run, at most two at once, for both
   OTAs: the boosted one through signoff/ariboost.toml (its drawn core extracted), the plain one
   through a configuration under build/plain with copies of the filter netlist and the two decks
   in which the OTA's subcircuit name is swapped (its schematic); nothing in the product is
   edited.

supply_rej (benches/supply_rej.sp, supply_fit.py; ``make behaviour``)
   The analog part, reset from the bench, zero input, a 10 mV sine at 250 kHz on the filter's
   supply, coherent with the clock; the clocks, enable and reference come from a clean supply,
   as from the chip around the filter, and the input common mode follows the filter's vcm, as its
   source does. The supply, the differential output, the output common mode and vcm are sampled
   once a period at the end of phase 2 in a window of whole ripple periods (2.3 to 6.3 us) and
   fitted with a sine at the ripple: psrr_diff_db and psrr_cm_db are the supply's amplitude over
   each output's, cm_phase_deg the common mode's phase against the supply's, vcm_ratio vcm's
   amplitude over the supply's (0.5 by design). It fails when the supply carries no sine there.

overload (benches/overload.sp, overload_fit.py)
   The analog part at full scale, then twice full scale for 2 us, then full scale again. The input
   is sampled at the end of phase 1, v1 and the output at the end of phase 2, so that the ideal
   difference equations with the netlist's unit counts can be run from the state before the
   overload (the last period of the reference window, 2.3 to 3.3 us). t_rec_us is the time after
   the overload until the output stays within 4 mV of that ideal (nothing clipped); t_step_us the
   same for the one-period prediction from the circuit's own state. Every watched node (folding
   nodes, booster outputs, both output common modes) must come back near its level before the
   overload (its mean over the last 10 periods of the reference window) by the record's end;
   t_<name>_us is when it does and drift_max_mv what is left.

kick (settle's record, kick_fit.py)
   In each period of the window, v1's step is its value at the end of its transfer less the one a
   period before; at the hold phase's edge (phi1 rising) v1 is kicked and comes back. The kick is
   v1's extreme in the 20 ns after the edge less its value at the end of the hold phase; its
   recovery time is when v1 last enters the band about that value. Printed for the period with the
   largest step (step_mv, kick_mv, kick_ratio, positive when v1 moves on in the step's direction)
   and over every period with a step (t_kick_ns, the ratios' range, held_shift_mv).

reenable (benches/reenable.sp, reenable_fit.py)
   The whole top at tt with an input of 0.1 V held: en rises, falls in the middle of ctrl's count
   (run high, ready low), rises again and falls once more with ready high; en's edges sit
   mid-period. Edges are crossings of half the supply, counted as the ports table counts them
   (edge 1 the first rising phi1 edge after en rises); the edges that the datasheet states are
   read from it and must hold after every rise. At each fall of en, run and a high ready must
   fall before the next phi1 edge; while en is low the outputs and v1 must sit within the reset
   band at the end of phase 2 over the second half of the low time (the switches' edges kick both
   for a few ns inside each phase).

power (benches/power.sp)
   The whole top with its logic as transistors, zero input: the mean of the supply current times
   vdd over 20 periods from 0.7 us after run rises (2.1 us), while the ready count still runs; the
   10 uA reference is counted, the clock sources are not.

model (model/bench.py, benches/model_ota.sp, model_tone.sp)
   model_ota freezes integrator 1 in charge transfer as ota_dc does and runs ota_dc's and
   ota_noise's analyses on that one operating point. model_tone runs the analog part, reset from
   the bench, with the tone from t = 0; the reset ends at 0.3 us, so the first input sample that
   counts is period 3's. Its phase puts the ideal output at its trough (-0.389 V) in period 25,
   where the input steps to +0.4 V: integrator 1's transfer there is K1 x 0.4 V - K4 y = 0.158 V,
   a full-scale step, whose settling gives the pole and the slew rate; the samples up to period 25
   hold the tone alone (model/bench.py checks the phase and the step's time).
