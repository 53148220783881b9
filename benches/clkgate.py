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
# The toggles begin within a ring period of 200 ns after en rises, half a phase bin after a
# ring edge. The ring starts about 80 ns after en at tt and ss, and its frequency still
# rises by about 0.1 % over the toggles at ss.
START_S = 20e-9
SETTLE_S = 200e-9
RESET_S = 60e-9
PHASES = 20
OFF_PERIODS = 7
ON_PERIODS = 7
TAIL_PERIODS = 12

# Place the toggles by the ring period of the same run
# The main deck pauses 2 ns before the toggles, the median ring period of the 40 ns before
# places them, and the deck resumes with them. In the main decks of the CI run of e2c205c, the
# median period from 180 to 220 ns lay within 0.004 % of the one over the toggles at tt, ss
# and ff, where a separate run of the power-up and 120 ns more read 0.012 to 0.014 % off.
PAUSE_LEAD_S = 2e-9
PERIOD_WINDOW_S = 40e-9

# Carry the sources' breakpoints across the pause
# ngspice sets a PWL source's next breakpoint only as it passes the corner before, so a source
# altered at the pause would lose the breakpoints of its edges. Each version of en and enable
# has a corner 1 ns after the pause, where the new version takes up the chain.
LINK_AFTER_PAUSE_S = 1e-9

# Longest ring period that the run's stop time allows, as a share of 1 / 1.12 GHz
SLOWEST_PERIOD_SHARE = 1.25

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

# Comments that carry the ring period and the first toggle in the toggle script
PERIOD_NOTE = "ring_period_s"
BEGIN_NOTE = "first_toggle_s"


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


def schedule(period, begin=START_S + SETTLE_S):
    """Edges of en and enable, and the windows that judge clk_out, for a ring of the given period.

    The first toggle falls at begin.
    """
    en = [(0.0, 0), (START_S, 1)]
    enable = [(0.0, 1)]
    gated = [(0.0, START_S + OPEN_PERIODS * period)]
    opened = []
    cut = []

    # Toggle enable at phases spread over a ring period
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
        "period": period,
    }


def pwl(events, vdd, link=None):
    """PWL text of a logic source with real edges, each crossing mid-swing at its event time.

    link, where given, adds a corner at that time at the level the source holds there, which
    must lie outside every edge.
    """
    edge = parameters.EDGE_S
    points = [f"0 {vdd * events[0][1]:.4f}"]
    level = events[0][1]
    for moment, value in events[1:]:
        if value == level:
            continue
        if link is not None and link < moment + 0.5 * edge:
            if link > moment - 0.5 * edge:
                raise ValueError(f"a corner at {link * 1e9:.3f} ns lies inside an edge")
            points.append(f"{link:.6e} {vdd * level:.4f}")
            link = None
        points += [f"{moment - 0.5 * edge:.6e} {vdd * level:.4f}", f"{moment + 0.5 * edge:.6e} {vdd * value:.4f}"]
        level = value
    if link is not None:
        points.append(f"{link:.6e} {vdd * level:.4f}")
    return " ".join(points)


def write_deck(path, header, netlist, vdd, band, vtune, plan, runs=None):
    """The loaded oscillator and clock buffer with en and enable driven through the source impedance.

    runs, where given, replace the one transient to the plan's stop (see spice.transient_control).
    """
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
        f"ven en_source 0 pwl({pwl(plan['en'], vdd, plan.get('link'))})",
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
        f"venable enable_source 0 pwl({pwl(plan['enable'], vdd, plan.get('link'))})",
        f"renable enable_source enable {ohm}",
        f"vtune tune_source 0 {vtune:.4f}",
        f"rtune tune_source vtune {ohm}",
    ]
    for bit, value in zip((3, 2, 1, 0), tuning.band_bits(band)):
        lines += [f"vband{bit} band{bit}_source 0 {vdd * value:.4f}", f"rband{bit} band{bit}_source band{bit} {ohm}"]

    # Hold the ring apart while the bias is off, as a stopped ring is left
    lines += ["", f".ic v(out_p)={vdd:.4f} v(out_n)=0"]
    lines += spice.transient_control(" ".join(PROBES), MAX_STEP_S, plan["stop"], table, runs=runs)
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
    """Band and vtune that put the loaded ring near 1.12 GHz."""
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
    return band, vtune


def pause_time():
    """Time at which the main deck stops to place the toggles, before the first toggle's edge."""
    return START_S + SETTLE_S - PAUSE_LEAD_S


def link_time():
    """Time of the corner that carries the sources' breakpoints across the pause."""
    return pause_time() + LINK_AFTER_PAUSE_S


def stop_bound():
    """Stop time of the main deck's transient, the schedule's end for the slowest ring allowed."""
    return schedule(SLOWEST_PERIOD_SHARE / TARGET_HZ)["stop"]


def rises_before(time, ring, vdd, pause):
    """Rises of out_p at mid-swing over the window that ends at the pause."""
    time, ring = measure.check_wave(time, ring)
    if time[-1] < pause:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the pause at {pause * 1e9:.2f} ns")
    rises = measure.crossings(time, ring, MID_SHARE * vdd, "rise")
    rises = rises[(rises >= pause - PERIOD_WINDOW_S) & (rises <= pause)]
    if rises.size < 10:
        raise ValueError(f"the ring gave {rises.size} edges in the {PERIOD_WINDOW_S * 1e9:.0f} ns before the toggles")
    return rises


def first_toggle(last_rise, period, earliest=START_S + SETTLE_S):
    """Time of the first toggle, half a phase bin after a ring rise, at or after earliest.

    The toggles then fall at the middle of each of the PHASES bins of a period, so that
    none lies on a bin's edge, where a picosecond would move it into the next.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    if last_rise > earliest:
        raise ValueError("the last ring rise lies after the earliest toggle")
    count = numpy.ceil((earliest - last_rise - period / (2 * PHASES)) / period)
    return float(last_rise + count * period + period / (2 * PHASES))


def toggle_script(period, begin, vdd, bound):
    """ngspice script that sets the toggles from begin and the second power-up for a ring period, and resumes to the end."""
    if not period > 0:
        raise ValueError("period must be positive")
    plan = schedule(period, begin)
    if plan["falls"][0] - 0.5 * parameters.EDGE_S <= link_time():
        raise ValueError("the first toggle lies before the pause and its linking corner")
    if plan["stop"] > bound:
        raise ValueError(f"a ring period of {period * 1e12:.1f} ps ends the schedule after the run's stop time")
    return "\n".join([
        "*ng_script",
        f"* {PERIOD_NOTE} {period:.9e}",
        f"* {BEGIN_NOTE} {begin:.9e}",
        f"alter @venable[pwl] = [ {pwl(plan['enable'], vdd, link_time())} ]",
        f"alter @ven[pwl] = [ {pwl(plan['en'], vdd, link_time())} ]",
        "delete all",
        f"stop when time gt {plan['stop']:.6e}",
        "resume",
    ]) + "\n"


def script_schedule(text):
    """Schedule that a toggle script was written for, from its ring period and first toggle."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "*" and words[1] in (PERIOD_NOTE, BEGIN_NOTE):
            values[words[1]] = float(words[2])
    for name in (PERIOD_NOTE, BEGIN_NOTE):
        if name not in values:
            raise ValueError(f"the toggle script gives no {name}")
    if not values[PERIOD_NOTE] > 0 or not values[BEGIN_NOTE] > 0:
        raise ValueError(f"the toggle script gives a period of {values[PERIOD_NOTE]} and a first toggle at {values[BEGIN_NOTE]}")
    return schedule(values[PERIOD_NOTE], values[BEGIN_NOTE])


def place_toggles(table, vdd, bound, script):
    """Write the toggle script from the paused run's table, called by ngspice through shell."""
    waves = measure.load_table(table)
    if "v(out_p)" not in waves:
        raise ValueError(f"{table} has no v(out_p)")
    rises = rises_before(waves["time"], waves["v(out_p)"], vdd, pause_time())
    period = float(numpy.median(measure.periods(rises)))
    text = toggle_script(period, first_toggle(rises[-1], period), vdd, bound)
    with open(script, "w") as handle:
        handle.write(text)


def run_gate(folder, header, netlist, vdd, band, vtune):
    """Power-up, toggles and reset in one run, paused before the toggles to place them; the waves and the plan."""
    path = os.path.join(folder, "clkgate.spice")
    base = os.path.splitext(path)[0]
    table, start_table, script = base + ".txt", base + "_start.txt", base + "_toggles.ngs"
    for name in (table, start_table, script):
        if os.path.exists(name):
            os.remove(name)

    # Start with en's power-up alone and enable high, the toggles set at the pause
    pause, bound = pause_time(), stop_bound()
    start = {"en": [(0.0, 0), (START_S, 1)], "enable": [(0.0, 1)], "stop": bound, "link": link_time()}
    probes = " ".join(PROBES)
    helper = f"{sys.executable} {os.path.abspath(__file__)} --place-toggles {start_table} {vdd:.6f} {bound:.6e} {script}"
    runs = [
        f"stop when time gt {pause:.6e}",
        f"tran {MAX_STEP_S:g} {bound:.6e} 0 {MAX_STEP_S:g}",
        f"wrdata {start_table} v(out_p)",
        f"shell {helper}",
        f"source {script}",
        f"wrdata {table} {probes}",
    ]
    write_deck(path, header, netlist, vdd, band, vtune, start, runs)
    spice.run(path, pauses=2)

    # Read back the period that placed the toggles
    if not os.path.isfile(script):
        raise RuntimeError("the main deck wrote no toggle script")
    with open(script) as handle:
        plan = script_schedule(handle.read())
    waves = measure.load_table(table)
    if waves["time"][-1] < plan["stop"]:
        raise RuntimeError(f"the main deck stopped at {waves['time'][-1] * 1e9:.1f} ns, before {plan['stop'] * 1e9:.1f} ns")
    return waves, plan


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
    band, vtune = operating_point(folder, settings["header"], settings["netlist"], vdd)
    progress(f"band {band} at {vtune:.4f} V")
    progress(f"band search took {spice.children_cpu():.0f} CPU-s")

    # Run power-up, toggles and reset in one deck
    progress(f"{PHASES} enable toggles and two power-ups, placed by the ring period at {pause_time() * 1e9:.0f} ns")
    start = spice.children_cpu()
    waves, plan = run_gate(folder, settings["header"], settings["netlist"], vdd, band, vtune)
    progress(f"ring at {1e-6 / plan['period']:.2f} MHz before the toggles")
    progress(f"main deck took {spice.children_cpu() - start:.0f} CPU-s over {waves['time'].size - 1} accepted steps "
             f"to {plan['stop'] * 1e9:.0f} ns")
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


def place_toggles_command(arguments):
    """Toggle placement as ngspice's shell runs it, with a failure written where the log check finds it."""
    try:
        if len(arguments) != 4:
            raise ValueError("usage: clkgate.py --place-toggles TABLE VDD STOP_BOUND SCRIPT")
        table, vdd, bound, script = arguments
        place_toggles(table, float(vdd), float(bound), script)
    except (RuntimeError, ValueError) as error:
        print(f"error: clkgate toggle placement failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--place-toggles"]:
        sys.exit(place_toggles_command(sys.argv[2:]))
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"clkgate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
