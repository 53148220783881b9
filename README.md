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

Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout. The prescaler and the retimer are drawn, and every bench that uses them (divider, power, loop, and the divider fit of the model) simulates their extracted netlists, with the rest of the PLL as schematics. Every other transistor figure is from the schematic: kit devices with junction areas and wire loads estimated from a floorplan sketch. The model figures come from the behavioural loop in ngspice, whose oscillator, pump, detector, divider and filter are fitted to transistor runs of the blocks at the same corner. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C).

| Row of the specification | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| range_low, lowest band at vtune 0.45 V (MHz) | at most 560 | 334.9 | 258.9 | 446.7 | schematic, vco |
| range_high, highest band at vdd − 0.45 V (MHz) | at least 1120 | 1627.8 | 1270.0 | 2189.8 | schematic, vco |
| band_overlap, least overlap of adjacent bands (%) | at least 1 | 29.10 | 22.40 | 36.64 | schematic, vco |
| divider, wrong output periods | at most 0 | 0 | 0 | 0 | extracted prescaler and retimer, schematic divbuf and counters, divider |
| divider_periods, periods judged | at least 60 | 66 | 66 | 66 | extracted prescaler and retimer, divider |
| divider_extracted, wrong output periods, in the prescaler's configuration | at most 0 | 0 | 0 | 0 | extracted prescaler and retimer, schematic divbuf and counters, divider |
| static_phase_error, 3σ of 20 mismatch samples, worst of six conditions (ps) | −150 to 150 | 70.5 | 75.7 | 56.6 | schematic, pfdcp |
| bandwidth_low, least crossover over every (N, band) in the window (MHz) | at least 1 | 1.529 | 1.236 | 1.761 | model, model |
| bandwidth_high, greatest crossover (MHz) | at most 3 | 1.810 | 1.748 | 2.081 | model, model |
| phase_margin, least margin with the sampling delay (°) | at least 50 | 57.70 | 58.11 | 55.59 | model, model |
| relock, worst in-band ±1 step (µs) | at most 2 | 1.076 | 1.501 | 0.751 | model, model |
| cold_start, worst of N = 14, 21, 28 from reset release to lock (µs) | at most 12 | 9.771 | 9.621 | 9.771 | model, model |
| lock_typical and lock_corners, locked from preset codes and a 2 ns error | at least 1 | 1 | 1 | 1 | model settling run, and ten transistor cycles with the drawn cells extracted, loop |
| model_agreement, largest difference of the phase-error responses over the ten transistor cycles (%) | at most 20 | 5.7 | 5.4 | 6.0 | model against transistors, loop |
| jitter, 10 kHz to 20 MHz at 1.12 GHz (ps) | at most 15 | 9.67 (design run) | 11.19 | 8.13 (design run) | estimate from the ISF and device noise on the schematic, noise |
| power, whole PLL at 1.12 GHz into 250 fF (mW) | at most 15 | 9.63 | | | schematic with the drawn cells extracted, power |
| logic_bench, failed checks of 58 | at most 0 | 0 | | | model with the logic in d_cosim, logic |
| logic_cases, cases run | at least 6 | 11 | | | model with the logic in d_cosim, logic |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | RTL in Icarus, logic |
| logic_slack, logic_routing | | not built | | | |
| reference_spur, stretch (dBc) | at most −40 | −78.2 | −88.9 | −71.1 | model, model |
| relock_fast, stretch (µs) | at most 1 | 1.076, missed | 1.501, missed | 0.751 | model, model |

| Row of the project | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| window_margin, least margin of any ratio inside some band's window, on the logic's integer test with the count rounded down and up (%) | at least 0 | 4.58 | 2.69 | 1.75 | schematic, vco |
| ring_drift, ring's frequency change at vmid from 20–40 ns to 250–300 ns after the operating point (%) | at most 0.05 | 0.001 | 0.001 | 0.000 | schematic, vco |
| dummy_follow, pump's dummy node from vcp through 100 ns up and down pulses, worst of 20 mismatch samples (mV) | at most 50 | 36.9 | 32.9 | 42.3 | schematic, pfdcp |
| clkgate_pulse, shortest clk_out pulse across enable changes and power-up (share of a ring period) | at least 0.45 | 0.480 | 0.466 | 0.475 | schematic, clkgate |
| clkgate_gated, clk_out pulses while gated | at most 0 | 0 | 0 | 0 | schematic, clkgate |

| Further figure | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| band 0 and band 15 centres at vmid (MHz) | 1399.1, 451.6 | 1114.8, 336.0 | 1844.2, 632.8 | schematic, vco |
| ring and V-to-I power near 1.12 GHz (mW) | 6.31 | 4.80 | 8.43 | schematic, vco |
| clkbuf power into 250 fF (mW) | 1.498 | 1.370 | 1.645 | schematic, vco |
| clk_out duty cycle (%) | 51.9 | 53.3 | 51.2 | schematic, vco |
| clk_out rise and fall, 20 to 80 % (ps) | 86.6, 73.4 | 101.2, 94.5 | 72.6, 54.7 | schematic, vco |
| divider fmax on the ramp (MHz, the ramp's top where nothing failed) | 2000 | 1350 | 2000 | extracted prescaler and retimer, divider |
| retimer setup slack (ps) | 541 | 421 | 436 | extracted prescaler and retimer, divider |
| prescaler and retimer, area and wiring capacitance | 218 µm², 51.1 fF and 85.4 µm², 24.1 fF | | | extraction, prescaler configuration |
| jitter by source at ss: V-to-I and bias, ring, filter resistors, pump (ps) | | 9.84, 4.78, 1.88, 1.44 | | estimate on the schematic, noise |
| free-running phase noise at 1 and 10 MHz, ring with V-to-I (dBc/Hz) | | −87.7, −109.0 | | estimate on the schematic, noise |
| static phase error, mean and σ of 20 mismatch samples (ps) | 7.6, 21.0 | 8.6, 22.4 | −3.1, 17.9 | schematic, pfdcp |
| model settle time to ±250 ps from the 2 ns start (µs) | 0.451 | 0.252 | 0.476 | model, loop |
| anchor of the model's curve against the tuning curve (mV, %) | 2.92, −0.140 | 4.88, −0.189 | 1.50, −0.075 | transistors with the drawn cells extracted, loop |
| transistor ring's frequency change over the ten cycles at the preset (%) | −0.002 | 0.001 | 0.005 | transistors with the drawn cells extracted, loop |
| transistor phase error, first and tenth cycle (ps) | 1997, −102 | 1997, 166 | 1997, −304 | transistors with the drawn cells extracted, loop |
| band, pump code and lock voltage of the loop bench | 2, 20, 0.896 V | 0, 20, 0.867 V | 5, 20, 0.951 V | schematic tuning, loop |
| logic cells after synthesis (sky130_fd_sc_hd, Yosys) | 2057 | | | `make synth`, while designing |

The figures come from the CI run of this release on a clean clone of commit e2c205c, `signoff run signoff/cindel.toml` and `signoff run signoff/prescaler.toml` as `make test` runs them, except the jitter at tt and ff, which comes from `signoff sim signoff/cindel.toml noise` at those corners on the same commit, since the row is set at ss. For the whole PLL, the lock check passed, the spec check was OPEN with 24 of 26 items passed and the two that failed (logic_slack and logic_routing, whose flow is not built) on the pending list, and the faults check caught all three planted faults (the swallow gate in the prescaler's schematic and layout, the pump's DAC bits in reverse, and the band search's direction). The run ended SIGNOFF OPEN. For the drawn cells, DRC, LVS, extraction, the divider_extracted row at tt, ss and ff and the planted missing contact all passed, and the run ended SIGNOFF PASS. The stretch row relock_fast is missed at tt and ss, and the relock assist is not built. The commits after e2c205c change only the documents, the plots and the pending list's wording, except commit 36c539f, which raises the pump code's constant from 640 to 704 and so moves the loop's rows. Its model, loop, noise and logic runs with `signoff sim` are in the Design failures page under Pump code, and the table above keeps the CI run's figures until the next CI run.

Rows of the specification that are not built or not met stand in signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives the ports, registers, modes and per-block figures, doc/design_review.rst the findings of the design reviews with the run that covers each, and doc/failures.rst each design failure met on the way.

The plots below come from the same CI run: a cold start of the model with the logic in d_cosim at tt (model bench), the loop's settling from the 2 ns start at tt (model run of the loop bench), and the ring's tuning curves at tt (vco bench, schematic). The phase noise by source at ss comes from the noise bench on commit e2c205c, run with `signoff sim` while CI ran (an estimate from the ISF and device noise on the schematic). The layout plots are drawn from the GDS that `make layout` builds.

![Cold start of the model at tt, N = 28](doc/img/coldstart_tt.png)

![Loop settling at tt from a 2 ns error](doc/img/lock_tt.png)

![Tuning curves at tt](doc/img/tuning_tt.png)

![Phase noise by source at ss, an estimate](doc/img/phase_noise_ss.png)

![Drawn prescaler](doc/img/prescaler_layout.png)

![Drawn retimer](doc/img/retimer_layout.png)

The crossing runs (the Crossing runs page in doc/) ran each block's shortest bench once, outside CI, at slow and cold, fast and hot at 1.71 V, and slow transistors against fast passives and the reverse. Every row was met there, and the least bandwidth seen was 1.128 MHz, on the model at slow transistors with low R and C, 1.71 V and 125 °C. Those runs were made on the circuits before this release's repairs (driven band nodes, twelve-copy V-to-I, resized detector and pump, longer count settling), with the drawn cells as schematics without wire loads and the model at that one crossing only. They have not been run again on this release, so the crossings stand on the pending list. `make crossings` runs them.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at every corner and holds each figure to the specification's locked limits and to the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

There are two configurations. signoff/cindel.toml judges the whole PLL, with the drawn cells from their extraction and the rest as schematics, against signoff/cindel.limits.toml. signoff/prescaler.toml judges the drawn prescaler and retimer against signoff/prescaler.limits.toml: DRC in Magic and KLayout, LVS, extraction, and the divider bench on the extracted cells with the schematic divbuf and counters. `make test` runs the second in the background with three cores while the first runs, and prints its log at the end.

## Use

You need ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, signoff, Python 3.11 and GNU make.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the models, runs the loop bench at tt and writes the lock transient to doc/img/lock_tt.png |
| `make test` | builds the oscillator model and the logic's shared object, runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make plots` | runs the vco and model benches at tt and writes doc/img/tuning_tt.png and doc/img/coldstart_tt.png |
| `make model` | compiles the Verilog-A oscillator to build/model/oscillator.osdi |
| `make logic-model` | builds the control logic for d_cosim, build/logic/cindel_cosim.so |
| `make lint` | lints the control logic with Verilator (-Wall) |
| `make synth` | synthesises the control logic to sky130_fd_sc_hd with Yosys and prints its cell count |
| `make reset-test` | runs the Icarus reset test of the control logic |
| `make layout` | builds the GDS of the drawn prescaler and retimer in build/layout/ from their Magic scripts |
| `make layout-plots` | writes doc/img/prescaler_layout.png and doc/img/retimer_layout.png from the built GDS (set PYTHON_EXE to a Python with the klayout module) |
| `make noise-plot` | runs the noise bench at ss and writes doc/img/phase_noise_ss.png |
| `make crossings` | runs each block's shortest bench at the four crossings, outside CI, and writes doc/crossings.rst |

To work on one block, run its bench at one corner, for example `signoff sim signoff/cindel.toml divider --corner ss`. The run folder is build/signoff/cindel.sim.divider/spec/divider/ss.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the assemblies vco, divider and cindel in circuits/top/ |
| layout/ | the Magic scripts of the drawn prescaler and retimer, and the layout plot script |
| rtl/ | the control logic in SystemVerilog, one block a file, top module cindel_control |
| benches/ | the command benches that signoff runs |
| model/ | the behavioural loop (Verilog-A oscillator, XSPICE blocks, d_cosim wrapper), its block fits, the open-loop analysis and the transistor loop decks |
| cindel/ | waveform measurements, the tuning and pump measurements and the ngspice runner |
| tests/ | unit tests of the measurements, the logic's testbenches, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations (the whole PLL, and the drawn cells), their locked limits and the pending list |
| crossings/ | the configurations and scripts of the crossing runs, and the figures of the last one |
| doc/ | datasheet, design review, failure notes and plots |

## CI

.ci/run installs what the image lacks, checks the tools, runs `make test` and prints signoff/pending. On this release it took 3877 s (65 minutes) of wall time on an 8-core machine, and 19,279 CPU-s (321 CPU-minutes of user and system time, from `/usr/bin/time -v bash .ci/run` with an empty HOME). That is over the 60 minutes aimed at, and 321 CPU-minutes would need at least 161 minutes on a 2-core machine, longer than CI's 120. The spec check took 2444 s, with the loop bench's longest corner (about 1300 CPU-s, ten transistor cycles and the same deck held at the preset) last to finish, and the faults check 1367 s, mostly the pump fault's three model runs. Two design runs of the noise bench shared the machine at the lowest priority during the last half hour of the spec check, and two more during the first ten minutes of the faults check. The drawn cells' configuration runs beside the main one on three cores, so it adds little to the wall time.
