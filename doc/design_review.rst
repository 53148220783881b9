Design review
=============

The plan of Cindel was reviewed before design started, by reviewers who had worked on no part of it and who received only the specification and the plan. They worked concrete cases through it by hand and with small phase-domain models. No circuit was simulated in that review. Each finding below is stated as this project understands it, with the run that now covers it. A finding whose test does not exist yet stands on the pending list (signoff/pending) under the key given in the last column.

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
     - vco bench at tt, ss and ff (rows range_low, range_high, band_overlap). The crossing runs are pending (key crossings).
   * - 2
     - With the loop zero at a sixth of the crossover, the relock tail follows R1·C1, which is 1.35 times longer at ss. A ratio step from 15 to 14 at ss settled only after 2.05 to 2.27 µs.
     - Blocks the relock row.
     - Crossover 1.9 MHz, zero at ωc/4.5, C2 pole at 12·ωc, R3·C3 pole at 20·ωc. The filter in circuits/lpf.spice has these values.
     - Model relock row at every corner. Pending (cindel:spec:relock).
   * - 3
     - The pump code followed the band index, which assumes a band keeps its frequency over the corners. At ss the search picks a faster band, the code falls, and the crossover moves by 1.83:1 between ss and ff.
     - Costs bandwidth and relock margin.
     - ICP = round(20·N·fref/fc) with fc the band centre that was measured. The loop bench already sets ICP this way from the tuning curve it measures at the corner.
     - Model bandwidth and margin rows. Pending (cindel:spec:bandwidth_low, bandwidth_high, phase_margin).
   * - 4
     - The four-step search reached band 0 only after four "too slow" decisions and never counted it. At ss a reachable N = 26 and an unreachable N = 28 gave the same trace, so calibration failure was either false or never raised, and acquisition then waited forever.
     - Blocks cold start and the logic bench.
     - Count the chosen band and its nearer neighbour and keep the nearer. Raise CAL_FAIL when the target lies beyond ±20 % of every measured centre. Acquisition gives up after 160 cycles, searches once more, then fails.
     - Logic bench and model cold start. Pending (cindel:spec:logic_bench, cold_start).
   * - 5
     - A 12 % in-band rule is narrower than the range the end bands must serve. At ff, N = 14 to 16 lie 9 to 21 % below band 15's centre, so a legal ±1 step went to a new search of about 7 µs.
     - Blocks relock at ss and ff.
     - A ratio is in band within ±20 % of the measured centre, the 1.71 V fine range less the count error.
     - Model relock at every ratio and corner, and the logic bench. Pending (cindel:spec:relock, logic_bench).
   * - 6
     - tc reaches the retimer through two clock-to-output delays and the count decode, about 1 ns at ss, which is longer than the 741 ps period at 1.35 GHz. With tc in the retimer's setup window the feedback edge jumps by a ring period from cycle to cycle.
     - Blocks the divider rows.
     - The retimer takes tc only on the ring edge that a prescaler phase selects, the second or third after pout in both moduli. The divider bench prints the retimer's setup slack.
     - Divider bench at tt, ss and ff (rows divider, divider_periods, figure retime_slack_ps). The extracted run is pending (key prescaler-layout).
   * - 7
     - During a relock the feedback edge moves by up to 7.6 ns, so the counters' load can cross the reference's falling edge where new words appear. A second write can then load a torn word such as 31 or NA = 0. A write from 24 to 20 at ss peaked at 17 to 24 ns of phase error, close to a cycle slip.
     - Costs margin on the glitch-free ratio change.
     - Ratios are applied only in lock, as a walk of ±1 steps, each after 8 cycles of held window. A write during a walk retargets it. The lock detector's holdoff ends when the window returns, with a 160-cycle limit.
     - Logic bench with back-to-back writes and a large in-band write. Pending (cindel:spec:logic_bench). The divider bench prints the load margin to the ratio word's change.
   * - 8
     - The transistor loop run needed 4.2 to 6.3 µs of simulated time, and fits, model and loop in one chain took at least 31 CPU-minutes. Faults and the extracted configuration were missing from the CPU budget.
     - Costs margin on CI time.
     - Preset vtune near the lock voltage and compare over a short window. The loop bench runs the tuning fit and the transistors only.
     - CI wall time and the loop bench's CPU seconds, both recorded in the README.
   * - 9
     - A divider that drops pulses above its highest frequency reads as too slow. At ff the search probes bands near 1.75 GHz, so a slow divider would steer the search further up and end in band 0.
     - Blocks cold start at ff.
     - The divider counts correctly up to the highest band centre at every corner.
     - Divider bench: a fixed walk at 1.5 GHz at tt and 1.9 GHz at ff, and fmax_mhz from a ramp to 2 GHz. Model cold start at N = 28 at ff is pending (cindel:spec:cold_start).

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
     - clk_out is to be stopped glitch-free before a search changes the band and released at lock. The rule is in the datasheet's planned control logic. The clock buffer has no gate yet.
     - Not built. Pending (second-review-1) until the logic and a gated clkbuf exist, with a bench that checks the shortest clk_out period across an out-of-band write.
   * - S2
     - A single ramp shows each ratio at only one or two frequencies, so N = 27 and 28 were never divided above about 1.0 GHz and a miscount there would pass.
     - Hides a divider failure at the slow corner.
     - The divider bench walks N from 14 to 28 and back at a fixed 1.35 GHz at ss, 1.5 GHz at tt and 1.9 GHz at ff, and keeps the ramp only for fmax_mhz.
     - Divider bench at every corner, row divider.
   * - S3
     - With slow transistors, low R and C, 1.71 V and 125 °C, band 0 with vtune at the rail runs above 1.35 GHz. A divider that fails there reads slow and latches the loop high.
     - Blocks lock at that crossing.
     - The divider must count to the clamped top of any band at that crossing. A scratch run of the vco bench at that crossing, made before the bench carried the wire loads between the ring and its buffers, put band 0 at 1552 MHz with vtune at the rail, and a scratch ramp of the divider at ss (125 °C, 1.71 V) divided correctly to 1985 MHz. Neither run is in CI.
     - Crossing runs and cold start at that crossing. Pending (crossings, cindel:spec:cold_start).
   * - S4
     - A divider that stops or never starts completes no output period, so a count of wrong periods alone stays at zero and passes.
     - A dead divider would pass.
     - The divider bench judges every scheduled output period and counts a missing or extra one as wrong, and it fails when fewer than 60 periods are judged. Unit tests feed it a dead divider and a missing period.
     - Divider bench rows divider and divider_periods, and tests/test_divider_bench.py. The extracted configuration will use the same bench.
   * - S5
     - A band calibrated at 27 °C drifts by about 6 % by 125 °C. A ratio 20 % from the stored centre then counts as in band but needs more than the fine range, so vtune leaves the range where the pump holds its matching.
     - Loses lock or static phase error after heating.
     - A ratio more than 10 % from the measured centre is treated as out of band whenever another measured band lies nearer. The rule is in the datasheet's planned control logic.
     - Not built. Pending (second-review-5) until the logic exists, with a model case that calibrates at one temperature extreme and steps the ratio at the other.
