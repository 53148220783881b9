# Cindel

Cindel is a per-tile clock PLL for a many-tile accelerator, on SKY130 at 1.8 V ± 5 % from −40 to 125 °C. It multiplies a 40 MHz reference by an integer N from 14 to 28, so the tile clock runs from 560 MHz to 1.12 GHz. A tile moves between DVFS levels by writing a new N while the loop runs, so the feedback divider's speed and its glitch-free ratio change are the centre of the design.

The loop is an integer-N charge-pump PLL. A tristate PFD drives a current-steering pump whose up and down currents are matched by a replica loop, into a third-order passive filter of res_high_po and cap_mim_m3_1. A V-to-I converter turns vtune into the starving current of a three-stage pseudo-differential ring with 16 switched-capacitor bands. The V-to-I is twelve low-threshold units in parallel, because the flicker of the diode that sets all 96 starving sinks sets the jitter, and a pfet shorts each band capacitor while its bit is off, so no capacitor node floats and the ring holds its frequency from its first periods. The divider is a pulse-swallow design: a 4/5 Johnson-counter prescaler whose AND gates are merged into its flip-flops, NA and NB down-counters that load a new ratio only at their terminal count, and a retiming flip-flop that takes the divided edge on a ring edge chosen by a prescaler phase. The clock buffer has a glitch-free gate, so the tile never sees the frequencies of a band search.

The control logic in SystemVerilog calibrates the loop. It searches the band by counting the divided clock, keeps the count M of the chosen band, sets the pump code ICP = round(704·N/M) so that the loop bandwidth holds across ratios, bands and corners, declares lock, and walks a new ratio in steps of one while the loop runs. A ratio outside the band's window gates clk_out and searches again.

```
 ref_clk ──►┌─────┐ up/dn ┌────┐  ┌───────────┐ vtune ┌──────┐ iosc ┌─────────────────┐ ┌────────┐
  40 MHz    │ PFD ├──────►│ CP ├─►│ LPF (3rd) ├──────►│ VtoI ├─────►│ ring, 3 stages, ├─►│ clkbuf ├─► clk_out
         ┌─►└──┬──┘       └─▲──┘  └─────▲─────┘       └──────┘      │ 16 SC bands     │ │ + gate │
         │     │ near       │ ICP[4:0]  │ preset, vmid              └───────┬─────────┘ └───▲────┘
   fb    │     ▼            │           │                                   │ divbuf    clk_enable
      ┌──┴───────┐   ┌──────┴───────────┴──────┐   ┌──────────────┐         ▼               │
      │ retimer  │◄──┤ control logic (SV)      ├───┼──────────────┼─────────────────────────┘
      └──▲───────┘ N │ sequencer, band search, │   │ bias: β-mult,│   ┌───────────┐ mc ┌──────────┐
         │ tc, ph    │ lock detect, registers  │   │ start-up,    │   │ prescaler ├◄──►│ NA / NB  │
         │           └─────────────────────────┘   │ V/R refs     │   │ 4/5       │ ck │ counters │
         └─────────────────────────────────────────┴──────────────┘   └───────────┘───►└──────────┘
```

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout. The prescaler, the retimer and the ring are drawn, and every bench that uses them simulates their extracted netlists, with the rest of the PLL as schematics: the ring in the vco, clkgate, noise, power, model and loop benches, and the prescaler and retimer in the divider, modulus, power and loop benches and the divider fit of the model. Every other block is simulated from its schematic: kit devices with junction areas and wire loads estimated from a floorplan sketch. The model figures come from the behavioural loop in ngspice, whose oscillator, pump, detector, divider and filter are fitted to transistor runs of the blocks at the same corner. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C).

| Row of the specification | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| range_low, lowest band at the low end of the control range (MHz) | at most 560 | 231.78 | 206.04 | 258.76 | schematic with the ring extracted, vco |
| range_high, highest band at the high end of the control range (MHz) | at least 1120 | 1769.6 | 1372.5 | 2408.2 | schematic with the ring extracted, vco |
| band_overlap, least overlap of adjacent bands over the control range, as a share of frequency (%) | at least 1 | 84.79 | 57.31 | 128.84 | schematic with the ring extracted, vco |
| static_phase_error, static phase error with mismatch, before trim, worst over the control range and pump codes (ps), mean ± 3σ of 20 mismatch samples | −150 to 150 | −52.916 to 55.479 | −44.065 to 49.829 | −43.788 to 8.764 | schematic, pfdcp |
| bandwidth_low, least unity-gain frequency of the open loop over every ratio and band (MHz) | at least 1 | 1.766 | 1.767 | 1.73 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| bandwidth_high, greatest unity-gain frequency of the open loop over every ratio and band (MHz) | at most 3 | 2.221 | 2.367 | 2.172 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| phase_margin, least phase margin over every ratio and band, with the sampling delay (°) | at least 50 | 57.43 | 55.26 | 56.82 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| relock, relock after a ratio step of +1 or -1 within the band, worst over every ratio (µs) | at most 2 | 1.076 | 1.426 | 0.776 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| relock_fast, stretch, relock after an in-band ratio step, stretch (µs) | at most 1 | 1.076, missed | 1.426, missed | 0.776 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| cold_start, reset release to lock, band search included (µs) | at most 12 | 9.771 | 9.896 | 9.696 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| reference_spur, stretch, reference spur from the pump's measured ripple charge and the oscillator gain (dBc) | at most −40 | −80.49 | −82.05 | −76.41 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| lock_typical, transistor PLL reaches and holds lock from preset codes | at least 1 | 1 |  |  | model settling run and ten transistor cycles on the schematic with the prescaler, retimer and ring extracted, loop |
| lock_corners, transistor PLL reaches and holds lock from preset codes | at least 1 | 1 | 1 | 1 | model settling run and ten transistor cycles on the schematic with the prescaler, retimer and ring extracted, loop |
| model_agreement, model against transistors on the response to a reference phase step (%) | at most 20 | 11.5 | 11.3 | 9.5 | model against ten transistor cycles on the schematic with the prescaler, retimer and ring extracted, loop |
| jitter, integrated jitter 10 kHz to 20 MHz at 1.12 GHz, estimated from simulated sensitivities and device noise (ps) | at most 15 |  | 9.551 |  | estimate from sensitivities and device noise on the schematic with the ring extracted, noise |
| power, supply power of every transistor block at 1.12 GHz (mW) | at most 15 | 13.882 |  |  | schematic with the prescaler, retimer and ring extracted, power |
| logic_bench, failed checks of the self-checking bench around the loop model | at most 0 | 0 |  |  | model with the logic in d_cosim, logic |
| logic_cases, cases run by the logic bench, among them a calibration that cannot succeed | at least 6 | 12 |  |  | model with the logic in d_cosim, logic |
| logic_reset, outputs that are unknown after reset in Icarus | at most 0 | 0 |  |  | RTL in Icarus, logic |
| logic_slack, worst setup and hold slack of the routed logic at the slow and fast corners with a 5 % derate (ns) | at least 0 | 0.1503 |  |  | routed logic of the stock flow with its own parasitics, flow |
| logic_routing, violations left after detailed routing | at most 0 | 0 |  |  | routed logic of the stock flow with its own parasitics, flow |
| divider_extracted, extracted prescaler and retiming flop driving the schematic counters: output periods that are not N input periods, every modulus sequence up to 1.35 GHz | at most 0 | 0 | 0 | 0 | extracted prescaler and retimer, divider |
| divider_periods, output periods judged by the divider bench, so that a divider that stops cannot pass | at least 60 | 66 | 66 | 66 | extracted prescaler and retimer, divider |
| ring_range_high, extracted ring, loaded by the schematic output and divider buffers and driven by the schematic V-to-I and bias: highest band at the top of the control range, vtune = vdd - 0.45 V (MHz) | at least 1120 | 1769.6 | 1372.5 | 2408.2 | extracted ring, range |

| Row of the project | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| clkgate_pulse, shortest clk_out pulse across enable changes and power-up, as a share of the ring period | at least 0.45 | 0.4749 | 0.4612 | 0.486 | schematic with the ring extracted, clkgate |
| clkgate_gated, clk_out pulses while the gate must hold it low | at most 0 | 0 | 0 | 0 | schematic with the ring extracted, clkgate |
| window_margin, least margin, N = 14 to 28, by which 32 N lies inside some band's window of 0.85 M to 1.06 M on the logic's integer test, M = count N with the count of fb edges over 32 reference cycles at vmid rounded down and up (%) | at least 0 | 2.69 | 2.69 | 4.58 | schematic with the ring extracted, vco |
| reach_above, least reach of a window band above its centre, f at vtune = vdd - 0.45 V over f at vmid, less 1, over the bands whose window of 0.85 M to 1.06 M the logic takes for some N = 14 to 28 on either rounding of the count, where the window's top edge needs 1.06 x 1.033 x 1.091 = 1.195 of the centre (%) | at least 19.5 | 26.73 | 21.1 | 33.93 | schematic with the ring extracted, vco |
| reach_below, least reach of a window band below its centre, 1 less f at vtune = 0.45 V over f at vmid, over the same bands, where the window's bottom edge needs 0.85 x 0.973 / 1.091 = 0.758 of the centre (%) | at least 24.2 | 43.08 | 32.63 | 56.32 | schematic with the ring extracted, vco |
| ring_drift, magnitude of the ring's frequency change at vtune = vmid from 20-40 ns to 250-300 ns after the operating point, as a share of the first, the worse of band 0 and the band nearest 1.12 GHz (%) | at most 0.05 | 0.001 | 0 | 0 | schematic with the ring extracted, vco |
| hold_bandwidth_low, least unity-gain frequency of the open loop with the band and code found at the other end of the temperature range, over every ratio the held window admits (MHz) | at least 1 |  | 1.237 | 2.073 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| hold_bandwidth_high, greatest unity-gain frequency of the open loop with the band and code found at the other end of the temperature range, over every ratio the held window admits (MHz) | at most 3 |  | 2.367 | 2.591 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| hold_phase_margin, least phase margin, with the sampling delay, with the band and code found at the other end of the temperature range, over every ratio the held window admits (°) | at least 50 |  | 55.26 | 55.48 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| hold_reach, ratios that a held window admits but whose frequency lies outside the held band's control range at the corner's temperature | at most 0 |  | 0 | 0 | model on block fits to the schematic with the prescaler, retimer and ring extracted, model |
| prescaler_modulus, prescaler output periods that are not the modulus that mc selects, over the 4/5 sequences that the counters ask for at N = 14 to 28 and a run of eight fives, clocked at 1.45 GHz at ss and 2 GHz at tt and ff | at most 0 | 0 | 0 | 0 | schematic with the prescaler and retimer extracted, modulus |
| dummy_follow, largest distance of the pump's dummy node from vcp through a 100 ns up pulse and a 100 ns down pulse at code 23, the largest that the logic picks, vcp held at 0.45 V and at vdd - 0.45 V, in every mismatch sample (mV), the least and the greatest of 20 mismatch samples, each judged | at most 50 | 22.64 to 29.15 | 26.48 to 32.23 | 18.6 to 25.38 | schematic, pfdcp |
| dummy_follow_cold, dummy_follow at the slow, cold crossing, ss with -40 C and 1.71 V, in every mismatch sample (mV), the least and the greatest of 20 mismatch samples, each judged | at most 50 |  | 15.86 to 21.71 |  | schematic, pfdcp |
| dummy_settle_cold, time from en's rise until the pump's dummy node stays within 5 mV of vcp, bias and pump started from off with the switches idle at code 23, vcp held at 0.45 V and at vdd - 0.45 V, against the sequencer's 2 us bias wait, at the slow, cold crossing in every mismatch sample (µs), the least and the greatest of 20 mismatch samples, each judged | at most 2 |  | 0.687 to 1.181 |  | schematic, pfdcp |

| Further figure | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| ring and V-to-I power near 1.12 GHz (mW) | 11.17 | 8.45 | 15.21 | schematic with the ring extracted, vco |
| clkbuf power into 250 fF (mW) | 1.490 | 1.362 | 1.637 | schematic with the ring extracted, vco |
| clk_out duty cycle (%) | 52.4 | 53.8 | 51.0 | schematic with the ring extracted, vco |
| clk_out rise and fall, 20 to 80 % (ps) | 73.5, 71.0 | 87.3, 91.3 | 61.8, 54.1 | schematic with the ring extracted, vco |
| divider fmax on the ramp (MHz, the ramp's top where nothing failed) | 2000 | 1450 | 2000 | extracted prescaler and retimer, divider |
| retimer setup slack (ps) | 541 | 421 | 436 | extracted prescaler and retimer, divider |
| jitter by source at ss: V-to-I and bias, ring, filter resistors, pump (ps) | | 8.76, 2.32, 2.63, 1.45 | | estimate on the schematic with the ring extracted, noise |
| free-running phase noise at 1 and 10 MHz, ring with V-to-I (dBc/Hz) | | −87.5, −108.8 | | estimate on the schematic with the ring extracted, noise |
| relock with CTRL.RELOCK_ASSIST set, worst in-band ±1 step (µs) | 1.176 | 1.501 | 0.926 | model, model |
| model settle time to ±250 ps from the 2 ns start (µs) | 0.526 | 0.451 | 0.551 | model, loop |
| transistor phase error, first and tenth cycle (ps) | 1997, −265 | 1998, −159 | 1996, −372 | transistors with the drawn cells extracted, loop |
| band, pump code and lock voltage of the loop bench | 2, 22, 0.889 V | 0, 22, 0.837 V | 5, 22, 0.956 V | tuning of the extracted ring, loop |
| routed control logic: worst setup slack at the slow corner, worst hold slack at the fast corner | 0.529 ns, 0.150 ns | | | stock flow on the routed layout, flow |

The figures come from the clean-clone CI run of commit 215ddde on an 8-core machine, `bash .ci/run`, which runs `make test`: `signoff run signoff/cindel.toml` with `signoff run -j 2 signoff/prescaler.toml` and `signoff run -j 2 signoff/ring.toml` beside it. It was a CI run, not a release run under --release. The page Rows at every corner (doc/rows.rst, written by doc/rows.py from the same run) gives every row with its least, typical and greatest figure, and the datasheet's tables of figures come from the same run. For the whole PLL, the lock check passed, the spec check passed all 33 items, with logic_slack at 0.150 ns and logic_routing at 0 from the stock flow, and the faults check caught all three planted faults (the swallow gate in the prescaler's schematic and layout on the modulus bench's row prescaler_modulus, the pump's DAC bits in reverse on the model's rows, and the band search's direction on the logic bench). The run ended SIGNOFF PASS. For the drawn prescaler and retimer, DRC, LVS, extraction, their LEF abstracts, the two divider rows at tt, ss and ff and the planted missing contact all passed, and the run ended SIGNOFF PASS. For the drawn ring, DRC, LVS, extraction, its LEF abstract, ring_range_high at tt, ss and ff and the planted missing via all passed, and the run ended SIGNOFF PASS. The stretch row relock_fast is missed at tt and ss, and the present relock assist, CTRL.RELOCK_ASSIST (bit 4), off after reset and measured on the model only, makes relock slower (the datasheet, section Relock assist). The jitter row is set at ss, and the jitter at tt and ff was not run on these circuits. The commits after 215ddde change only the documents and the pending list.

Drawing the ring changed the loop. The first drawing ran at about 0.62 of its bare schematic, because each ring node carried 16 to 19 fF of wiring and, in band 0, the MIM bottom plates that the ties hang on it. The ring was then sized for its extraction (inverters three times wider, starving arrays 2.7 times, the band bank 2.85 times) and the V-to-I's current law widened, so every window row and the reach rows hold on the extraction, at the cost of power. The ring with its V-to-I now draws 11.2 mW at tt against 6.3 mW before, and the whole PLL 13.85 mW against its limit of 15 mW. The higher gain raised the loop bandwidth by 1.62 to 1.88 times, so the filter's R1 fell and its C1 and C2 grew by 1.75 times, with the pump constant kept at 704 (the Design failures page, sections Drawn ring, Ring sized for its extraction and Loop gain of the ring sized for its extraction).

The loop now holds its bandwidth when the die's temperature moves after calibration. The logic keeps the band and count M that it found, and the drawn ring's band centres rise by up to 19.8 % from 125 to −40 °C at ff and 1.89 V, so a band and code found hot and held cold took the crossover to 3.139 MHz at ff. The pump's reference iref_cp now takes 17.5 of its 20 µA at tt from the β-multiplier's core, whose current rises with temperature, so Icp·R1 rises by about 1.6 times from −40 to 125 °C and follows the ring's falling gain. The model bench judges this at ss and ff with the project's rows hold_bandwidth_low, hold_bandwidth_high, hold_phase_margin and hold_reach, which take every band and code that the search can find at the other end of the temperature range (the Design failures page, section Band and code held over temperature). The relock figures are timed from the counters' first load of the new ratio, which follows the RATIO write by about 9 reference cycles (the logic testbench's case walk_holdoff_limit).

Rows of the specification that are not built or not met stand in signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives the ports, with the whole PLL's cell against the control logic's, the registers, the modes and the per-block figures, whose tables doc/rows.py writes from a sign-off run as it writes the rows page, doc/design_review.rst the findings of the design reviews with the run that covers each, and doc/failures.rst each design failure met on the way.

The plots below come from the same CI run: a cold start of the model with the logic in d_cosim at tt (model bench), the loop's settling from the 2 ns start at tt, with the model on block fits as a line and the ten transistor cycles of the same loop bench run as markers (the whole PLL on the schematic with the drawn ring, prescaler and retimer extracted), and the extracted ring's tuning curves at tt, as the model bench's nine-point curves of the bands a window can use and the vco bench's points of every band, its ends and centre and the two levels around 1.12 GHz where a band reaches it. The phase noise by source at ss comes from the noise bench of the same run (an estimate from the ISF and device noise on the schematic with the ring extracted). The layout plots are drawn from the GDS that `make layout` builds.

![Cold start of the model at tt, N = 28](doc/img/coldstart_tt.png)

![Loop settling at tt from a 2 ns error, model and transistor cycles](doc/img/lock_tt.png)

![Tuning curves at tt](doc/img/tuning_tt.png)

![Phase noise by source at ss, an estimate](doc/img/phase_noise_ss.png)

![Drawn prescaler](doc/img/prescaler_layout.png)

![Drawn retimer](doc/img/retimer_layout.png)

![Drawn ring](doc/img/ring_layout.png)

The crossing runs (the Crossing runs page in doc/) ran each block's shortest bench once, outside CI, at four crossings of the specification's ranges: slow and cold (slow_cold), fast and hot at 1.71 V (fast_hot_low), slow transistors against fast passives at 1.71 V and 125 °C (slow_low_rc), and the reverse at 1.89 V and −40 °C (fast_high_rc). They ran the rows of the vco bench (range_low, range_high, band_overlap, window_margin, ring_drift), the clkgate bench (clkgate_pulse, clkgate_gated), the pfdcp bench with its 20 mismatch samples (static_phase_error, dummy_follow), the model bench (bandwidth_low, bandwidth_high, phase_margin, relock, cold_start, and the stretch rows) and the divider bench on the extracted prescaler and retimer (divider_extracted and divider_periods, which now hold the divider in the drawn cells' configuration). The power, jitter, loop, logic and prescaler_modulus rows are not among the kept runs. The drawn prescaler and retimer are simulated from their extraction in every crossing run, and the ring from its schematic with estimated wire loads, since the ring was drawn after them. In those runs every row was met at all four crossings, and the stretch row relock_fast was missed at three of them. The least bandwidth seen in them is 1.042 MHz, at N = 25 in band 4, on the model at slow_low_rc (`python3 crossings/run.py --set pll --bench model --bench pfdcp` on commit 0418e30). An earlier run of the same crossing gave 0.968 MHz with the pump code's constant at 640, which is why it is now 704 (the Design failures page, section Pump code). The vco and clkgate runs are from commit 539c3e4 and the divider runs from commit 074d600.

On the drawn ring, the vco bench was run again at all four crossings and the clkgate bench at slow_cold (`python3 crossings/run.py --set pll --jobs 3` on commits 586ace8 and ad5cc00, outside CI). The project's reach rows miss at slow_low_rc, with 14.18 % above and 21.87 % below the centre. After the pump's reference took its temperature coefficient, the model and pfdcp benches ran again at all four (`python3 crossings/run.py --set pll --bench model --jobs 2` on commit 7062cc4, and `--bench pfdcp` on commit 3222dcc with the same circuits). The model met every row at every crossing, the held band's rows included, with crossovers from 1.093 to 2.820 MHz and a least margin of 52.28°, which mends the loop's earlier misses at slow_low_rc and fast_high_rc. The pfdcp bench met its rows at slow_cold and fast_high_rc. At slow_low_rc its dummy_follow reached 51.21 mV in one of 20 samples against at most 50 mV, because the pump's reference runs 1.43 times its old value there. The dummy driver now has 26 output units in place of 20, and the same bench at that crossing gives 43.56 mV (`signoff sim crossings/cindel.toml pfdcp --corner slow_low_rc -j 2`). At fast_hot_low its start run left the dummy node 9.0 mV from vcp. The pfdcp runs are not on the Crossing runs page, because crossings/table.py cannot yet read the cold rows' extra samples, and the page marks the vco and clkgate runs stale, since the bias block changed after them. Each miss stands on signoff/pending (crossings-reach, crossings-dummy-start and crossings-rerun).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at every corner and holds each figure to the specification's locked limits and to the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff run --release` runs every check and allows nothing open. The last release run, of commit 1d6bcae, ended SIGNOFF PASS under --release on the two configurations of that time. In the clean-clone CI run of commit 215ddde, which does not use --release, all three configurations ended SIGNOFF PASS. The items on signoff/pending are the project's own: the stretch row relock_fast, the cost of CI and of the vco and model benches, and the plan's power budgets for the ring with its V-to-I and for the pump, each with its recorded attempts. Beside them stand the parts of the second stage that come later, each with its finding of the design review: the crossing runs on the circuits of a release (crossings-rerun), the deck that runs the logic around the transistor PLL (integration-deck), the logic's fix of finding 33 (logic-finding-33), the pump code by band (code-by-band) and the assist into C1 (assist-c1). The misses at the crossings stand there too (crossings-reach, crossings-dummy-start).

There are three configurations. signoff/cindel.toml judges the whole PLL, with the drawn cells from their extraction and the rest as schematics, against signoff/cindel.limits.toml. signoff/prescaler.toml judges the drawn prescaler and retimer against signoff/prescaler.limits.toml: DRC in Magic and KLayout, LVS, extraction, their LEF abstracts, a planted missing contact, and the divider bench on the extracted cells with the schematic divbuf and counters, which holds both divider rows. signoff/ring.toml judges the drawn ring against signoff/ring.limits.toml in the same way, with a planted missing via, and holds ring_range_high on the range bench, band 0 at vtune = vdd − 0.45 V with the extracted ring between the schematic V-to-I and buffers. `make test` runs the two smaller configurations in the background with two cores each while the first runs, and the unit tests beside them, and prints their logs at the end.

## Use

You need ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, signoff, Python 3.11 and GNU make.

| Command | What it does | Run time and cores |
|---|---|---|
| `make` | installs the Python packages, builds the models and the layout, runs the loop bench at tt with its progress on the terminal, and writes its model settling and transistor cycles to doc/img/lock_tt.png | 349 s of wall time in a clean clone of commit 738108d on an idle 8-core machine, of which the loop bench took 328 s and 435 CPU-s, locked at tt with 12.0 % model agreement |
| `make test` | builds the oscillator model, the logic's shared object and the layout, runs the unit tests and `signoff run` on every configuration in signoff/ | 2389 s on 8 cores and 11,917 CPU-s, in the clean-clone CI run of commit 215ddde, which runs it |
| `make plots` | runs the vco and model benches at tt and writes doc/img/tuning_tt.png (from both) and doc/img/coldstart_tt.png | 409 and 660 CPU-s at tt in that CI run, the model bench up to three simulations at once |
| `make model` | compiles the Verilog-A oscillator to build/model/oscillator.osdi | under a second |
| `make logic-model` | builds the control logic for d_cosim, build/logic/cindel_cosim.so | 8 s on one core |
| `make lint` | lints the control logic with Verilator (-Wall) | under a second |
| `make synth` | synthesises the control logic to sky130_fd_sc_hd with Yosys and prints its cell count | 2 s on one core |
| `make reset-test` | runs the Icarus reset test of the control logic | under a second |
| `make unit` | runs the unit tests alone | 39 s on one core beside the sign-off in that CI run, 750 tests |
| `make layout` | builds the GDS of the drawn prescaler, retimer and ring in build/layout/ from their Magic scripts | seconds on one core |
| `make lef` | writes the LEF abstract of each drawn cell to build/lef/ with Magic's own writer | seconds on one core |
| `make layout-plots` | writes doc/img/prescaler_layout.png, doc/img/retimer_layout.png and doc/img/ring_layout.png from the built GDS (set PYTHON_EXE to a Python with the klayout module) | seconds on one core |
| `make noise-plot` | runs the noise bench at ss with its progress on the terminal and writes doc/img/phase_noise_ss.png | 549 CPU-s at ss in that CI run, one simulation at a time |
| `make flow` | takes the control logic through the stock OpenROAD flow in build/flow and times the routed block | 745 s on 2 cores and 1279 CPU-s in the flow bench's run on commit 0e881da |
| `make crossings` | runs each block's shortest bench at the four crossings, outside CI, and writes doc/crossings.rst | about 200 CPU-minutes in the kept runs, three benches at a time |
| `make rows ROWS_LABEL="CI run of commit …"` | writes doc/rows.rst, every row at every corner, the datasheet's tables of figures between their markers, and the results tables in Markdown to build/results.md, from the sign-off run in build/signoff/ | seconds |

`make` ran in a clean clone of commit 738108d, and the short targets in a clean clone of commit e4bdf7d held to one core with taskset. The other times come from the runs they name. The loop and model benches run up to three simulations at once, so on a machine with three free cores they take less wall time than their CPU time.

To work on one block, run its bench at one corner, for example `signoff sim signoff/prescaler.toml divider --corner ss -j 1`. The run folder is build/signoff/prescaler.sim.divider/spec/divider/ss. signoff sim prints the bench's figures when it ends, and the bench's own progress goes to command.log in the run folder, which you can follow with `tail -F`. The make targets that run a bench follow that log for you.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the assemblies vco, divider and cindel in circuits/top/ |
| layout/ | the Magic scripts of the drawn prescaler, retimer and ring, the LEF writer and the layout plot script |
| rtl/ | the control logic in SystemVerilog, one block a file, top module cindel_control |
| benches/ | the command benches that signoff runs |
| model/ | the behavioural loop (Verilog-A oscillator, XSPICE blocks, d_cosim wrapper), its block fits, the open-loop analysis and the transistor loop decks |
| cindel/ | waveform measurements, the tuning and pump measurements and the ngspice runner |
| tests/ | unit tests of the measurements, the logic's testbenches, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the three sign-off configurations (the whole PLL, the drawn prescaler and retimer, and the drawn ring), their locked limits and the pending list |
| crossings/ | the configurations and scripts of the crossing runs, and the figures of the last one |
| flow/ | the stock OpenROAD flow's configuration, constraints and hooks for the control logic, and the script that runs it and times the routed block |
| doc/ | datasheet, design review, failure notes, plots and the generated table of every row at every corner |

## CI

.ci/run installs what the image lacks, checks the tools, the kit and the stock flow, runs `make test` and prints signoff/pending. The clean-clone run of commit 215ddde on an 8-core machine, with an empty HOME and nothing else running, took 2389 s (40 minutes) of wall time and 11,917 CPU-s (199 CPU-minutes of user and system time, from `/usr/bin/time -v bash .ci/run`), and exited 0. All three configurations ended SIGNOFF PASS, and the 750 unit tests passed. The CPU is under the plan's 12,000 CPU-s, but the wall time misses the specification's aim of 30 minutes, so the item ci-cost stays on signoff/pending. The held band's rows added the band centres at the other end of the temperature range to the model bench at ss and ff, and so to the pump fault's reruns. The run of 566d6be before it, which other runs shared the machine with and which came before the dummy driver's 26 units, took 2540 s and 12,015 CPU-s, and that of 1152358 2493 s and 12,534 CPU-s. The commits after 215ddde change only the documents and the pending list.

The whole PLL's spec check took 1276 s and its faults check 1099 s. The drawn prescaler and retimer's configuration and the drawn ring's ran beside it on two cores each, and took 394 s and 34 s for their spec checks, and the unit tests ran beside them. The faults check lasts about as long as two model runs one after the other, because the pump fault reruns the model bench at three corners.

The table gives the CPU of each bench's simulations in that run, as the benches print it (the loop's total_cpu_s, the model's, vco's and noise bench's cpu_s, the flow's and the logic's totals, and the others' "simulations took" lines), summed over the corners and samples. The range bench of the drawn ring prints no CPU figure.

| Bench | tt | ss | ff | All corners (CPU-s) | Run of 1152358 |
|---|---|---|---|---|---|
| model, with the assisted relock runs and the held band | 660 | 666 | 1085 | 2411 | 2276 |
| loop | 510 | 521 | 597 | 1628 | 1776 |
| pfdcp, 20 samples a corner, and 20 at ss with −40 °C and 1.71 V | 388 | 366 and 487 | 467 | 1708 | 1824 |
| vco | 409 | 285 | 554 | 1248 | 1382 |
| flow, the stock OpenROAD flow on two cores | 476 | | | 476 | 560 |
| clkgate | 131 | 127 | 152 | 410 | 525 |
| logic | 276 | | | 276 | 312 |
| noise | | 549 | | 549 | 586 |
| power | 185 | | | 185 | 180 |
| modulus | 6 | 6 | 11 | 23 | 28 |
| faults: pump fault on the model | 622 | 623 | 950 | 2195 | 2219 |
| faults: swallow fault on the modulus bench | 6 | 7 | 12 | 25 | 30 |
| faults: band search fault on the logic | 180 | | | 180 | 174 |
| drawn prescaler and retimer's configuration: divider | 131 | 114 | 168 | 413 | 445 |

The Design failures page, section Cost budgets, gives the attempts on the cost of CI and of the vco, model and divider benches.
