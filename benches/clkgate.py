"""Clock gate bench"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy

from cindel import measure, spice, tuning
from model import parameters

TARGET_HZ = 1.12e9
CANDIDATE_BANDS = range(0, 8)
FIRST_BAND = 3
CLOCK_TREE_F = 250e-15

# Step 20 ps, about 45 steps a ring period. Against the 10 ps bench, the shortest pulse
# moved by at most 0.0002 of a period at tt, ss and ff, and the ring by at most 0.17 %.
MAX_STEP_S = 20e-12

# Schedule, in seconds and in ring periods
# The toggles begin 200 ns after en rises. The ring starts about 110 ns after en at tt and
# ss, and its frequency still rises by about 0.1 % over the toggles at ss.
START_S = 20e-9
SETTLE_S = 200e-9
RESET_S = 60e-9
PHASES = 20
OFF_PERIODS = 7
ON_PERIODS = 7
TAIL_PERIODS = 12
PERIOD_RUN_S = 120e-9

# Hold enable low 60 ns after the second power-up. The bias does not discharge in the
# 60 ns reset, so the ring restarts within a nanosecond and is within 0.2 % of its period
# after 40 ns. A slower restart fails the bench on its count of ring edges.
RELEASE_S = 60e-9

# Latency that the gate may take, in ring periods
# en low clears the gate without waiting for the clock, so the pulse in flight when en
# falls may be cut. It is reported but left out of the shortest pulse.
CLOSE_PERIODS = 3.0
OPEN_PERIODS = 1.5
CLEAR_PERIODS = 0.5
RESTART_PERIODS = 4.0

# Levels as shares of the supply
LOW_SHARE = 0.2
MID_SHARE = 0.5
HIGH_SHARE = 0.8

PROBES = ("v(clk_out)", "v(out_p)", "v(en)", "v(enable)", "v(xclkbuf.open)")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def transitions(time, signal, vdd):
    """Full-swing edges at mid-swing and runts, by hysteresis between 20 % and 80 % of vdd.

    Returns (edges, runts): edges as a list of (time, +1 or -1), runts as the times where
    the signal left one rail band and came back without reaching the other.
    """
    time, signal = measure.check_wave(time, signal)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    low, mid, high = LOW_SHARE * vdd, MID_SHARE * vdd, HIGH_SHARE * vdd

    # Start in the rail band that the signal first reaches
    outside = numpy.nonzero((signal <= low) | (signal >= high))[0]
    if outside.size == 0:
        raise ValueError("signal never reaches either rail band")
    state = 1 if signal[outside[0]] >= high else -1
    edges, runts = [], []
    left = None

    # Walk the samples, noting where each excursion leaves its band
    for index in range(outside[0] + 1, signal.size):
        value = signal[index]
        if state < 0:
            if left is None and value > low:
                left = index
            if value >= high:
                edges.append((float(measure.crossings(time[left - 1:index + 1], signal[left - 1:index + 1],
                                                      mid, "rise")[0]), 1))
                state, left = 1, None
            elif left is not None and value <= low:
                runts.append(float(time[left]))
                left = None
        else:
            if left is None and value < high:
                left = index
            if value <= low:
                edges.append((float(measure.crossings(time[left - 1:index + 1], signal[left - 1:index + 1],
                                                      mid, "fall")[0]), -1))
                state, left = -1, None
            elif left is not None and value >= high:
                runts.append(float(time[left]))
                left = None
    return edges, runts


def inside(moment, windows):
    return any(start <= moment <= stop for start, stop in windows)


def overlaps(begin, end, windows):
    return any(begin <= stop and end >= start for start, stop in windows)


def cut_pulses(time, signal, vdd, period, windows):
    """High pulses that overlap the windows where en falls, as shares of period."""
    edges, _ = transitions(time, signal, vdd)
    return [(stop - start) / period for (start, sense), (stop, _) in zip(edges[:-1], edges[1:])
            if sense > 0 and overlaps(start, stop, windows)]


def shortest_pulse(time, signal, vdd, period, excluded=()):
    """Shortest high or low pulse as a share of period; a runt counts as a pulse of zero.

    A pulse is bounded by two full-swing edges. Pulses that overlap an excluded window,
    and runts inside one, are left out.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    edges, runts = transitions(time, signal, vdd)
    widths = [(stop - start) / period for (start, _), (stop, _) in zip(edges[:-1], edges[1:])
              if not overlaps(start, stop, excluded)]
    widths += [0.0 for moment in runts if not inside(moment, excluded)]
    if not widths:
        raise ValueError("no whole pulse to measure")
    return min(widths)


def high_intervals(time, signal, level):
    """Intervals where signal lies above level, cut at the ends of the record."""
    time, signal = measure.check_wave(time, signal)
    above = signal > level
    rises = list(measure.crossings(time, signal, level, "rise"))
    falls = list(measure.crossings(time, signal, level, "fall"))
    if above[0]:
        rises.insert(0, float(time[0]))
    if above[-1]:
        falls.append(float(time[-1]))
    if len(rises) != len(falls):
        raise ValueError("rising and falling crossings do not pair")
    return list(zip(rises, falls))


def gated_pulses(time, signal, vdd, period, windows):
    """clk_out pulses inside windows where the gate must hold it low.

    A pulse is any rise above 20 % of vdd. It counts when it starts inside a window, or
    when it started before and is still high one period into the window.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    count = 0
    for start, stop in high_intervals(time, signal, LOW_SHARE * vdd):
        for window_start, window_stop in windows:
            if window_start <= start <= window_stop or (start < window_start and stop > window_start + period):
                count += 1
                break
    return count


def missing_pulses(time, signal, vdd, period, windows):
    """Ring periods without a clk_out pulse inside windows where the gate must be open."""
    edges, _ = transitions(time, signal, vdd)
    rises = numpy.array([moment for moment, sense in edges if sense > 0])
    missing = 0
    for start, stop in windows:
        expected = int(numpy.floor((stop - start) / period + 1e-6)) - 1
        seen = int(numpy.count_nonzero((rises >= start) & (rises <= stop)))
        missing += max(expected - seen, 0)
    return missing


def phases(moments, ring_rises, period):
    """Phase of each moment after the latest ring rise, as a share of period."""
    ring_rises = numpy.sort(numpy.asarray(ring_rises, dtype=float))
    result = []
    for moment in moments:
        earlier = ring_rises[ring_rises <= moment]
        if earlier.size == 0:
            raise ValueError(f"no ring edge before {moment:.4g} s")
        result.append(((moment - earlier[-1]) / period) % 1.0)
    return numpy.array(result)


def schedule(period):
    """Edges of en and enable, and the windows that judge clk_out, for a ring of the given period."""
    en = [(0.0, 0), (START_S, 1)]
    enable = [(0.0, 1)]
    gated = [(0.0, START_S + OPEN_PERIODS * period)]
    opened = []
    cut = []

    # Toggle enable at phases spread over a ring period
    begin = START_S + SETTLE_S
    falls, rises = [], []
    for step in range(PHASES):
        fall = begin + step * (OFF_PERIODS + ON_PERIODS) * period + step * period / PHASES
        rise = fall + OFF_PERIODS * period + period / (2 * PHASES)
        falls.append(fall)
        rises.append(rise)
        enable += [(fall, 0), (rise, 1)]
        gated.append((fall + CLOSE_PERIODS * period, rise + OPEN_PERIODS * period))
    opened.append((begin - 5 * period, begin + period))
    for step in range(PHASES - 1):
        opened.append((rises[step] + RESTART_PERIODS * period, falls[step + 1] + period))

    # Drop en while enable is high, then restart the bias with enable low
    reset = rises[-1] + ON_PERIODS * period
    opened.append((rises[-1] + RESTART_PERIODS * period, reset))
    cut.append((reset, reset + CLEAR_PERIODS * period))
    en += [(reset, 0), (reset + RESET_S, 1)]
    enable.append((reset + 0.5 * RESET_S, 0))
    release = reset + RESET_S + RELEASE_S
    enable.append((release, 1))
    gated.append((reset + CLEAR_PERIODS * period, release + OPEN_PERIODS * period))
    stop = release + (RESTART_PERIODS + TAIL_PERIODS) * period
    opened.append((release + RESTART_PERIODS * period, stop))

    return {
        "en": en, "enable": enable, "gated": gated, "open": opened, "cut": cut,
        "falls": falls, "rises": rises, "toggles": (begin, reset), "release": release, "stop": stop,
    }


def pwl(events, vdd):
    """PWL text of a logic source with real edges, each crossing mid-swing at its event time."""
    edge = parameters.EDGE_S
    points = [f"0 {vdd * events[0][1]:.4f}"]
    level = events[0][1]
    for moment, value in events[1:]:
        if value == level:
            continue
        points += [f"{moment - 0.5 * edge:.6e} {vdd * level:.4f}", f"{moment + 0.5 * edge:.6e} {vdd * value:.4f}"]
        level = value
    return " ".join(points)


def write_deck(path, header, netlist, vdd, band, vtune, plan):
    """The loaded oscillator and clock buffer with en and enable driven through the source impedance."""
    table = os.path.splitext(path)[0] + ".txt"
    wires = tuning.assembly_wires()
    ohm = f"{parameters.SOURCE_OHM:g}"
    lines = [
        f"* Cindel clock gate, band {band} at {vtune:.4f} V",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and bias",
        f"vsupply vdd 0 {vdd:.4f}",
        f"ven en_source 0 pwl({pwl(plan['en'], vdd)})",
        f"ren en_source en {ohm}",
        "xbias vdd 0 en vmid ibias_n ibias_p iref_cp bias",
        "rpump_input iref_cp 0 1k $ pump reference input",
        "",
        "* oscillator, both buffers and their loads",
        "xvtoi vdd 0 vtune vmid ibias_n vbp vbn vtoi",
        "xring vdd 0 vbp vbn band3 band2 band1 band0 out_p out_n ring",
        "xdivbuf vdd 0 out_p out_n ck divbuf",
        "xclkbuf vdd 0 en out_p out_n enable clk_out clkbuf",
        f"cdivider_clock ck 0 {tuning.DIVIDER_CLOCK_F:g} $ prescaler and retimer clock gates",
        f"cclock_tree clk_out 0 {CLOCK_TREE_F:g} $ tile clock tree",
    ]
    lines += [f"cw_{net} {net} 0 {value} $ wire as in the whole PLL" for net, value in wires.items()]

    # Drive enable, vtune and the band through the source impedance
    lines += [
        "",
        "* clock enable, tuning voltage and band",
        f"venable enable_source 0 pwl({pwl(plan['enable'], vdd)})",
        f"renable enable_source enable {ohm}",
        f"vtune tune_source 0 {vtune:.4f}",
        f"rtune tune_source vtune {ohm}",
    ]
    for bit, value in zip((3, 2, 1, 0), tuning.band_bits(band)):
        lines += [f"vband{bit} band{bit}_source 0 {vdd * value:.4f}", f"rband{bit} band{bit}_source band{bit} {ohm}"]

    # Hold the ring apart while the bias is off, as a stopped ring is left
    lines += ["", f".ic v(out_p)={vdd:.4f} v(out_n)=0"]
    lines += spice.transient_control(" ".join(PROBES), MAX_STEP_S, plan["stop"], table)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def nearest_band(centres):
    """Measured band whose centre lies nearest 1.12 GHz on a log scale."""
    if not centres:
        raise ValueError("no band centre to choose from")
    return min(centres, key=lambda band: abs(numpy.log(centres[band] / TARGET_HZ)))


def next_band(centres):
    """Band to measure next, or None once the measured centres fix the nearest band.

    The centre falls as the band code rises, so a measured pair of neighbours on either side
    of 1.12 GHz, or an end band beyond it, settles the choice that all eight would give.
    Centres that do not fall with the code send the search through every band.
    """
    bands = sorted(centres)
    unmeasured = [band for band in CANDIDATE_BANDS if band not in centres]
    if not bands:
        return FIRST_BAND

    # Fall back to every band where the centres are out of order
    if any(centres[low] <= centres[high] for low, high in zip(bands[:-1], bands[1:])):
        return unmeasured[0] if unmeasured else None

    # Find the bands not yet ruled out on either side
    fast = [band for band in bands if centres[band] >= TARGET_HZ]
    slow = [band for band in bands if centres[band] < TARGET_HZ]
    first = max(fast) + 1 if fast else CANDIDATE_BANDS[0]
    last = min(slow) - 1 if slow else CANDIDATE_BANDS[-1]
    if first > last:
        return None

    # Guess the open bands from the nearest measured one and take the closest guess
    known = nearest_band(centres)
    guesses = {band: tuning.guess_frequencies(band, [0.0], (known, [centres[known]]))[0][0]
               for band in range(first, last + 1)}
    return nearest_band(guesses)


def measure_centre(folder, header, netlist, vdd, band, centres):
    """Centre of one band at vdd / 2, its run sized from the nearest band measured so far."""
    known = None
    if centres:
        other = nearest_band(centres)
        known = (other, [centres[other]])
    values, _, _ = tuning.run_levels(folder, f"clkgate_centre_b{band}", header, netlist, band, [0.5 * vdd], vdd,
                                     known)
    return float(values[0])


def operating_point(folder, header, netlist, vdd):
    """Band and vtune that put the loaded ring near 1.12 GHz, and the ring period there."""
    vmid = 0.5 * vdd
    centres = {}
    band = next_band(centres)
    while band is not None:
        centres[band] = measure_centre(folder, header, netlist, vdd, band, centres)
        progress(f"band {band} centre {centres[band] / 1e6:.0f} MHz")
        band = next_band(centres)
    text = " ".join(f"{band}:{centres[band] / 1e6:.0f}" for band in sorted(centres))
    progress(f"band centres (MHz): {text}")

    # Take the nearest band and move vtune by the planned gain, within the control range
    band = nearest_band(centres)
    centre = centres[band]
    vtune = vmid + (TARGET_HZ - centre) / parameters.oscillator_gain(centre)
    vtune = float(numpy.clip(vtune, tuning.RANGE_EDGE_V, vdd - tuning.RANGE_EDGE_V))

    # Measure the period after the bench's own power-up, since the toggles are placed by it
    return band, vtune, settled_period(folder, header, netlist, vdd, band, vtune)


def settled_period(folder, header, netlist, vdd, band, vtune):
    """Ring period of the bench's deck where the toggles begin, after the same power-up.

    The deck is the main deck up to the first toggle, so its ring edges there are the same,
    and it holds enable high for PERIOD_RUN_S more to measure the period.
    """
    begin = START_S + SETTLE_S
    plan = {"en": [(0.0, 0), (START_S, 1)], "enable": [(0.0, 1)], "stop": begin + PERIOD_RUN_S}
    path = os.path.join(folder, "clkgate_period.spice")
    table = write_deck(path, header, netlist, vdd, band, vtune, plan)
    spice.run(path)
    waves = measure.load_table(table)
    rises = measure.crossings(waves["time"], waves["v(out_p)"], MID_SHARE * vdd, "rise")
    rises = rises[rises >= begin]
    if rises.size < 10:
        raise RuntimeError(f"the ring gave {rises.size} edges in the period run")
    return float(numpy.median(measure.periods(rises)))


def judge(waves, vdd, plan):
    """Figures of one clock gate run."""
    for name in PROBES[:4]:
        if name not in waves:
            raise ValueError(f"waveform table has no {name}")
    time = waves["time"]
    clock = waves["v(clk_out)"]

    # Measure the ring period over the toggles
    begin, reset = plan["toggles"]
    ring_rises = measure.crossings(time, waves["v(out_p)"], MID_SHARE * vdd, "rise")
    steady = ring_rises[(ring_rises >= begin) & (ring_rises <= reset)]
    if steady.size < 10:
        raise ValueError(f"the ring gave {steady.size} edges over the toggles")
    period = float(numpy.median(measure.periods(steady)))

    # Check that the ring runs again before enable rises after the second power-up
    restart = ring_rises[(ring_rises > reset + RESET_S) & (ring_rises < plan["release"])]
    if restart.size < 10:
        raise ValueError(f"the ring gave {restart.size} edges between the second power-up and enable")

    # Find the enable edges at the buffer's pin
    enable_falls = measure.crossings(time, waves["v(enable)"], MID_SHARE * vdd, "fall")
    enable_rises = measure.crossings(time, waves["v(enable)"], MID_SHARE * vdd, "rise")
    toggle_falls = enable_falls[(enable_falls >= begin) & (enable_falls <= reset)]
    toggle_rises = enable_rises[(enable_rises >= begin) & (enable_rises <= reset)]
    if toggle_falls.size != PHASES or toggle_rises.size != PHASES:
        raise ValueError(f"enable toggled {toggle_falls.size} and {toggle_rises.size} times, not {PHASES}")
    fall_phases = phases(toggle_falls, ring_rises, period)
    rise_phases = phases(toggle_rises, ring_rises, period)
    bins = numpy.unique(numpy.floor(fall_phases * PHASES).astype(int) % PHASES).size

    # Judge clk_out
    shortest = shortest_pulse(time, clock, vdd, period, plan["cut"])
    gated = gated_pulses(time, clock, vdd, period, plan["gated"])
    missing = missing_pulses(time, clock, vdd, period, plan["open"])
    cut = cut_pulses(time, clock, vdd, period, plan["cut"])
    return {
        "cut": cut,
        "period": period,
        "shortest": shortest,
        "gated": gated,
        "missing": missing,
        "bins": bins,
        "fall_phases": fall_phases,
        "rise_phases": rise_phases,
    }


def main():
    settings = spice.signoff_env()
    vdd, folder = settings["vdd"], settings["dir"]
    progress(f"clkgate at {settings['corner']}: {vdd:.2f} V, {settings['temp']:g} C")

    # Tune the ring near 1.12 GHz
    band, vtune, period = operating_point(folder, settings["header"], settings["netlist"], vdd)
    progress(f"band {band} at {vtune:.4f} V, {1e-6 / period:.2f} MHz after power-up")
    progress(f"band search and period run took {spice.children_cpu():.0f} CPU-s")

    # Run power-up, toggles and reset in one deck
    plan = schedule(period)
    path = os.path.join(folder, "clkgate.spice")
    table = write_deck(path, settings["header"], settings["netlist"], vdd, band, vtune, plan)
    progress(f"{PHASES} enable toggles and two power-ups over {plan['stop'] * 1e9:.0f} ns")
    start = spice.children_cpu()
    spice.run(path)
    waves = measure.load_table(table)
    progress(f"main deck took {spice.children_cpu() - start:.0f} CPU-s over {waves['time'].size - 1} accepted steps")
    figures = judge(waves, vdd, plan)

    text = " ".join(f"{value:.2f}" for value in figures["fall_phases"])
    progress(f"enable fell at ring phases {text}")
    progress(f"ring at {1e-6 / figures['period']:.1f} MHz, {figures['bins']} of {PHASES} phase bins hit")
    text = " ".join(f"{value:.3f}" for value in figures["cut"]) or "none"
    progress(f"pulses cut as en fell, left out of the shortest pulse: {text}")
    print(f"shortest_pulse = {figures['shortest']:.4f}")
    print(f"gated_pulses = {figures['gated']}")
    print(f"missing_pulses = {figures['missing']}")
    print(f"phase_bins = {figures['bins']}")
    print(f"ring_mhz = {1e-6 / figures['period']:.2f}")
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4f}")
    progress(f"simulations took {spice.children_cpu():.0f} CPU-s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"clkgate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
