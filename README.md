# Cindel

Cindel is a per-tile clock PLL for a many-tile accelerator, on SKY130 at 1.8 V ± 5 % from −40 to 125 °C. It multiplies a 40 MHz reference by an integer N from 14 to 28, so the tile clock runs from 560 MHz to 1.12 GHz. A tile moves between DVFS levels by writing a new N while the loop runs, so the feedback divider's speed and its glitch-free ratio change are the centre of the design.

The loop is an integer-N charge-pump PLL. A tristate PFD drives a current-steering pump whose up and down currents are matched by a replica loop, into a third-order passive filter of res_high_po and cap_mim_m3_1. A V-to-I converter turns vtune into the starving current of a three-stage pseudo-differential ring with 16 switched-capacitor bands. The divider is a pulse-swallow design: a 4/5 Johnson-counter prescaler whose AND gates are merged into its flip-flops, NA and NB down-counters that load a new ratio only at their terminal count, and a retiming flip-flop that takes the divided edge on a ring edge chosen by a prescaler phase. The clock buffer has a glitch-free gate, so the tile never sees the frequencies of a band search.

The control logic in SystemVerilog calibrates the loop. It searches the band by counting the divided clock, keeps the count M of the chosen band, sets the pump code ICP = round(640·N/M) so that the loop bandwidth holds across ratios, bands and corners, declares lock, and walks a new ratio in steps of one while the loop runs. A ratio outside the band's window gates clk_out and searches again.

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
| range_low, lowest band at vtune 0.45 V (MHz) | at most 560 | 323.7 | 253.1 | 424.8 | schematic, vco |
| range_high, highest band at vdd − 0.45 V (MHz) | at least 1120 | 1562.1 | 1231.7 | 2099.6 | schematic, vco |
| band_overlap, least overlap of adjacent bands (%) | at least 1 | 37.3 | 29.4 | 45.9 | schematic, vco |
| divider, wrong output periods | at most 0 | 0 | 0 | 0 | extracted prescaler and retimer, schematic divbuf and counters, divider |
| divider_periods, periods judged | at least 60 | 66 | 66 | 66 | extracted prescaler and retimer, divider |
| divider_extracted, wrong output periods, in the prescaler's configuration | at most 0 | 0 | 0 | 0 | extracted prescaler and retimer, schematic divbuf and counters, divider |
| static_phase_error, 3σ of 20 mismatch samples, worst of six conditions (ps) | −150 to 150 | 79.1 | 131.1 | 87.1 | schematic, pfdcp |
| bandwidth_low, least crossover over every (N, band) in the window (MHz) | at least 1 | 1.616 | 1.299 | 1.960 | model, model |
| bandwidth_high, greatest crossover (MHz) | at most 3 | 2.013 | 1.864 | 2.280 | model, model |
| phase_margin, least margin with the sampling delay (°) | at least 50 | 57.9 | 58.1 | 56.3 | model, model |
| relock, worst in-band ±1 step (µs) | at most 2 | 1.051 | 1.501 | 0.751 | model, model |
| cold_start, worst of N = 14, 21, 28 from reset release to lock (µs) | at most 12 | 9.22 | 9.22 | 9.07 | model, model |
| lock_typical and lock_corners, locked from preset codes and a 2 ns error | at least 1 | 1 | 1 | 1 | model settling run, and ten transistor cycles with the drawn cells extracted, loop |
| model_agreement, largest difference of the phase-error responses over the ten transistor cycles (%) | at most 20 | 9.8 | 16.2 | 6.7 | model against transistors, loop |
| power, whole PLL at 1.12 GHz into 250 fF (mW) | at most 15 | 4.65 | | | schematic with the drawn cells extracted, power |
| logic_bench, failed checks of 58 | at most 0 | 0 | | | model with the logic in d_cosim, logic |
| logic_cases, cases run | at least 6 | 11 | | | model with the logic in d_cosim, logic |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | RTL in Icarus, logic |
| jitter, 10 kHz to 20 MHz at 1.12 GHz (ps) | at most 15 | | 78.4, missed | | estimate from the ISF and device noise on the schematic, noise |
| logic_slack, logic_routing | | not built | | | |
| reference_spur, stretch (dBc) | at most −40 | −76.4 | −84.2 | −74.9 | model, model |
| relock_fast, stretch (µs) | at most 1 | 1.051, missed | 1.501, missed | 0.751 | model, model |

| Row of the project | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| window_margin, least margin of any ratio inside some band's window (%) | at least 0 | 6.15 | 0.88 | 5.34 | schematic, vco |
| clkgate_pulse, shortest clk_out pulse across enable changes and power-up (share of a ring period) | at least 0.45 | 0.479 | 0.462 | 0.482 | schematic, clkgate |
| clkgate_gated, clk_out pulses while gated | at most 0 | 0 | 0 | 0 | schematic, clkgate |

| Further figure | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| band 0 and band 15 centres at vmid (MHz) | 1323.8, 449.8 | 1065.9, 336.6 | 1741.3, 625.4 | schematic, vco |
| ring and V-to-I power near 1.12 GHz (mW) | 2.08 | 1.68 | 2.96 | schematic, vco |
| clkbuf power into 250 fF (mW) | 1.51 | 1.38 | 1.66 | schematic, vco |
| clk_out duty cycle (%) | 51.2 | 53.1 | 51.0 | schematic, vco |
| clk_out rise and fall, 20 to 80 % (ps) | 87, 73 | 101, 95 | 73, 55 | schematic, vco |
| divider fmax on the ramp (MHz, the ramp's top where nothing failed) | 2000 | 1350 | 2000 | extracted prescaler and retimer, divider |
| retimer setup slack (ps) | 541 | 421 | 436 | extracted prescaler and retimer, divider (615, 557 and 513 on the schematic) |
| prescaler and retimer, area and wiring capacitance | 218 µm², 51.1 fF and 85.4 µm², 24.1 fF | | | extraction, prescaler configuration |
| jitter by source at ss: V-to-I and bias, ring, filter resistors, pump (ps) | | 78.1, 6.7, 1.8, 1.4 | | estimate on the schematic, noise |
| free-running phase noise at 1 and 10 MHz, ring with V-to-I (dBc/Hz) | | −70.1, −95.8 | | estimate on the schematic, noise |
| static phase error without mismatch, worst of six conditions (ps) | 15.4 | 39.9 | 21.1 | schematic, pfdcp at --samples 0 while designing |
| model settle time to ±250 ps from the 2 ns start (µs) | 0.501 | 0.226 | 0.451 | model, loop |
| transistor phase error, first and tenth cycle (ps) | 1999, −290 | 1998, −271 | 1998, −401 | transistors with the drawn cells extracted, loop |
| band, pump code and lock voltage of the loop bench | 1, 19, 0.817 V | 0, 21, 0.975 V | 5, 21, 0.995 V | schematic tuning, loop |
| transistor time steps and CPU of the ten cycles | 15,908, 577 s | 15,918, 546 s | 15,898, 606 s | transistors with the drawn cells extracted, loop |
| logic cells after synthesis (sky130_fd_sc_hd, Yosys) | 2109 | | | `make synth`, while designing |

The figures come from the CI run of this release on a clean clone of commit 84396ae, `signoff run signoff/cindel.toml` and `signoff run signoff/prescaler.toml` as `make test` runs them. For the whole PLL, the lock check passed, the spec check was OPEN with 21 of 24 items passed and the three that failed (jitter, logic_slack, logic_routing) on the pending list, and the faults check caught the pump and logic faults and listed the prescaler swallow fault as open, since its patch changes only the prescaler's schematic, which the benches no longer simulate. The run ended SIGNOFF OPEN. For the drawn cells, DRC, LVS, extraction, the divider_extracted row at tt, ss and ff and the planted missing contact all passed, and the run ended SIGNOFF PASS. An earlier CI run of a6abfb1 had failed on two points that 84396ae mends (see Design failures). The commits after 84396ae change only the documents.

Rows of the specification that are not built or not met stand in signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives the ports, registers, modes and per-block figures, doc/design_review.rst the findings of the design reviews with the run that covers each, and doc/failures.rst each design failure met on the way.

The plots below come from the same CI run: a cold start of the model with the logic in d_cosim at tt (model bench), the loop's settling from the 2 ns start at tt (model run of the loop bench), the ring's tuning curves at tt (vco bench, schematic) and the phase noise by source at ss (noise bench, an estimate from the ISF and device noise on the schematic). The layout plots are drawn from the GDS that `make layout` builds.

![Cold start of the model at tt, N = 28](doc/img/coldstart_tt.png)

![Loop settling at tt from a 2 ns error](doc/img/lock_tt.png)

![Tuning curves at tt](doc/img/tuning_tt.png)

![Phase noise by source at ss, an estimate](doc/img/phase_noise_ss.png)

![Drawn prescaler](doc/img/prescaler_layout.png)

![Drawn retimer](doc/img/retimer_layout.png)

The crossing runs (the Crossing runs page in doc/) ran each block's shortest bench once, outside CI, at slow and cold, fast and hot at 1.71 V, and slow transistors against fast passives and the reverse. Every row was met there, the divider on the extracted cells included, and the model's cold start at slow transistors with low R and C, 1.71 V and 125 °C took 9.02 µs. `make crossings` runs them again.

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

.ci/run installs what the image lacks, checks the tools, runs `make test` and prints signoff/pending. On this release it took 3112 s (52 minutes) of wall time on an 8-core machine, against the 60 minutes aimed at. The drawn cells' configuration runs beside the main one on three cores, so it adds little to the wall time.
