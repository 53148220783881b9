# Cindel

Cindel is a per-tile clock PLL for a many-tile accelerator, on SKY130 at 1.8 V ± 5 % from −40 to 125 °C. It multiplies a 40 MHz reference by an integer N from 14 to 28, so the tile clock runs from 560 MHz to 1.12 GHz. A tile moves between DVFS levels by writing a new N while the loop runs, so the feedback divider's speed and its glitch-free ratio change are the centre of the design.

The loop is an integer-N charge-pump PLL. A tristate PFD drives a current-steering pump whose up and down currents are matched by a replica loop, into a third-order passive filter of res_high_po and cap_mim_m3_1. A V-to-I converter turns vtune into the starving current of a three-stage pseudo-differential ring with 16 switched-capacitor bands. The divider is a pulse-swallow design: a 4/5 Johnson-counter prescaler whose AND gates are merged into its flip-flops, NA and NB down-counters that load a new ratio only at their terminal count, and a retiming flip-flop that takes the divided edge on a ring edge chosen by a prescaler phase. The pump current follows ICP = round(20·N·fref/fc), so the loop bandwidth holds across ratios, bands and corners.

```
 ref_clk ──►┌─────┐ up/dn ┌────┐  ┌───────────┐ vtune ┌──────┐ iosc ┌─────────────────┐ ┌────────┐
  40 MHz    │ PFD ├──────►│ CP ├─►│ LPF (3rd) ├──────►│ VtoI ├─────►│ ring, 3 stages, ├─►│ clkbuf ├─► clk_out
         ┌─►└──┬──┘       └─▲──┘  └─────▲─────┘       └──────┘      │ 16 SC bands     │ └────────┘
         │     │ near       │ ICP[4:0]  │ preset, vmid              └───────┬─────────┘
   fb    │     ▼            │           │                                   │ divbuf
      ┌──┴───────┐   ┌──────┴───────────┴──────┐   ┌──────────────┐         ▼
      │ retimer  │◄──┤ control logic (SV)      │   │ bias: β-mult,│   ┌───────────┐ mc ┌──────────┐
      └──▲───────┘ N │ sequencer, band search, │   │ start-up,    │   │ prescaler ├◄──►│ NA / NB  │
         │ tc, ph    │ lock detect, registers  │   │ V/R refs     │   │ 4/5       │ ck │ counters │
         └───────────┴─────────────────────────┘   └──────────────┘   └───────────┘───►└──────────┘
```

The control logic is not built yet. In this release the band, pump code, ratio and preset are static inputs, and the benches drive them through a source resistance.

## Results

Every figure below comes from the schematic: kit devices with junction areas and estimated wire loads, no extracted layout. Each names the run that made it. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C).

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low, lowest band at vtune 0.45 V | at most 560 MHz | 307.0 | 245.8 | 390.5 | vco |
| range_high, highest band at vdd − 0.45 V | at least 1120 MHz | 1449.6 | 1156.5 | 1935.9 | vco |
| band_overlap, least overlap of adjacent bands | at least 1 % | 52.2 | 40.6 | 65.8 | vco |
| divider, wrong output periods | at most 0 | 0 | 0 | 0 | divider |
| divider_periods, periods judged | at least 60 | 66 | 66 | 66 | divider |
| lock_typical and lock_corners, locked from a 2 ns error | at least 1 | 1 | 1 | 1 | loop |
| power, whole PLL at 1.12 GHz into 250 fF | at most 15 mW | 4.28 | | | power |

| Further figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| loop settle time to ±250 ps (µs) | 0.725 | 1.275 | 0.524 | loop |
| worst phase error of the last 21 edges (ps) | 35.3 | 52.2 | 16.9 | loop |
| band, pump code and lock voltage chosen | 1, 21, 0.983 V | 0, 23, 1.181 V | 4, 20, 0.941 V | loop |
| CPU of the transistor loop run (minutes, one core) | 17.0 | 16.0 | 19.0 | loop |
| divider fmax on the ramp (MHz, the ramp's top where nothing failed) | 2000 | 1350 | 2000 | divider |
| retimer setup slack (ps) | 639 | 549 | 507 | divider |
| band 0 with vtune at the rail, the V-to-I clamp (MHz) | 1524 | 1217 | 2031 | vco |
| ring and V-to-I power near 1.12 GHz (mW) | 1.88 | 1.55 | 2.47 | vco |
| clkbuf power into 250 fF (mW) | 1.42 | 1.31 | 1.56 | vco |
| clk_out duty cycle (%) | 49.6 | 51.2 | 48.8 | vco |
| clk_out rise and fall, 20 to 80 % (ps) | 83, 72 | 97, 92 | 70, 54 | vco |

The figures come from the CI run of this release, `signoff run signoff/cindel.toml` as `make test` runs it, on the schematic. Its verdict was SIGNOFF OPEN, with every row that is built met and the planted divider fault caught. The model rows, static phase error, jitter, the logic's rows and the model's agreement are not built yet and stand on the pending list. The ss range_high margin is 3.3 %, less than the 5 % that the plan keeps beyond each end of the range, because the wire loads between the ring and its buffers slow the ring by about 7 %.

Rows of the specification that are not built or not met stand in signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives the ports, the operation and the per-block figures, and doc/failures.rst records each design failure met on the way.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at every corner and holds each figure to the specification's locked limits in signoff/cindel.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

You need ngspice 45, the SKY130 kit under $PDK_ROOT, signoff, Python 3.11 and GNU make. Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the transistor loop at tt and writes the lock transient to doc/img/lock_tt.png |
| `make test` | runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make plots` | runs the vco bench at tt and writes the tuning curves to doc/img/tuning_tt.png |

To work on one block, run its bench at one corner, for example `signoff sim signoff/cindel.toml divider --corner ss`. The run folder is build/signoff/cindel.sim.divider/spec/divider/ss.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the assemblies vco, divider and cindel in circuits/top/ |
| benches/ | the command benches that signoff runs |
| model/ | the behavioural loop in ngspice and the loop decks that swap in transistor blocks |
| cindel/ | waveform measurements and the ngspice runner |
| tests/ | unit tests of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes and plots |

## CI

.ci/run installs the Python packages, runs `make test` and prints signoff/pending. On this release it took 1746 s (29 minutes) of wall time on an 8-core machine, and the loop bench is its longest chain.
