Design review
=============

The plan of Cindel was reviewed before design started, by reviewers who had worked on no part of it and who received only the specification and the plan. They worked concrete cases through it by hand and with small phase-domain models. No circuit was simulated in that review. Each finding below is stated as this project understands it, with the run that now covers it. A finding whose test does not exist yet stands on the pending list (signoff/pending) under the key given in the last column. The figures of each run are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the kit's spread of res_high_po (277 to 370 ohm/sq, +6 % at 125 °C) and MIM (±11.5 %), a ±18.8 % fine range at 1.71 V left band 0 at 1068 MHz at ss and band 15 at 578 MHz at ff, so the output range was lost at both extremes.
     - Blocks the range rows and lock at the corners.
     - Fine range of ±25 % at 1.8 V, band centres at tt from at most 530 MHz to at least 1.28 GHz, which leaves 5 % beyond each end of the range at the extreme corners.
     - vco bench at tt, ss and ff (rows range_low, range_high, band_overlap), and the crossing runs of every block's shortest bench at slow and cold, fast and hot at 1.71 V, and passives against transistors (the Crossing runs page of the documentation).
   * - 2
     - With the loop zero at a sixth of the crossover, the relock tail follows R1·C1, which is 1.35 times longer at ss. A ratio step from 15 to 14 at ss settled only after 2.05 to 2.27 µs.
     - Blocks the relock row.
     - Crossover 1.9 MHz, zero at ωc/4.5, C2 pole at 12·ωc, R3·C3 pole at 20·ωc. The filter in circuits/lpf.spice has these values.
     - Model bench, row relock at tt, ss and ff: every in-band ±1 step, in the band the search picks and in the band of lowest loop gain whose window holds both ratios.
   * - 3
     - The pump code followed the band index, which assumes a band keeps its frequency over the corners. At ss the search picks a faster band, the code falls, and the crossover moves by 1.83:1 between ss and ff.
     - Costs bandwidth and relock margin.
     - ICP = round(704·N/M) with M the count that the search measured, which is round(22·N·fref/fc). The control logic computes it with a sequential divide. The constant was 640 until a crossing run showed a least crossover of 0.968 MHz (Design failures, section Pump code).
     - Model bench, rows bandwidth_low, bandwidth_high and phase_margin at tt, ss and ff, over every (N, band) pair inside the window with the measured nine-point curves.
   * - 4
     - The four-step search reached band 0 only after four "too slow" decisions and never counted it. At ss a reachable N = 26 and an unreachable N = 28 gave the same trace, so calibration failure was either false or never raised, and acquisition then waited forever.
     - Blocks cold start and the logic bench.
     - Count the chosen band and its nearer neighbour and keep the nearer. Raise CAL_FAIL when no measured band's window holds the target. Acquisition gives up after 160 cycles, searches once more, then fails.
     - Logic bench cases cold_start_n14, cold_start_n28, cal_fail_slow_n28 and cal_fail_fast_n14 (row logic_bench), the logic's unit testbench (tests/logic), and the model bench's cold start at N = 14, 21 and 28 at every corner (row cold_start).
   * - 5
     - A 12 % in-band rule is narrower than the range the end bands must serve. At ff, N = 14 to 16 lie 9 to 21 % below band 15's centre, so a legal ±1 step went to a new search of about 7 µs.
     - Blocks relock at ss and ff.
     - One window for walking and searching, 0.85·M ≤ 32·N ≤ 1.06·M (finding 10).
     - Model bench, row relock at every in-band ratio and corner, and the logic bench's large_walk case.
   * - 6
     - tc reaches the retimer through two clock-to-output delays and the count decode, about 1 ns at ss, which is longer than the 741 ps period at 1.35 GHz. With tc in the retimer's setup window the feedback edge jumps by a ring period from cycle to cycle.
     - Blocks the divider rows.
     - The retimer takes tc only on the ring edge that a prescaler phase selects, the second or third after pout in both moduli. The divider bench prints the retimer's setup slack.
     - Divider bench at tt, ss and ff (rows divider, divider_periods, figure retime_slack_ps), on the extracted prescaler and retimer since they were drawn, in both configurations (row divider_extracted in the prescaler's), and at the crossings.
   * - 7
     - During a relock the feedback edge moves by up to 7.6 ns, so the counters' load can cross the reference's falling edge where new words appear. A second write can then load a torn word such as 31 or NA = 0. A write from 24 to 20 at ss peaked at 17 to 24 ns of phase error, close to a cycle slip.
     - Costs margin on the glitch-free ratio change.
     - Ratios are applied only in lock, as a walk of ±1 steps, each after 8 cycles of held window. A write during a walk retargets it. The lock detector's holdoff ends when the window returns, with a 160-cycle limit.
     - Logic bench cases back_to_back (writes 0.2 µs apart, every loaded ratio between the old and the second target, no word change within 3 ns of a load) and large_walk. The divider bench prints the load margin to the ratio word's change.
   * - 8
     - The transistor loop run needed 4.2 to 6.3 µs of simulated time, and fits, model and loop in one chain took at least 31 CPU-minutes. Faults and the extracted configuration were missing from the CPU budget.
     - Costs margin on CI time.
     - The loop bench runs the specification's two-run form. The model settles from the preset with a 2 ns error, and the transistors run ten reference cycles from the same start.
     - Loop bench, rows lock_typical, lock_corners and model_agreement, with its count of transistor time steps. CI time in the README, section CI. The clean-clone CI run of commit 79d02d5 took 3082 s of wall time and 17,311 CPU-s.
   * - 9
     - A divider that drops pulses above its highest frequency reads as too slow. At ff the search probes bands near 1.75 GHz, so a slow divider would steer the search further up and end in band 0.
     - Blocks cold start at ff.
     - The divider counts correctly up to the highest band centre at every corner.
     - Divider bench: a fixed walk at 1.5 GHz at tt and 1.9 GHz at ff, and fmax_mhz from a ramp to 2 GHz. The model's divider fit counts correctly to 1.1 times the fastest band at its clamp, and the model bench's cold start at N = 28 locks at ff (row cold_start).

Second review of the plan
-------------------------

A second reading of the plan and the specification, again without simulation, brought five more cases. Each was checked against this design with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After an out-of-band ratio write the band search probes bands far above the requested frequency, for example near 930 MHz when 760 MHz was asked for at tt. Nothing stops clk_out, so the tile runs up to 22 % fast at a supply chosen for the lower level.
     - Can corrupt the tile's state during a DVFS change.
     - clkbuf has a glitch-free gate, and the logic gates clk_out before a search changes the band and releases it at lock.
     - Logic bench case out_of_band (clk_enable falls before the band changes and rises only with lock), and the clkgate bench, rows clkgate_pulse and clkgate_gated at tt, ss and ff.
   * - S2
     - A single ramp shows each ratio at only one or two frequencies, so N = 27 and 28 were never divided above about 1.0 GHz and a miscount there would pass.
     - Hides a divider failure at the slow corner.
     - The divider bench walks N from 14 to 28 and back at a fixed 1.35 GHz at ss, 1.5 GHz at tt and 1.9 GHz at ff, and keeps the ramp only for fmax_mhz.
     - Divider bench at every corner, row divider.
   * - S3
     - With slow transistors, low R and C, 1.71 V and 125 °C, band 0 with vtune at the rail runs above 1.35 GHz. A divider that fails there reads slow and latches the loop high.
     - Blocks lock at that crossing.
     - The divider must count to the clamped top of any band at that crossing. A scratch run of the vco bench at that crossing, made before the bench carried the wire loads between the ring and its buffers, put band 0 at 1552 MHz with vtune at the rail, and a scratch ramp of the divider at ss (125 °C, 1.71 V) divided correctly to 1985 MHz. Neither run is in CI.
     - The crossing runs at slow_low_rc and slow_cold (the Crossing runs page of the documentation). Band 0 with vtune at the supply ran at 1506 MHz at slow_low_rc and 1380 MHz at slow_cold (vco bench, commit 539c3e4). The divider on the extracted prescaler and retimer walked N at 1.5 GHz with no wrong period and counted right up to 1713 MHz and 1643 MHz on its ramp there (commit 074d600), and the model bench, with its fits made at each crossing, took 9.796 µs at slow_low_rc and 9.896 µs at slow_cold for the worst cold start of N = 14, 21 and 28 (commit 0418e30).
   * - S4
     - A divider that stops or never starts completes no output period, so a count of wrong periods alone stays at zero and passes.
     - A dead divider would pass.
     - The divider bench judges every scheduled output period and counts a missing or extra one as wrong, and it fails when fewer than 60 periods are judged. Unit tests feed it a dead divider and a missing period.
     - Divider bench rows divider and divider_periods in the main configuration, divider_extracted in the prescaler's, and tests/test_divider_bench.py.
   * - S5
     - A band calibrated at 27 °C drifts by about 6 % by 125 °C. A ratio 20 % from the stored centre then counts as in band but needs more than the fine range, so vtune leaves the range where the pump holds its matching.
     - Loses lock or static phase error after heating.
     - Replaced by the one window of finding 10, whose top is 1.06 of the measured centre because the vco bench measured a drift of up to 9.1 % from −40 to 125 °C at the ff process.
     - Logic bench case temperature: calibrate, drift the curves by 9.1 %, step inside the window and to its top, with vtune inside the control range whenever clk_out runs.

Review of the revised plan
--------------------------

After the first loop, the plan gained a clock gate in clkbuf, a pump code from the count, one band window and a model on measured curves. A review that had no part in the revision read it against the specification, worked cases by hand and with a small phase-domain model, and simulated no circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A band reaches only +18.7 % and −23.8 % from its centre at ss. A ±20 % in-band rule accepts ratios up to 20 % above a stored centre, and a centre drifts after calibration, so an accepted ratio can be out of reach and the loop spends a whole search with clk_out gated on a step called in band.
     - Blocks relock.
     - One window for walking and searching, 0.85·M ≤ 32·N ≤ 1.06·M, the measured reach less drift and count error. The top is 1.06 and not the plan's 1.09, because the vco bench measured a centre drift of up to 9.1 % at the ff process. The bands were resized so that band 0's centre at ss is at least 1028 MHz and band 15's at ff at most 659 MHz.
     - vco bench, own row window_margin at tt, ss and ff (every ratio inside some band's window), the logic bench's temperature case, and the model bench's relock row.
   * - 11
     - Five vtune points cannot show where the ring's gain falls near the top of a band, and the loop analysis swept (N, band) pairs that the logic never uses.
     - Costs margin on bandwidth and phase margin.
     - Nine vtune points a band in every tuning measurement (cindel/tuning.py), and model/loop.py sweeps only the pairs inside the window.
     - Model bench, rows bandwidth_low, bandwidth_high and phase_margin at tt, ss and ff.
   * - 12
     - The CPU table left out the block fits that each loop and model run repeats.
     - Costs margin on CI time.
     - CPU repriced with the fits.
     - CI time in the README, section CI. The clean-clone CI run of commit 79d02d5 took 3082 s of wall time and 17,311 CPU-s (289 CPU-minutes), which misses the specification's aim of 30 minutes and the plan's 200 CPU-minutes (signoff/pending, ci-cost). The vco, model and divider benches miss their CPU budgets of the plan (signoff/pending, vco-cost, model-cost and divider-cost).
   * - 13
     - The clock gate's flip-flops and latch are clocked by the ring, which stops when the bias is off, so at power-up they can wake open, and a reset that turns the bias off with the gate can freeze clk_out high.
     - Costs margin on the glitch-free clock.
     - The gate is cleared while en is low and waits about ten ring cycles after en rises. Clearing CTRL.EN gates clk_out 4 reference cycles before the bias turns off.
     - clkgate bench (power-up with enable high and low, en low while enable is high, 20 enable phases), rows clkgate_pulse and clkgate_gated at tt, ss and ff, and the logic bench's clear_enable case.

Review of the drawn cells, the jitter estimate and the crossings
-----------------------------------------------------------------

After the prescaler and the retimer were drawn and the noise bench was built, the landed design was read as a whole by a review that had no part in it. It reran the noise, pfdcp, divider and loop benches at ss, ran the logic through register sequences of its own in an Icarus bench around a behavioural loop, and planted the swallow slip in a copy of the layout. Each finding comes from a run. The plan was then revised and read once more by hand, which brought findings 23 to 26.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - One unit-size V-to-I output diode set the gate of all 96 ring sinks, so its flicker moved the whole ring while the sinks' own noise averaged. The jitter estimate at ss was 78.4 ps against 15 ps, 78.1 ps of it from the V-to-I.
     - Blocks the jitter row.
     - Low-threshold starving sinks in the ring (nfet_01v8_lvt) and a V-to-I scaled twelve times with low-threshold nfet mirrors, each device written once with m and mult. C3 is 0.295 pF, so that the V-to-I's 109 fF input keeps the design's 0.42 pF, and a 1.3 pF gate capacitor on vmid inside the V-to-I holds vmid against the kicks of the twelve pairs.
     - Noise bench at ss, row jitter, with each source's share printed. In the CI run of commit e2c205c the estimate at ss is 11.19 ps, 9.84 ps of it from the V-to-I and bias.
   * - 15
     - The bit-0 MOS capacitors' channel nodes and the MIM bottom plates floated while their bit was off. From the operating point at ss the ring crept by +0.36 % over about 0.8 µs, so the tuning curves and the loop bench's ten transistor cycles measured the drift as if it were tuning.
     - Costs the model_agreement margin and blocked the V-to-I fix.
     - Each band capacitor has a minimum pfet, gated by its band bit, that shorts it while the bit is off. Every node then has a DC path in both states of its bit.
     - vco bench, own row ring_drift at tt, ss and ff (drift_pct, the frequency change at vmid from 20–40 ns to 250–300 ns, worst of band 0 and the band nearest 1.12 GHz), and the loop bench's anchor. In the CI run of commit e2c205c ring_drift is 0.001 % at tt and ss and 0.000 % at ff, the transistor ring held at the preset changed by at most 0.005 % over the ten cycles at any corner, and model_agreement is 5.7, 5.4 and 6.0 % at tt, ss and ff, against 16.2 % at ss before.
   * - 16
     - Static phase error at ss was 131.1 ps against 150 ps (3σ of 20 samples). With 20 samples the 95 % upper bound of σ is 1.37 times the estimate, so the margin could not be shown.
     - Costs margin on static_phase_error.
     - The detector's flip-flops, reset driver, output buffers and pass gates are four times the logic size, and the pump's steering and replica switches twice as wide.
     - pfdcp bench at tt, ss and ff with 20 mismatch samples, row static_phase_error. 70.5, 75.7 and 56.6 ps at tt, ss and ff in the CI run of commit e2c205c, against 131.1 ps at ss before.
   * - 17
     - With up held on at ss, 125 °C, code 22, the pump's dummy driver carried only 32 of 35 µA and the dummy node fell to 0.17 V, so long pulses in search and relock dump charge at each switch-over.
     - Costs margin on relock and cold start.
     - The dummy driver is a folded cascode with a 240 µA tail and a 16-unit input pair, good for about 230 µA, three times the pump current at code 31, and the dummy capacitor is 4 pF. Its transconductance at code 22, not its current, set the size. From commit 92d4a68 the driver is a class-AB stage, a folded-cascode first stage with a 10 µA tail driving eight-unit outputs that rest at about 33 µA at tt, and the dummy capacitor is 8.5 pF (Design failures, section Pump power attempts).
     - pfdcp bench, own row dummy_follow at tt, ss and ff. 36.9, 32.9 and 42.3 mV at tt, ss and ff in the CI run of commit e2c205c, and 36.8, 34.1 and 40.0 mV with the class-AB driver (`signoff sim signoff/cindel.toml pfdcp` at each corner on commit 92d4a68).
   * - 18
     - A legal ratio write during SEARCH could take the count in flight, made at the old ratio, as the first band's result. Of the writes of N = 14 at each cycle of an N = 28 search, 5 ended in CAL_FAIL or in ACQUIRE on a wrong band with a wrong pump code.
     - Blocks cold start after a write.
     - A restart discards the count in flight, and a restart wins over a done on the same edge.
     - Logic unit testbench case restart_sweep_n28_to_n14 (a write at every cycle of one search, each ending locked on a band whose window holds the new ratio, with ICP = round(704·N/M)).
   * - 19
     - The lock detector's hold-off after a walk step ended on the first cycle that the window returned. Near back for 2 cycles and then low for 6 gave loss of lock, a gated clk_out and a new search.
     - Costs margin on relock.
     - The hold-off ends only after the window has held for 8 cycles, with the 160-cycle limit kept.
     - Logic unit testbench cases walk_holdoff and walk_holdoff_limit.
   * - 20
     - A BAND write while locked left clk_out running for 8 cycles with the ring 48 % slow, and the datasheet did not say that an override replaces the search.
     - Costs margin on the glitch-free clock.
     - A BAND write while locked clears lock and any walk, gates clk_out, counts the new band and acquires with the code from that count. The datasheet states it.
     - Logic unit testbench cases band_write_locked and band_write_during_walk.
   * - 21
     - The swallow fault patched only the prescaler's schematic, which no bench simulates since the prescaler was drawn, so the divider bench could not fail.
     - Leaves the divider row without a planted fault.
     - The fault plants the slip (swallow gate from q1b in place of q3) in both the schematic and the layout script, and is built with make layout. The patched layout passes DRC and LVS.
     - Faults check on the project's row prescaler_modulus, whose modulus bench clocks the extracted prescaler alone at the top of the divider's ramp through every modulus sequence that the counters ask for. The patched copy gave 89 wrong periods of 91 at tt, ss and ff in design runs of the modulus bench. The faults check of the CI run of commit e2c205c caught the slip on row divider, and that of commit 85a63e7 on row prescaler_modulus.
   * - 22
     - The crossing runs simulated the drawn cells' schematics, which lost their wire loads when drawn, and ran the model bench at one crossing only.
     - Costs margin on the crossing claims.
     - The crossings simulate the extraction of the drawn cells, and the model bench runs at all four crossings.
     - The crossing runs on the Crossing runs page: vco and clkgate at slow_cold, fast_hot_low, slow_low_rc and fast_high_rc on commit 539c3e4, and model and pfdcp at the same crossings on commit 0418e30, after the pump code's constant moved to 704, in the whole PLL's configuration, crossings/cindel.toml, which extracts the prescaler and retimer from their layouts as signoff/cindel.toml does. The divider ran in the drawn cells' configuration, crossings/prescaler.toml, at all four crossings and with its walk at 1.5 GHz and ramp to 2 GHz at slow_cold and slow_low_rc, on commit 074d600, since band 0 with vtune at the supply runs above 1.35 GHz at both. Every row run there was met at every crossing on those commits. The vco, clkgate, pfdcp and model runs came before the clock buffer's resize and the pump's class-AB dummy driver, and the Crossing runs page lists them as stale (finding 32). The least crossover, 1.042 MHz at slow_low_rc, is the one that the constant of 704 raised from 0.968 MHz (Design failures, section Pump code).
   * - 23
     - The count reads 30 or 31 at N = 28 with band 0 at 1065.9 MHz at ss, and a count of 30 fails the window test, so half of all start phases of a cold start at N = 28 ended in CAL_FAIL. The window margin of 0.88 % left out the count's 3.6 % step.
     - Blocks cold start and calibration at ss.
     - The band bank is 1.19 times larger and the V-to-I carries 15 % more current, so band 0 at ss centres at 1114.8 MHz (at least 1085 MHz needed) and band 15 at ff at 632.8 MHz (at most 647.5 MHz). The count also settles for 4 reference cycles after each band change, because a first sample taken on the band change let a count read two low at ss.
     - vco bench row window_margin, now on the logic's integer test with the count rounded down and up, and the logic unit testbench's cold starts at N = 14, 21, 27 and 28 from 48 start phases over one fb period with the ss and ff centres of the vco bench (cases cold_start_phases_*). In the CI run of commit e2c205c window_margin is 4.58, 2.69 and 1.75 % at tt, ss and ff, and no start phase of any phase-swept cold start failed. With the new centres, a first sample taken on the band change once made a count read two low (1 of 48 phases at ss, N = 27). The count now settles longer, and the case count_after_slowest_band_ss_n20 covers it.
   * - 24
     - An off band node follows about 0.9 of the ring's swing. Tied to vss it forward-biases the switch's junction, tied to vdd it reaches 2.4 to 2.6 V, and a low resistance loads the ring through the off capacitor.
     - Costs margin on range and reliability.
     - The off node is shorted to its own ring node by the pfet of finding 15, so it follows that node within the rails and needs no mid-supply level. Resistors of 0.5 MΩ to a local level were tried and cost band 0 3.7 % through their own capacitance (Design failures, Floating band capacitor nodes drifted the ring).
     - vco bench rows at tt, ss and ff, and ring_drift. The range, overlap and window rows hold at every corner in the CI run of commit e2c205c.
   * - 25
     - A BAND write while locked during a walk left lock high under the hold-off while the walker went on with the old band's M and code.
     - Costs margin on the glitch-free clock.
     - As finding 20. The write clears the walk with lock.
     - Logic unit testbench case band_write_during_walk.
   * - 26
     - Every legal write during SEARCH restarts it, about 5 µs, so writes closer than that never let it finish.
     - Costs margin on cold start.
     - Stated in the datasheet as a rule for software. Counts that do not depend on the target would be needed to keep them across a restart.
     - Logic unit testbench case back_to_back_search_writes.

Review of the release, and of the second stage
----------------------------------------------

The release candidate of commit 1d6bcae was read as a whole by a review that had no part in it: the circuits with their operating points at the corners and crossings, the logic in its own Icarus sequences and phase-swept cold starts, the model against a phase-domain model of the review's own, the documents and tests, and the README's commands in a clean clone. It ran at the crossings the rows that had never run there. The plan's second stage was then read by a further review, which worked cases by hand and in a small phase-domain model. Each finding below comes from a run unless it says otherwise. A finding whose part comes later stands on the pending list under the key in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The class-AB dummy driver biases its floating pair from a pfet diode over a low-threshold pfet diode over an nfet sink. At ss, −40 °C and 1.71 V the diodes take 0.975 and 0.727 V and leave the sink 8 mV, so each output device rests at 6 µA against 37 µA. dummy_follow reached 93.4 mV without mismatch and 77.8 to 119.2 mV in all 20 samples at slow_cold, against 50 mV, and the node took 2.15 µs to settle after en. No corner of the three meets cold with low supply.
     - Misses a project row inside the specified range.
     - Every bias stack keeps 150 mV across its current source at ss, −40 °C and 1.71 V. A case found at a crossing stays as a row through the row's at key.
     - pfdcp bench, the project's rows dummy_follow_cold and dummy_settle_cold at ss with temp −40 and vdd 1.71 through the at key, each with its 20 mismatch samples, and the bench's log of each bias stack's headroom. The crossing runs on the circuits of a release (pending key crossings-rerun).
   * - 28
     - The README's first command, make, stopped after 26 s in a clean clone with no file build/layout/prescaler.gds, because the loop target did not build the layout, and then printed nothing for 11 minutes while the loop bench ran.
     - Blocks a new user.
     - Every make target that runs a bench builds the layout and the models first. signoff sim keeps a bench's own output in the run's command.log, so the Makefile follows that log on the terminal while the bench runs and prints signoff's figures when it ends. The README gives each long target's run time and cores.
     - make in a clean clone (README, section Use). In a clean clone of commit e4bdf7d held to one core, make built the models and the layout, showed the loop bench's progress as it ran, and ended with exit 0 after 291 s, with lock at tt and a model agreement of 7.4 %.
   * - 29
     - The whole PLL's cell had no pins for fb and near, which the control logic takes as inputs, so the delivered cell and the delivered logic could not be wired together. The benches reached them by hierarchical names.
     - Blocks integration.
     - The cell brings out fb, near, assist_up and assist_down beside the ports it had, so every signal that cindel_control reads or drives is a port. The loop and power decks probe fb at the pin.
     - The datasheet's table of the cell's ports against the logic's (section Ports). The deck that runs the logic around the transistor PLL through one ±1 step comes with the integration views (pending key integration-deck).
   * - 30
     - pytest.approx keeps an absolute tolerance of 1e-12 beside rel, which is larger than jitters in seconds and charges in coulombs. Doubling the jitter passed all 24 noise tests, and a 100 times larger pump charge passed all 44 pump tests. No test reached the code that turns the ISF and device noise into phase noise.
     - Leaves the jitter row without a working known-answer test.
     - Comparisons of small physical values take abs=0 or compare in ps, fF and fC, and a closed-form test of a sine ISF with white current noise reaches the phase-noise path.
     - tests/test_noise_closed_form.py, tests/test_pump_ripple.py and the tightened noise and pump tests. A scratch copy with each of ring_phase_noise, ring_noise, bias_noise, pump_noise, starving_gains, resistor_phase_noise and the pump's charge, current and ripple functions doubled in turn failed at least one test each time.
   * - 31
     - The datasheet's model table gave figures of an earlier run (least crossover 1.349 against 1.351 MHz at ss, spur −93.3 against −100.76 dBc), and this page still gave the pump constant as 640 and an old CI time.
     - Costs trust in the documents.
     - doc/rows.py writes the datasheet's tables of figures between their markers from the run that writes the rows page, with each bench's figures read from its log. The hand-copied tables moved to the Design failures page, section Figures of earlier runs.
     - tests/test_rows.py (tables between their markers, rows and bench figures, and a missing or garbled input that fails). The tables were first written from the clean-clone CI run of commit 1152358.
   * - 32
     - The release's crossing runs came before the clock buffer's resize and the class-AB driver, so finding 27 went unseen. Run at the crossings on commit 1e832e7, the jitter estimate came to 8.9 to 11.2 ps, the power to up to 11.4 mW at ff, the loop locked at slow_cold with 7.1 % agreement, and clk_out rose in 101.7 ps there against the plan's 100 ps.
     - Costs margin on every crossing claim.
     - crossings/table.py reports every run whose bench simulates a file that a later commit changed, and marks its rows stale. The crossing runs are repeated on the circuits of a release.
     - tests/test_crossings.py, and the stale runs on the Crossing runs page. The rerun comes with a release (pending key crossings-rerun).
   * - 33
     - An out-of-band write on the cycle that lock is declared lets clk_out run for one reference cycle before it is gated. A walk that the band cannot finish keeps clk_out running for 164 reference cycles before loss of lock, seen only with a band's reach narrowed to 0.85 to 1.10.
     - Costs margin on the glitch-free clock.
     - Test a pending write before entering LOCKED, and gate clk_out when the walker gives up.
     - Logic unit testbench cases, not built yet (pending key logic-finding-33).
   * - 34
     - The pump code assumes that Kvco is a fixed share of fc, but the share runs from 0.398 to 0.519 over the bands at ss. A phase-domain model with a fixed share gave a least crossover of 1.86 MHz at ss where the project's fits give 1.35 MHz, and slow_low_rc gives 1.042 MHz against the limit of 1 MHz.
     - Costs margin on bandwidth.
     - The code follows each band's measured gain and the ratio's place in its window.
     - Model rows at every corner and crossing, with the code by band (pending key code-by-band).
   * - 35
     - An assist packet started at the divider's load leaves about 1.1 ring periods of phase, because vtune lags the DAC by about 16 ns. Started after the logic's two-flop crossing, it relocks N = 14 to 15 in up to 1.1 µs, against 175 to 200 ns when it starts at the falling edge that presents the word (phase-domain model, no circuit run).
     - Costs the relock_fast row.
     - The DAC into C1 turns on at the falling reference edge that presents the word, for one reference period.
     - Model relock with the assist at every ratio, and one assisted step on transistors (pending key assist-c1).
   * - 36
     - A DAC unit of vmid/R makes the step on C1 follow 1/(R·C), 0.74 to 1.32 over the spreads, and with a 15 % gain error the packet lands at 0.64 to 1.52 of its target. Relock with the assist then took up to 1.05 µs at an ss-like setting (phase-domain model, no circuit run).
     - Costs the relock_fast row.
     - The unit current comes from vmid across a switched-capacitor resistor clocked by the reference, so the step on C1 is a ratio of capacitors.
     - Packet bench against C_total·fref/Kvco at every corner (pending key assist-c1).
   * - 37
     - One constant per band cannot hold the crossover, because within a band the gain moves ±8.6 % over the window, the count adds ±3.1 % and rounding ±2.6 %. Lifting the slow crossing's 1.042 MHz to the nominal would need code 37 of 31 (worked by hand and in a phase-domain model).
     - Costs margin on bandwidth.
     - The code takes the ratio's place in the window as well as the band, with the crossover aimed at 1.25 to 2.6 MHz everywhere. A gain measured by a second count is the fallback.
     - Model rows at every corner and crossing (pending key code-by-band).
   * - 38
     - The window's factors multiply. A ratio at the top edge with a count one high, in a tile that heats from −40 to 125 °C, needs +19.5 % of reach, and the bottom edge −24.2 %, where the schematic reaches +18.7 % and −23.8 % at ss. A slower drawn ring with more fixed capacitance has less (worked by hand).
     - Costs margin on relock after drift.
     - The vco bench prints each window band's reach, a project row holds it, and a ring that falls short gets more reach rather than a wider window.
     - vco bench, the project's rows reach_above (at least 19.5 %) and reach_below (at least 24.2 %) at tt, ss and ff, on the extracted ring.
   * - 39
     - The CPU table priced the faults at 1800 CPU-s, while the pump fault alone reruns the model at three corners (2461 CPU-s in the CI run of commit 79d02d5), and it left out the new benches, so the total came to at least 13,000 CPU-s against 12,000. The swallow fault reruns the modulus bench (59 CPU-s), not the divider.
     - Costs margin on CI time.
     - Faults priced as the bench they rerun at their corners, tighter bench targets, and a reserve of 1000 CPU-s within 12,000.
     - CI CPU from /usr/bin/time on a clean clone, by bench in the README, section CI (pending key ci-cost).
   * - 40
     - A band and code found at 125 °C gave 3.139 MHz at −40 °C (ff), as Icp·R1 stayed flat while centres rose 12 to 20 %.
     - Costs bandwidth.
     - A β-multiplier share in iref_cp.
     - Model rows hold_bandwidth_low, hold_bandwidth_high, hold_phase_margin.
