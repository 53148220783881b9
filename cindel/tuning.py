"""Oscillator tuning measurement"""

import os
import re
import sys

import numpy

from cindel import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ASSEMBLY = os.path.join(ROOT, "circuits", "top", "cindel.spice")
CELLS = ("bias", "vtoi", "ring", "divbuf", "clkbuf")

RANGE_EDGE_V = 0.45
POINTS = 9
SOURCE_OHM = 100
CLOCK_TREE_F = 250e-15
LONGEST_STRETCH = 4

# Gate load of the divider's clock, 15.4 um of Lmin gates in the prescaler and retimer flops
DIVIDER_CLOCK_F = 26e-15

# Nets whose wire loads come from the whole PLL, one set per copy and one per bias
CELL_WIRES = ("vtune", "vbp", "vbn", "out_p", "out_n", "ck", "clk_out")
BIAS_WIRES = ("vmid", "ibias_n")

# Time step from a guess of the fastest level, checked against the measured one. Forty steps
# moved the top of band 2 at tt by 0.17 %, so the guess gets 45.
STEPS_PER_PERIOD = 45
MIN_STEPS_PER_PERIOD = 40
STEP_MARGIN = 1.15

# Hold each vtune level for this many periods of a guess of its frequency
LEVEL_PERIODS = 10
START_S = 2e-9
EDGE_S = 50e-12
HOLD_MARGIN = 0.9

# Hold a band that no measured band sizes one period longer, since ten periods moved band 0
# by up to 0.2 % at tt.
GUESSED_LEVEL_PERIODS = 11

# Lead the first band of a centre deck by 20 ns, since band 0 measured 2 ns after rest read 0.24 % low at tt
CENTRE_START_S = 20e-9

# Step the first centre deck for 46 steps a period of band 0 at ff, which runs 1.96 times its guess
CENTRE_FAST_FACTOR = 2.0

# Guess a band that no measured band precedes, low for the hold and high for the step. The fast
# factor keeps such a band's time step where 50 steps and a factor of 2.2 put it.
GUESS_BAND0_HZ = 700e6
GUESS_BAND_STEP = 0.145
GUESS_GAIN_PER_V = 0.6
GUESS_FAST_FACTOR = 2.4

# Least and greatest share of a band's centre at each of the nine levels, over the 16 bands at
# tt, ss and ff, rounded outward. A band sized from its centre holds each level for the least share
# and steps for the greatest. The shares come from the vco bench's three points of each band on
# the extracted ring (commit 775bf5c), on the chords between them, which lie under a band's
# falling gain. The drawn ring's wider law put the bottom level at 0.41 of the centre, where the
# schematic's shares of 0.67 would have held it too short and run each band's deck twice.
CENTRE_SHAPE_LOW = (0.41, 0.55, 0.70, 0.85, 1.0, 1.05, 1.10, 1.15, 1.21)
CENTRE_SHAPE_HIGH = 1.41

# Solve with KLU, which gives the same waveforms as Sparse in less time
SOLVER_OPTIONS = " klu"

# Settled frequency from three blocks of two periods after the first three of a level
SKIP_PERIODS = 3
BLOCK_PERIODS = 2
FLAT_SHARE = 5e-4
LAST_RATIO = 0.8
MAX_CORRECTION_SHARE = 0.01

# Clock buffer as the tuning cell places it
CLOCK_BUFFER = ("Xclkbuf vdd_clock vss gate_enable out_p out_n gate_enable clk_out clkbuf\n"
                f"Rgate_enable vdd_clock gate_enable {SOURCE_OHM} $ bias and clock enables held high")


# Accepted time steps of each deck run, by tag, for the benches' reports
STEP_COUNTS = {}


class ShortRun(RuntimeError):
    """A copy gave too few edges in its window."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def control_voltages(vdd):
    """Nine control voltages over the control range."""
    return numpy.linspace(RANGE_EDGE_V, vdd - RANGE_EDGE_V, POINTS)


def end_voltages(vdd):
    """The two ends of the control range and vmid = vdd / 2, the first, middle and last of the nine."""
    return control_voltages(vdd)[[0, POINTS // 2, POINTS - 1]]


def band_bits(band):
    """Band code bits 3 to 0."""
    if not 0 <= band < 16:
        raise ValueError(f"band {band} is not one of the 16 bands")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def assembly_wires(path=ASSEMBLY, nets=CELL_WIRES + BIAS_WIRES):
    """Wire capacitors of the oscillator's nets in the whole PLL, net to value."""
    if not os.path.isfile(path):
        raise ValueError(f"no assembly {path}")
    wires = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*Cw_(\w+)\s+(\w+)\s+vss\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1) == match.group(2):
                wires[match.group(2)] = match.group(3)
    missing = [net for net in nets if net not in wires]
    if missing:
        raise ValueError(f"assembly {path} has no wire load on {' '.join(missing)}")
    return {net: wires[net] for net in nets}


def cell_lines(wires):
    """The oscillator as the whole PLL loads it, with both buffers, the divider's clock and the tree."""
    lines = [
        "* oscillator loaded as in the whole PLL",
        ".subckt tuning_cell vdd vss vtune vmid ibias_n band3 band2 band1 band0 out_p out_n clk_out"
        " vdd_osc vdd_clock",
        "Xvtoi vdd_osc vss vtune vmid ibias_n vbp vbn vtoi",
        "Xring vdd_osc vss vbp vbn band3 band2 band1 band0 out_p out_n ring",
        "Xdivbuf vdd vss out_p out_n ck divbuf",
        CLOCK_BUFFER,
        f"Cdivider_clock ck vss {DIVIDER_CLOCK_F:g} $ prescaler and retimer clock gates",
        f"Cclock_tree clk_out vss {CLOCK_TREE_F:g} $ tile clock tree",
    ]
    lines += [f"Cw_{net} {net} vss {wires[net]} $ wire as in the whole PLL" for net in CELL_WIRES]
    return lines + [".ends tuning_cell", ""]


def source_lines(name, node, level):
    """A static input through a real source impedance."""
    return [
        f"V{name} {node}_source 0 {level}",
        f"R{name} {node}_source {node} {SOURCE_OHM}",
        f"C{name} {node} 0 5f",
    ]


def include_lines(header, netlist):
    """Models and cells, from the signoff netlist or from the circuit files."""
    if netlist is None:
        netlist = [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in CELLS]
    if isinstance(netlist, str):
        netlist = [netlist]
    return [f".include {header}"] + [f".include {item}" for item in netlist]


def guess_frequencies(band, voltages, known=None):
    """Guess of a band's frequency at each level, from a measured band where there is one.

    known is (band, frequencies) of a band measured at the same levels. Without it the guess
    is a slow-corner one, and the caller steps it GUESS_FAST_FACTOR higher for the time step.
    """
    voltages = numpy.asarray(voltages, dtype=float)
    if known is None:
        centre = GUESS_BAND0_HZ / (1 + GUESS_BAND_STEP * band)
        return centre * numpy.maximum(0.5, 1 + GUESS_GAIN_PER_V * (voltages - RANGE_EDGE_V)), GUESS_FAST_FACTOR
    other, values = known
    scale = (1 + GUESS_BAND_STEP * other) / (1 + GUESS_BAND_STEP * band)
    return scale * numpy.asarray(values, dtype=float), STEP_MARGIN


def staircase(voltages, guesses, stretch=1, start_s=START_S, periods=LEVEL_PERIODS):
    """PWL points of a vtune staircase and the time window of each level."""
    points = [(0.0, float(voltages[0]))]
    windows = []
    start = 0.0
    for index, (vtune, guess) in enumerate(zip(voltages, guesses)):
        lead = start_s if index == 0 else EDGE_S
        if index:
            points += [(start, float(voltages[index - 1])), (start + EDGE_S, float(vtune))]
        hold = lead + stretch * periods / (HOLD_MARGIN * guess)
        windows.append((start + lead, start + hold))
        start += hold
    return points, windows


def band_sources(band, supply):
    """Sources of the four band bits, held at one code or following (time, code) PWL points."""
    lines = []
    for bit, index in zip((3, 2, 1, 0), range(4)):
        if isinstance(band, (int, numpy.integer)):
            level = f"{supply if band_bits(band)[index] else 0.0:.4f}"
        else:
            wave = " ".join(f"{time:.6e} {supply if band_bits(int(round(code)))[index] else 0.0:.4f}"
                            for time, code in band)
            level = f"pwl({wave})"
        lines += source_lines(f"band_{bit}", f"band_{bit}", level)
    return lines


def write_deck(path, header, netlist, band, points, supply, step_s, stop_s, clocks=False, rests=None):
    """One loaded oscillator with its own bias, vtune following the PWL points.

    band is one code, or (time, code) PWL points that step the code as vtune's points step vtune.
    rests, where given, is [(vtune, stop_s)] in place of points: one transient a level, each
    started from the operating point at its vtune, and the deck then writes one table a level.
    Returns the table, or the list of tables.

    One copy a deck, because ngspice expands the kit's per-instance models in a time that grows
    with the square of the device count, so two copies in one deck cost more than two decks.
    """
    table = os.path.splitext(path)[0] + ".txt"
    wires = assembly_wires()
    lines = ["* Cindel oscillator tuning"] + include_lines(header, netlist) + [""]
    lines += cell_lines(wires)

    # Power the bias, oscillator and clock buffer apart
    lines += [
        f"* supply {supply:.3f} V",
        f"Vsupply vdd 0 {supply:.4f}",
        f"Vosc vdd_osc 0 {supply:.4f}",
        f"Vclock vdd_clock 0 {supply:.4f}",
    ]
    lines += source_lines("en", "en", f"{supply:.4f}")
    lines += [
        "Xbias vdd 0 en vmid ibias_n ibias_p iref bias",
        "Rpump_input iref 0 1k $ pump reference input",
    ]
    lines += [f"Cw_{net} {net} 0 {wires[net]} $ wire as in the whole PLL" for net in BIAS_WIRES]

    # Drive vtune and the band code
    if rests is None:
        tune = "pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")"
    else:
        tune = f"dc {rests[0][0]:.4f}"
    if isinstance(band, (int, numpy.integer)):
        lines += ["", f"* band {band}"]
    else:
        lines += ["", "* band code stepped " + " ".join(str(int(round(code))) for _, code in band[::2])]
    lines += source_lines("tune", "tune", tune)
    lines += band_sources(band, supply)
    lines.append("Xcell vdd 0 tune vmid ibias_n band_3 band_2 band_1 band_0 out_p out_n clk_out vdd_osc vdd_clock "
                 "tuning_cell")
    probes = " ".join(["v(out_p)"] + (["v(clk_out)"] if clocks else []) + ["i(vosc)", "i(vclock)"])

    # Kick the ring out of its metastable point
    lines += ["", f".ic v(out_p)={supply:.3f} v(out_n)=0"]
    if rests is None:
        lines += spice.transient_control(probes, step_s, stop_s, table, SOLVER_OPTIONS)
        result = table
    else:

        # Start each level's transient from its own operating point
        result = [os.path.splitext(path)[0] + f"_{index}.txt" for index in range(len(rests))]
        runs = []
        for (vtune, stop), level_table in zip(rests, result):
            runs += [f"alter vtune dc = {vtune:.4f}", f"tran {step_s:g} {stop:g} 0 {step_s:g}",
                     f"wrdata {level_table} {probes}"]
        lines += spice.transient_control(probes, step_s, stop_s, table, SOLVER_OPTIONS, runs)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return result


def settled_frequency(edges):
    """Frequency that the periods between edges settle to, by Aitken's extrapolation.

    The V-to-I's output nodes settle over a few periods after the ring starts or vtune steps, and
    the ring's frequency follows them geometrically. The first periods of a level are dropped,
    the next ones are averaged in three blocks, and the blocks' geometric limit is returned.
    """
    edges = numpy.asarray(edges, dtype=float)
    needed = SKIP_PERIODS + 3 * BLOCK_PERIODS + 1
    if edges.size < needed:
        raise ShortRun(f"{edges.size} edges in a level, {needed} needed")
    periods = measure.periods(edges)
    if numpy.any(periods <= 0):
        raise ValueError("edges do not rise in time")

    # Average the last three blocks of periods
    frequencies = 1.0 / periods[-3 * BLOCK_PERIODS:]
    blocks = frequencies.reshape(3, BLOCK_PERIODS).mean(axis=1)
    early = blocks[1] - blocks[0]
    late = blocks[2] - blocks[1]
    if abs(late) <= FLAT_SHARE * blocks[2]:
        return float(blocks[2])

    # Extrapolate a geometric approach to its limit
    ratio = late / early if early else numpy.inf
    if not 0 < ratio < LAST_RATIO:
        raise ShortRun(f"periods near {1e-6 * blocks[2]:.1f} MHz do not settle geometrically")
    correction = late * ratio / (1 - ratio)
    if abs(correction) > MAX_CORRECTION_SHARE * blocks[2]:
        raise ShortRun(f"periods near {1e-6 * blocks[2]:.1f} MHz are still {100 * correction / blocks[2]:.2f} % "
                       "from settled")
    return float(blocks[2] + correction)


def level_frequencies(waves, supply, windows):
    """Settled frequency of out_p in each level's window."""
    if "v(out_p)" not in waves or "time" not in waves:
        raise ValueError("tuning table has no v(out_p)")
    edges = measure.crossings(waves["time"], waves["v(out_p)"], 0.5 * supply, "rise")
    result = []
    for start, stop in windows:
        result.append(settled_frequency(edges[(edges > start) & (edges <= stop)]))
    return numpy.array(result)


def supply_powers(waves, supply, window):
    """Oscillator and clock buffer power over the whole periods inside a window."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(out_p)"], 0.5 * supply, "rise")
    edges = edges[(edges > window[0]) & (edges <= window[1])]
    if edges.size < 2:
        raise ShortRun(f"supply {supply:.3f} V has no whole period to average its power over")
    keep = (time >= edges[0]) & (time <= edges[-1])
    span = time[keep][-1] - time[keep][0]
    return tuple(float(-numpy.trapezoid(waves[name][keep], time[keep]) / span * supply)
                 for name in ("i(vosc)", "i(vclock)"))


def run_staircase(folder, tag, header, netlist, bands, voltages, supply, guesses, fast_factor, clocks=False,
                  start_s=START_S, periods=LEVEL_PERIODS, steps_per_period=STEPS_PER_PERIOD):
    """Settled frequency at each (band, vtune) level of one deck, held longer or stepped finer as needed.

    bands is one code for the whole deck or one code a level. guesses are low guesses of each
    level's frequency, and fast_factor steps the fastest of them up to size the time step.
    start_s leads the first level, each level holds periods periods of its guess, and the fastest
    level takes steps_per_period steps a period. Returns the frequencies, the waveforms and each
    level's window, and keeps the deck's accepted steps in STEP_COUNTS.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{tag}.spice")
    guesses = numpy.asarray(guesses, dtype=float)
    step = 1.0 / (steps_per_period * fast_factor * guesses.max())
    stretch = 1
    for attempt in range(4):
        points, windows = staircase(voltages, guesses, stretch, start_s, periods)
        band = bands
        if not isinstance(bands, (int, numpy.integer)):
            band = staircase(bands, guesses, stretch, start_s, periods)[0]
        table = write_deck(path, header, netlist, band, points, supply, step, windows[-1][1], clocks)
        spice.run(path)
        waves = measure.load_table(table)
        STEP_COUNTS[tag] = int(waves["time"].size)
        try:
            values = level_frequencies(waves, supply, windows)
        except ShortRun as error:
            if stretch >= LONGEST_STRETCH:
                raise RuntimeError(f"{tag}: {error} after {stretch} times its hold, so the ring does not "
                                   "oscillate steadily")
            stretch *= 2
            progress(f"{tag}: {error}, holding each level {stretch}x longer")
            continue

        # Step finer where the fastest level has too few steps a period
        if 1.0 / (values.max() * step) >= MIN_STEPS_PER_PERIOD * steps_per_period / STEPS_PER_PERIOD:
            return values, waves, windows
        step = 1.0 / (steps_per_period * STEP_MARGIN * values.max())
        guesses = numpy.maximum(guesses, values)
        progress(f"{tag}: {1e-6 * values.max():.0f} MHz needs a finer step, running at {1e12 * step:.1f} ps")
    raise RuntimeError(f"{tag}: no steady measurement after four runs")


def run_rests(folder, tag, header, netlist, band, voltages, supply, guesses, fast_factor, periods=LEVEL_PERIODS,
              steps_per_period=STEPS_PER_PERIOD):
    """Settled frequency of one band at each vtune, each level a transient from its own operating point.

    A step of vtune leaves the V-to-I and vmid settling for tens of nanoseconds, longer than a
    level's hold, so a level reached by a large step reads high. Each level here starts at rest
    instead, and its ring settles within three periods. The time step and holds are sized as in
    run_staircase, one step for all levels, held longer or stepped finer as needed.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{tag}.spice")
    voltages = numpy.asarray(voltages, dtype=float)
    guesses = numpy.asarray(guesses, dtype=float)
    if voltages.ndim != 1 or voltages.size < 1 or guesses.shape != voltages.shape:
        raise ValueError("levels from rest need one guess at each control voltage")
    step = 1.0 / (steps_per_period * fast_factor * guesses.max())
    stretch = 1
    for attempt in range(4):
        stops = [START_S + stretch * periods / (HOLD_MARGIN * guess) for guess in guesses]
        tables = write_deck(path, header, netlist, band, None, supply, step, max(stops),
                            rests=list(zip(voltages, stops)))
        spice.run(path)
        waves = [measure.load_table(table) for table in tables]
        STEP_COUNTS[tag] = int(sum(wave["time"].size for wave in waves))
        try:
            values = numpy.array([level_frequencies(wave, supply, [(START_S, stop)])[0]
                                  for wave, stop in zip(waves, stops)])
        except ShortRun as error:
            if stretch >= LONGEST_STRETCH:
                raise RuntimeError(f"{tag}: {error} after {stretch} times its hold, so the ring does not "
                                   "oscillate steadily")
            stretch *= 2
            progress(f"{tag}: {error}, holding each level {stretch}x longer")
            continue

        # Step finer where the fastest level has too few steps a period
        if 1.0 / (values.max() * step) >= MIN_STEPS_PER_PERIOD * steps_per_period / STEPS_PER_PERIOD:
            return values
        step = 1.0 / (steps_per_period * STEP_MARGIN * values.max())
        guesses = numpy.maximum(guesses, values)
        progress(f"{tag}: {1e-6 * values.max():.0f} MHz needs a finer step, running at {1e12 * step:.1f} ps")
    raise RuntimeError(f"{tag}: no steady measurement after four runs")


def run_levels(folder, tag, header, netlist, band, voltages, supply, known=None, clocks=False, periods=None,
               steps_per_period=STEPS_PER_PERIOD):
    """Settled frequency at each vtune level of one band, held longer or stepped finer as needed.

    known is a measured band that sizes the run (see guess_frequencies). periods overrides the
    hold of each level. Returns the frequencies, the waveforms and each level's window.
    """
    guesses, fast_factor = guess_frequencies(band, voltages, known)
    if periods is None:
        periods = LEVEL_PERIODS if known else GUESSED_LEVEL_PERIODS
    return run_staircase(folder, tag, header, netlist, band, voltages, supply, guesses, fast_factor, clocks,
                         periods=periods, steps_per_period=steps_per_period)


def measure_copies(folder, header, netlist, copies, tag="tuning"):
    """Frequency of each (band, vtune, supply) point, one deck a point.

    A point at the same vtune and supply as the one before it is sized from that one's frequency.
    """
    result = []
    previous = None
    for index, (band, vtune, supply) in enumerate(copies):
        known = None
        if previous and previous[1:3] == (vtune, supply):
            known = (previous[0], [previous[3]])
        values, _, _ = run_levels(folder, f"{tag}_{index}", header, netlist, band, [vtune], supply, known)
        result.append(values[0])
        previous = (band, vtune, supply, float(values[0]))
    return numpy.array(result)


def centre_guesses(centre, voltages):
    """Low guess of a band's frequency at each of the nine levels from its centre, and the fast factor."""
    if len(voltages) != len(CENTRE_SHAPE_LOW):
        raise ValueError(f"a centre sizes {len(CENTRE_SHAPE_LOW)} levels, not {len(voltages)}")
    if not centre > 0:
        raise ValueError(f"centre {centre} is not a frequency")
    return centre * numpy.array(CENTRE_SHAPE_LOW), CENTRE_SHAPE_HIGH / CENTRE_SHAPE_LOW[-1]


def measure_curves(folder, header, netlist, vdd, bands=range(16), tag="tuning", centres=None,
                   steps_per_period=STEPS_PER_PERIOD, periods=None, voltages=None, from_rest=False):
    """Tuning curve of each band, {band: (voltages, frequencies)} in rising vtune.

    Each band runs in its own deck, sized from the band measured before it. centres, a
    {band: frequency at vdd / 2} from measure_centres, sizes the first band of a nine-point
    measurement in place of a guess. steps_per_period and periods (see run_levels) let a caller
    trade accuracy for time. voltages, the nine control voltages unless given, are the levels.
    from_rest starts each level from its own operating point (see run_rests) in place of the
    vtune staircase.
    """
    bands = sorted(set(int(band) for band in bands))
    if not bands:
        raise ValueError("no band to measure")
    voltages = control_voltages(vdd) if voltages is None else numpy.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or voltages.size < 1 or numpy.any(numpy.diff(voltages) <= 0):
        raise ValueError("tuning levels must be rising control voltages")
    curves = {}
    known = None
    for band in bands:
        tag_band = f"{tag}_b{band}"

        # Start each level from rest where asked, else size a first band from its centre
        if from_rest:
            guesses, fast_factor = guess_frequencies(band, voltages, known)
            hold = periods or (LEVEL_PERIODS if known else GUESSED_LEVEL_PERIODS)
            values = run_rests(folder, tag_band, header, netlist, band, voltages, float(vdd), guesses, fast_factor,
                               periods=hold, steps_per_period=steps_per_period)
        elif known is None and centres and band in centres and voltages.size == POINTS:
            guesses, fast_factor = centre_guesses(centres[band], voltages)
            values, _, _ = run_staircase(folder, tag_band, header, netlist, band, voltages, float(vdd), guesses,
                                         fast_factor, periods=periods or LEVEL_PERIODS,
                                         steps_per_period=steps_per_period)
        else:
            values, _, _ = run_levels(folder, tag_band, header, netlist, band, voltages, float(vdd), known,
                                      periods=periods, steps_per_period=steps_per_period)
        curves[band] = (voltages.copy(), values)
        known = (band, values)
        text = " ".join(f"{value / 1e6:.0f}" for value in values)
        progress(f"band {band:2d} (MHz): {text}")
    return curves


def measure_between(folder, tag, header, netlist, band, voltages, vdd, known_voltages, known_frequencies):
    """Settled frequency of one band at levels between points already measured on it, each from rest.

    Each level is guessed by straight lines between the known points, which lies under a band's
    falling gain, so the guess is low as a hold needs. Returns the frequencies in rising vtune.
    """
    voltages = numpy.asarray(voltages, dtype=float)
    known_voltages = numpy.asarray(known_voltages, dtype=float)
    known_frequencies = numpy.asarray(known_frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.size < 1 or numpy.any(numpy.diff(voltages) <= 0):
        raise ValueError("levels between measured points must be rising control voltages")
    if known_voltages.size < 2 or known_voltages.shape != known_frequencies.shape:
        raise ValueError("levels between measured points need at least two measured points")
    if not numpy.all(numpy.isfinite(known_frequencies)) or numpy.any(known_frequencies <= 0):
        raise ValueError("a measured point is not a frequency")
    if voltages[0] < known_voltages.min() or voltages[-1] > known_voltages.max():
        raise ValueError("a level lies outside the measured points")

    # Guess each level on the chords between the measured points, and start each from rest
    guesses = numpy.interp(voltages, known_voltages, known_frequencies)
    values = run_rests(folder, tag, header, netlist, band, voltages, float(vdd), guesses, STEP_MARGIN)
    text = " ".join(f"{value / 1e6:.0f}" for value in values)
    progress(f"band {band:2d} between its points (MHz): {text}")
    return values


def centre_decks(bands):
    """Band codes of each centre deck, in the order the deck steps through them.

    A switch that opened bit 0 or bit 3 moved the centres after it by up to 0.37 % at tt, against
    under 0.1 % for the other switches. So one deck takes the codes with bit 3 clear and another
    those with bit 3 set, and neither opens bit 0: even codes rising, then odd codes falling.
    """
    decks = []
    for high in (0, 8):

        # Order the codes that share bit 3
        codes = [band for band in bands if band & 8 == high]
        order = sorted(band for band in codes if band % 2 == 0) + sorted((band for band in codes if band % 2),
                                                                         reverse=True)
        if order:
            decks.append(order)
    return decks


def measure_centres(folder, header, netlist, vdd, bands=range(16), tag="centres"):
    """Centre frequency of each band at vtune = vdd / 2, {band: frequency}.

    The band code steps through the bands at a fixed vtune, on the same loaded oscillator as
    measure_curves, and each level is judged by settled_frequency. Two decks split the codes
    (see centre_decks), and the second is sized from the first one's centres.
    """
    bands = sorted(set(int(band) for band in bands))
    if not bands:
        raise ValueError("no band to measure")

    # Refuse a code outside the bank
    for band in bands:
        band_bits(band)
    vmid = float(control_voltages(vdd)[POINTS // 2])
    centres = {}
    for index, order in enumerate(centre_decks(bands)):

        # Guess each band from the nearest measured centre, or low and stepped up for the step
        if centres:
            guesses = []
            for band in order:
                nearest = min(centres, key=lambda known: abs(known - band))
                guesses.append(guess_frequencies(band, [vmid], (nearest, [centres[nearest]]))[0][0])
            guesses, fast_factor = numpy.array(guesses), STEP_MARGIN
        else:
            guesses = numpy.array([guess_frequencies(band, [vmid])[0][0] for band in order])
            fast_factor = CENTRE_FAST_FACTOR

        # Step the code through the deck's bands
        values, _, _ = run_staircase(folder, f"{tag}_{index}", header, netlist, order, [vmid] * len(order),
                                     float(vdd), guesses, fast_factor, start_s=CENTRE_START_S)
        centres.update({band: float(value) for band, value in zip(order, values)})
        text = " ".join(f"{band}:{value / 1e6:.0f}" for band, value in zip(order, values))
        progress(f"centres at {vmid:.3f} V (band:MHz): {text}")
    return {band: centres[band] for band in bands}
