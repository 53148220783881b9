"""Cindel closed-loop logic bench"""

import dataclasses
import glob
import math
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

# Put the benches last, because benches/model.py would hide the model package
if os.path.join(ROOT, "benches") not in sys.path:
    sys.path.append(os.path.join(ROOT, "benches"))

import numpy

import logic_reset
from cindel import measure, spice
from model import assist, behavioural, parameters

PERIOD_S = parameters.reference_period()
FIRST_EDGE_S = 50e-9

# Reset and register timing, in reference cycles. The reset release passes two
# flip-flops, so a write in the first two cycles after it is lost.
RELEASE_EDGE = 3
RELEASE_SHARE = 0.4
FIRST_WRITE_CYCLES = 4

# Register map
RATIO = 0
CTRL = 1
STATUS = 4
CTRL_RUN = 0x03
CTRL_STOP = 0x02
CTRL_ASSIST = 0x13
CLEAR_RATIO_ERR = 0x08

# Limits that the plan sets
RATIO_MIN = 14
RATIO_MAX = 28
COLD_START_LIMIT_S = 12e-6
STOP_CYCLES = 4
LOAD_GUARD_S = 3e-9
LOSS_LIMIT_S = 1e-6

# Packet width against the walker's table, about one step of the deck
PACKET_TOLERANCE_S = 1e-9
ASSIST_STEPS = 2

# Schedule of the cases, after reset release
CASE_START_S = 13e-6
REFUSED_RUN_S = 1e-6
STEP_ALLOWANCE_S = 3e-6
BACK_TO_BACK_S = 0.2e-6
PHASE_JUMP_S = 12e-9
RELOCK_RUN_S = 13e-6
ENABLE_OFF_S = 1e-6

# Spread the drift over 40 us, still far faster than any temperature change. A 2 us
# ramp raised LOL 0.6 us into the drift and the logic recalibrated hot, so the case
# never stepped the ratio on a cold calibration.
DRIFT_RAMP_S = 40e-6
DRIFT_SETTLE_S = 1e-6
CAL_FAIL_RUN_S = 12e-6

# Band-centre drift from -40 to 125 C, as a share of the cold centre, which falls when hot.
# Take 9.1 %, the worst of the vco bench's single-point runs at -40 and 125 C (ff process,
# band 0), in place of the plan's 6 %.
DRIFT = 0.091

# Calibration ratios that the temperature case tries before it gives up its plan
TEMPERATURE_TRIES = 3

# Margin that a planned in-band target keeps inside the window, the count's own error
COUNT_ERROR = 0.03

# Distance beyond the window of the calibrations that cannot succeed
CAL_FAIL_MARGIN = 0.1

# Window of the logic
WINDOW_LOW = parameters.WINDOW_LOW
WINDOW_HIGH = parameters.WINDOW_HIGH

LOOP_NAME = "pll"


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Waveform checks

check_wave = measure.check_wave


def edges(time, signal, vdd, edge="rise"):
    """Mid-swing crossings of a logic probe."""
    time, signal = check_wave(time, signal)
    return measure.crossings(time, signal, 0.5 * vdd, edge)


def first_edge(time, signal, vdd, edge, after, before=math.inf):
    """First crossing in (after, before], or None."""
    found = edges(time, signal, vdd, edge)
    found = found[(found > after) & (found <= before)]
    return float(found[0]) if found.size else None


def level_at(time, signal, vdd, moments):
    """Logic level of a probe at one moment or an array of moments inside the run."""
    time, signal = check_wave(time, signal)
    moments = numpy.asarray(moments, dtype=float)
    if not numpy.all((moments >= time[0]) & (moments <= time[-1])):
        raise ValueError("a moment lies outside the run")
    levels = (numpy.interp(moments, time, signal) >= 0.5 * vdd).astype(int)
    return int(levels) if levels.ndim == 0 else levels


def word_at(time, bits, vdd, moments):
    """Word of probes listed MSB first at one moment or an array of moments."""
    if not bits:
        raise ValueError("a word needs at least one bit")
    value = 0
    for signal in bits:
        value = 2 * value + level_at(time, signal, vdd, moments)
    return value


def first_level(time, signal, vdd, level, start, stop):
    """First sample in [start, stop] at the given logic level, or None."""
    time, signal = check_wave(time, signal)
    inside = (time >= start) & (time <= stop)
    if not numpy.any(inside):
        raise ValueError(f"no sample between {start:.4g} and {stop:.4g} s")
    hit = inside & ((signal >= 0.5 * vdd) == bool(level))
    return float(time[numpy.argmax(hit)]) if numpy.any(hit) else None


def enabled_without_lock(time, enable, lock, vdd, start, stop):
    """First sample in [start, stop] where clk_enable is high while lock is low, or None."""
    time, enable = check_wave(time, enable)
    _, lock = check_wave(time, lock)
    inside = (time >= start) & (time <= stop)
    if not numpy.any(inside):
        raise ValueError(f"no sample between {start:.4g} and {stop:.4g} s")
    hit = inside & (enable >= 0.5 * vdd) & (lock < 0.5 * vdd)
    return float(time[numpy.argmax(hit)]) if numpy.any(hit) else None


def ratio_problems(words, old, new):
    """What is wrong with the ratios that the counters loaded while walking from old to new.

    Every loaded ratio must lie between the two targets, each change must be one step,
    and the last must be the new target.
    """
    words = [int(word) for word in words]
    if not words:
        return ["no load of the counters was seen"]
    low, high = min(old, new), max(old, new)
    problems = []
    outside = sorted({word for word in words if not low <= word <= high})
    if outside:
        problems.append(f"loaded {', '.join(map(str, outside))}, outside {low} to {high}")
    jumps = [(a, b) for a, b in zip([old] + words, words) if abs(b - a) > 1]
    if jumps:
        problems.append("jumped " + ", ".join(f"{a} to {b}" for a, b in jumps))
    if words[-1] != new:
        problems.append(f"ended at {words[-1]}, not {new}")
    return problems


def loaded_words(time, load, bits, vdd, start, stop):
    """Ratio words that the counters took at each load in [start, stop], with the load times."""
    loads = edges(time, load, vdd, "rise")
    loads = loads[(loads >= start) & (loads <= stop)]
    if not loads.size:
        return loads, []
    return loads, [int(word) for word in numpy.atleast_1d(word_at(time, bits, vdd, loads))]


def word_changes(time, bits, vdd, start, stop):
    """Times in [start, stop] where any bit of a word changes."""
    changes = []
    for signal in bits:
        for edge in ("rise", "fall"):
            found = edges(time, signal, vdd, edge)
            changes.extend(found[(found >= start) & (found <= stop)])
    return numpy.sort(numpy.asarray(changes, dtype=float))


def nearest_change(loads, changes):
    """Shortest time between a load and a change of the word, inf where either is missing."""
    loads = numpy.asarray(loads, dtype=float)
    changes = numpy.asarray(changes, dtype=float)
    if not (numpy.all(numpy.isfinite(loads)) and numpy.all(numpy.isfinite(changes))):
        raise ValueError("load or change time is not finite")
    if loads.size == 0 or changes.size == 0:
        return math.inf
    return float(numpy.min(numpy.abs(loads[:, None] - changes[None, :])))


def pulses(time, signal, vdd, start, stop):
    """(rise, fall) of each high pulse of a logic probe that rises in [start, stop].

    A pulse still high at the end of the run falls at inf.
    """
    rises = edges(time, signal, vdd, "rise")
    falls = edges(time, signal, vdd, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        later = falls[falls > rise]
        found.append((float(rise), float(later[0]) if later.size else math.inf))
    return found


def word_steps(loads, words, old):
    """(load time, from, to) of each change of the loaded ratio, starting from old."""
    if len(loads) != len(words):
        raise ValueError(f"{len(loads)} loads for {len(words)} words")
    steps = []
    for time, word in zip(loads, words):
        if word != old:
            steps.append((float(time), int(old), int(word)))
            old = word
    return steps


def packet_problems(steps, up, down, period=PERIOD_S, tolerance=PACKET_TOLERANCE_S):
    """What is wrong with the assist's packets against the ratio steps that the counters loaded.

    Each step takes one packet, on assist_up for a step up and on assist_down for a
    step down, that starts within a period after the step's load and lasts the walker's
    half cycles for the new ratio. A packet that no step accounts for is a problem too.
    """
    left = {1: list(up), -1: list(down)}
    names = {1: "assist_up", -1: "assist_down"}
    problems = []
    for index, (load, old, new) in enumerate(steps):
        if abs(new - old) != 1:
            problems.append(f"step from {old} to {new} is not a step of one")
            continue
        sign = 1 if new > old else -1
        end = steps[index + 1][0] if index + 1 < len(steps) else math.inf
        mine = [packet for packet in left[sign] if load < packet[0] <= min(load + period, end)]
        for packet in mine:
            left[sign].remove(packet)
        if len(mine) != 1:
            problems.append(f"step {old} to {new} took {len(mine)} packets on {names[sign]}")
            continue
        rise, fall = mine[0]
        expected = assist.packet_half_cycles(new) * 0.5 * period
        if not abs((fall - rise) - expected) <= tolerance:
            problems.append(f"step {old} to {new} took a packet of {(fall - rise) * 1e9:.1f} ns, "
                            f"not {expected * 1e9:.1f} ns")
    for sign, packets in left.items():
        for rise, _ in packets:
            problems.append(f"packet on {names[sign]} at {rise * 1e6:.3f} us follows no step")
    return problems


def range_excursion(time, vtune, enable, vdd, low, high, start=-math.inf, stop=math.inf):
    """Worst distance of vtune outside [low, high] while clk_enable is high, and its time.

    Returns (0, None) where vtune stays inside whenever the clock runs.
    """
    time, vtune = check_wave(time, vtune)
    _, enable = check_wave(time, enable)
    if not low < high:
        raise ValueError("the control range must have low below high")
    running = (enable >= 0.5 * vdd) & (time >= start) & (time <= stop)
    outside = numpy.maximum(low - vtune, vtune - high)
    outside = numpy.where(running, outside, -math.inf)
    worst = int(numpy.argmax(outside))
    if outside[worst] <= 0:
        return 0.0, None
    return float(outside[worst]), float(time[worst])


# Plan of the cases

@dataclasses.dataclass
class Check:
    case: str
    name: str
    passed: bool
    detail: str


class Results:
    """Checks of every case, in the order they were judged."""

    def __init__(self):
        self.checks = []
        self.cases = []

    def case(self, name):
        self.cases.append(name)

    def add(self, case, name, passed, detail=""):
        self.checks.append(Check(case, name, bool(passed), detail))

    def failures(self):
        return sum(not check.passed for check in self.checks)

    def report(self, case):
        """One line on the case, with the reason of each failed check."""
        mine = [check for check in self.checks if check.case == case]
        failed = [check for check in mine if not check.passed]
        if not mine:
            return f"case {case}: fail (no check ran)"
        if not failed:
            return f"case {case}: pass ({len(mine)} checks)"
        reasons = "; ".join(f"{check.name}: {check.detail}" for check in failed)
        return f"case {case}: fail ({len(failed)} of {len(mine)} checks) {reasons}"


def scaled_fits(fits, factor):
    """Fits whose every tuning curve runs factor times as fast, as weak or strong devices give."""
    scaled = dict(fits)
    scaled["curves"] = {band: (numpy.array(voltages, dtype=float), factor * numpy.array(frequencies, dtype=float))
                        for band, (voltages, frequencies) in fits["curves"].items()}
    scaled["source"] = f"{fits.get('source', 'fits')} scaled by {factor:.3f}"
    return scaled


def count_centre(fits, band):
    """Band centre on the count's scale, M = 32 fc / fref."""
    return 32 * behavioural.band_centre(fits, band) / parameters.REFERENCE_HZ


def in_band(fits, band, ratio, margin=COUNT_ERROR):
    """Ratio inside a band's window with margin to spare at each side."""
    centre = count_centre(fits, band)
    return WINDOW_LOW * centre * (1 + margin) <= 32 * ratio <= WINDOW_HIGH * centre * (1 - margin)


def band_ratios(fits, band, margin=COUNT_ERROR):
    return [ratio for ratio in range(RATIO_MIN, RATIO_MAX + 1) if in_band(fits, band, ratio, margin)]


def chosen_band(fits, ratio):
    band = behavioural.search_band(fits, ratio)
    if band is None:
        raise RuntimeError(f"no band of the model holds N = {ratio}, so the case cannot be planned")
    return band


def cal_fail_factors(fits):
    """Curve scales that put every band too slow for 28 and too fast for 14."""
    centres = [behavioural.band_centre(fits, band) for band in fits["curves"]]
    slow = RATIO_MAX * parameters.REFERENCE_HZ / (WINDOW_HIGH * max(centres)) * (1 - CAL_FAIL_MARGIN)
    fast = RATIO_MIN * parameters.REFERENCE_HZ / (WINDOW_LOW * min(centres)) * (1 + CAL_FAIL_MARGIN)
    return slow, fast


def walk_target(fits, band, start):
    """Ratio of the band farthest from start."""
    choices = band_ratios(fits, band)
    if not choices:
        raise RuntimeError(f"band {band} holds no ratio with margin")
    return max(choices, key=lambda each: (abs(each - start), each))


def back_to_back_targets(fits, band, start):
    """A first target beyond a second, both on one side of start and inside the band.

    A walk that overshoots the second target to the first then shows as a ratio outside
    the span from start to the second target.
    """
    inside = band_ratios(fits, band)
    for far, near in ((3, 2), (2, 1)):
        for direction in (-1, 1):
            first, second = start + far * direction, start + near * direction
            if first in inside and second in inside:
                return first, second
    raise RuntimeError(f"band {band} holds no two targets on one side of {start}")


def clear_choice(fits, ratio):
    """The nearest centre whose window holds the ratio is nearer than the next by twice the count error."""
    distances = sorted(abs(behavioural.band_centre(fits, band) / parameters.REFERENCE_HZ - ratio)
                       for band in fits["curves"]
                       if behavioural.in_window(ratio, behavioural.band_centre(fits, band)))
    return len(distances) == 1 or (len(distances) > 1 and distances[1] - distances[0] >= 2 * COUNT_ERROR * ratio)


def walk_ratio(fits):
    """Calibration ratio whose band lets the longest walk, of those whose band choice is clear."""
    best = None
    for ratio in range(RATIO_MIN, RATIO_MAX + 1):
        band = behavioural.search_band(fits, ratio)
        if band is None or not band_ratios(fits, band) or not clear_choice(fits, ratio):
            continue
        span = abs(walk_target(fits, band, ratio) - ratio)
        if best is None or span > best[0]:
            best = (span, ratio)
    if best is None:
        raise RuntimeError("no band of the model holds a ratio with margin")
    return best[1]


def temperature_ratios(fits):
    """Calibration ratios, best first, by the stretch their band leaves to the top of its window.

    The drift after calibration leaves the least reach at the top of the window. The
    band here is the model's choice, so it only ranks the ratios that the case tries.
    """
    ranked = []
    for ratio in range(RATIO_MIN, RATIO_MAX):
        band = behavioural.search_band(fits, ratio)
        targets = None if band is None else step_targets(fits, band, ratio)
        if targets is None:
            continue
        top = targets[1]
        ranked.append(((32 * top / count_centre(fits, band), -(top - ratio)), ratio))
    if not ranked:
        raise RuntimeError("no ratio has a higher ratio inside its band")
    return [ratio for _, ratio in sorted(ranked, reverse=True)]


def temperature_plan(fits, ratio, band):
    """Step targets above ratio from the band the logic calibrated it into, or None.

    None where the logic found no band or picked one whose window misses the ratio,
    or where the band holds no higher ratio with margin.
    """
    if band is None or not behavioural.in_window(ratio, behavioural.band_centre(fits, band)):
        return None
    return step_targets(fits, band, ratio)


def drift_factor(drift):
    """Scale of the tuning curves once the centre has drifted by a share of its cold value."""
    if not 0 <= drift < 1:
        raise ValueError(f"drift {drift} is not a share between 0 and 1")
    return 1 - drift


def step_targets(fits, band, ratio):
    """Highest ratio above ratio inside the band with margin, and the top of its window, or None.

    The logic may take the top as out of band, because its own count of the centre can
    differ from the model's by a count.
    """
    centre = behavioural.band_centre(fits, band)
    tops = [each for each in range(ratio + 1, RATIO_MAX + 1) if behavioural.in_window(each, centre)]
    inside = [each for each in band_ratios(fits, band) if each > ratio]
    if not tops or not inside:
        return None
    return max(inside), max(tops)


def release_time():
    """Reset release, between two reference edges."""
    return FIRST_EDGE_S + (RELEASE_EDGE + RELEASE_SHARE) * PERIOD_S


class Schedule:
    """Reference edges of a deck and the register writes placed on them."""

    def __init__(self, stop_s, steps=()):
        self.stop_s = stop_s
        self.reference = behavioural.reference_edges(FIRST_EDGE_S, stop_s, steps)
        self.release_s = release_time()
        self.writes = []

    def edge(self, moment):
        """First reference edge at or after moment."""
        later = self.reference[self.reference >= moment]
        if not later.size:
            raise ValueError(f"no reference edge after {moment:.4g} s")
        return float(later[0])

    def write(self, moment, address, data):
        edge = self.edge(moment)
        self.writes.append((edge, address, data))
        return edge

    def first_write(self, address, data):
        return self.write(self.release_s + FIRST_WRITE_CYCLES * PERIOD_S, address, data)


# Decks

def patch_deck(text, drift):
    """Scale every tuning curve from 1 at start to factor at stop, drift = (start, stop, factor)."""
    begin, finish, factor = drift
    frequency_line = "bfrequency frequency vss v = "
    if text.count(frequency_line) != 1:
        raise RuntimeError("the behavioural deck holds no single tuning source to drift")
    scale = f"pwl(time, 0, 1, {begin:.6e}, 1, {finish:.6e}, {factor:.6f}, {finish + 1:.6e}, {factor:.6f})*"
    return text.replace(frequency_line, frequency_line + scale)


def run_deck(folder, name, fits, schedule, header, netlist, drift=None):
    """Write a deck of the loop with the logic, run it, and return its waveforms."""
    path = os.path.join(folder, f"logic_{name}.spice")
    loop = behavioural.Loop(LOOP_NAME, ratio=21, band=8, icp=parameters.PUMP_CODE_AT_CENTRE, vtune=0.0)
    logic = {"reset_release_s": schedule.release_s, "writes": schedule.writes}
    extra = [f"v({name})" for name in behavioural.LOGIC_OUTPUTS]
    table = behavioural.write_deck(path, fits, [loop], schedule.stop_s, behavioural.MAX_STEP_S, header, netlist,
                                   logic=logic, reference=schedule.reference, extra_probes=extra)

    # Drift the curves in time, which the deck writer has no hook for
    if drift is not None:
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(patch_deck(text, drift))
    progress(f"deck {name}: {schedule.stop_s * 1e6:.1f} us, {len(schedule.writes)} register writes")
    log = spice.run(path)
    waves = measure.load_table(table)
    return Trace(waves, fits["vdd"], log)


class Trace:
    """Waveforms of one deck, read as logic levels and words."""

    def __init__(self, waves, vdd, log=""):
        self.waves = waves
        self.vdd = vdd
        self.log = log
        self.time = waves["time"]
        names = {f"v({name})": name for name in behavioural.LOGIC_OUTPUTS}
        names.update({f"v(x{LOOP_NAME}.{name})": name for name in ("load", "vtune", "fb", "near")})
        missing = [vector for vector in names if vector not in waves]
        if missing:
            raise RuntimeError(f"waveform table lacks {' '.join(missing)}")
        self.signals = {name: waves[vector] for vector, name in names.items()}

    def __getitem__(self, name):
        return self.signals[name]

    def rise(self, name, after, before=math.inf):
        return first_edge(self.time, self[name], self.vdd, "rise", after, before)

    def fall(self, name, after, before=math.inf):
        return first_edge(self.time, self[name], self.vdd, "fall", after, before)

    def level(self, name, moment):
        return level_at(self.time, self[name], self.vdd, moment)

    def bits(self, word):
        count = {"n": 5, "band": 4, "icp": 5}[word]
        return [self[f"{word}{bit}"] for bit in reversed(range(count))]

    def word(self, word, moment):
        return word_at(self.time, self.bits(word), self.vdd, moment)

    def first_level(self, name, level, start, stop):
        return first_level(self.time, self[name], self.vdd, level, start, stop)

    def enabled_without_lock(self, start, stop):
        return enabled_without_lock(self.time, self["clk_enable"], self["lock"], self.vdd, start, stop)

    def loads(self, start, stop):
        return loaded_words(self.time, self["load"], self.bits("n"), self.vdd, start, stop)

    def changes(self, word, start, stop):
        return word_changes(self.time, self.bits(word), self.vdd, start, stop)

    @property
    def stop(self):
        return float(self.time[-1])


def logic_band(folder, name, fits, ratio, header, netlist):
    """Band that the logic calibrates into for a ratio, from a short run of the deck's cold start.

    The deck is deterministic, so its later writes can be planned on this band.
    Returns None where the run gives no lock.
    """
    schedule = Schedule(release_time() + COLD_START_LIMIT_S)
    schedule.first_write(RATIO, ratio)
    trace = run_deck(folder, f"{name}_calibration", fits, schedule, header, netlist)
    lock = trace.rise("lock", schedule.release_s, trace.stop)
    if lock is None:
        progress(f"  no lock in the calibration run at N = {ratio}")
        return None
    band = trace.word("band", lock)
    progress(f"  the logic calibrates N = {ratio} into band {band}")
    return band


def calibrated_band(folder, name, fits, ratio, header, netlist):
    """Band that the logic calibrates into, or the model's choice where that band misses the ratio.

    The case then judges what the logic did.
    """
    band = logic_band(folder, name, fits, ratio, header, netlist)
    model_band = chosen_band(fits, ratio)
    if band is None or not behavioural.in_window(ratio, behavioural.band_centre(fits, band)):
        progress(f"  the plan takes band {model_band}")
        return model_band
    return band


def microseconds(seconds):
    return "never" if seconds is None else f"{seconds * 1e6:.2f} us"


# Case judges

def judge_band(results, case, trace, fits, moment, ratio):
    """The band in use at a moment holds the ratio in its window, by the model's own centre."""
    band = trace.word("band", moment)
    centre = behavioural.band_centre(fits, band)
    results.add(case, "band holds the ratio", behavioural.in_window(ratio, centre),
                f"band {band} of centre {centre / 1e6:.0f} MHz chosen for {ratio * parameters.REFERENCE_HZ / 1e6:.0f} MHz")


def judge_cold_start(results, case, trace, fits, release, ratio):
    """Lock within the limit in a band that holds the ratio, clk_enable low until lock, preset closed through BIAS."""
    results.case(case)
    end = release + COLD_START_LIMIT_S
    lock = trace.rise("lock", release, end)
    results.add(case, "lock time", lock is not None and lock - release <= COLD_START_LIMIT_S,
                f"lock {microseconds(None if lock is None else lock - release)} after release, "
                f"limit {COLD_START_LIMIT_S * 1e6:g} us")
    until = lock if lock is not None else end
    early = trace.first_level("clk_enable", 1, release, until - 1e-12)
    results.add(case, "clk_enable before lock", early is None,
                f"clk_enable high at {microseconds(early)}, before lock")
    bias = trace.rise("bias_en", release, end)
    if bias is None:
        results.add(case, "preset through BIAS", False, "bias_en never rose")
    else:
        opened = trace.first_level("preset", 0, release, bias + 80 * PERIOD_S)
        results.add(case, "preset through BIAS", opened is None,
                    f"preset open at {microseconds(opened)}, inside BIAS")
        progress(f"  {case}: bias_en {microseconds(bias - release)} after release, vtune "
                 f"{numpy.interp(bias + 80 * PERIOD_S, trace.time, trace['vtune']):.3f} V at the end of BIAS")
    if lock is not None:
        word = trace.word("n", lock)
        results.add(case, "ratio in lock", word == ratio, f"ratio {word} in lock, written {ratio}")
        judge_band(results, case, trace, fits, lock, ratio)
        progress(f"  {case}: lock {microseconds(lock - release)} after release in band {trace.word('band', lock)} "
                 f"with pump code {trace.word('icp', lock)}")
    return lock


def judge_locked_span(results, case, trace, start, stop):
    """Lock, clk_enable and no LOL over a span."""
    dropped = trace.first_level("lock", 0, start, stop)
    gated = trace.first_level("clk_enable", 0, start, stop)
    lost = trace.first_level("lol", 1, start, stop)
    results.add(case, "lock held", dropped is None, f"lock low at {microseconds(dropped)}")
    results.add(case, "clk_enable held", gated is None, f"clk_enable low at {microseconds(gated)}")
    results.add(case, "no LOL", lost is None, f"LOL at {microseconds(lost)}")


def judge_walk(results, case, trace, start, stop, old, new):
    """A walk in single steps between the targets, with the word stable around each load."""
    loads, words = trace.loads(start, stop)
    problems = ratio_problems(words, old, new)
    results.add(case, "ratio sequence", not problems, "; ".join(problems))
    steps = []
    for word in words:
        if not steps or steps[-1] != word:
            steps.append(word)
    progress(f"  {case}: counters loaded {' '.join(map(str, steps))}")
    margin = nearest_change(loads, trace.changes("n", start, stop))
    results.add(case, "word stable at loads", margin >= LOAD_GUARD_S,
                f"the word changed {margin * 1e9:.2f} ns from a load, limit {LOAD_GUARD_S * 1e9:g} ns")
    judge_locked_span(results, case, trace, start, stop)


def judge_out_of_band(results, case, trace, fits, write, stop, ratio):
    """clk_enable falls before the band moves and rises again only with lock."""
    results.case(case)
    band_before = trace.word("band", write)
    gated = trace.fall("clk_enable", write, stop)
    changes = trace.changes("band", write, stop)
    moved = float(changes[0]) if changes.size else None
    results.add(case, "band moved", moved is not None, f"band stayed {band_before}")
    results.add(case, "gated before the band moved", gated is not None and moved is not None and gated < moved,
                f"clk_enable fell at {microseconds(gated)}, band moved at {microseconds(moved)}")
    relock = trace.rise("lock", write, stop)
    results.add(case, "relock", relock is not None and relock - write <= COLD_START_LIMIT_S,
                f"lock back {microseconds(None if relock is None else relock - write)} after the write")
    early = trace.enabled_without_lock(write, stop)
    results.add(case, "clk_enable only with lock", early is None, f"clk_enable without lock at {microseconds(early)}")
    if relock is not None:
        word = trace.word("n", relock)
        results.add(case, "new ratio", word == ratio, f"ratio {word} at relock")
        judge_band(results, case, trace, fits, relock, ratio)
        progress(f"  {case}: band {band_before} to {trace.word('band', relock)}, gated "
                 f"{microseconds(None if gated is None else gated - write)} and relocked "
                 f"{microseconds(relock - write)} after the write")


def judge_clear_enable(results, case, trace, halt, resume, stop):
    """clk_enable falls at least 4 cycles before bias_en, and the loop relocks once EN is set again."""
    results.case(case)
    gated = trace.fall("clk_enable", halt, resume)
    bias_off = trace.fall("bias_en", halt, resume)
    lead = None if gated is None or bias_off is None else bias_off - gated
    results.add(case, "gate before bias", lead is not None and lead >= STOP_CYCLES * PERIOD_S - 0.1e-9,
                f"bias_en fell {microseconds(lead)} after clk_enable, at least {STOP_CYCLES} cycles needed")
    if bias_off is not None:
        results.add(case, "preset closed when stopped", trace.level("preset", bias_off + PERIOD_S) == 1,
                    "preset open after the bias went off")
    relock = trace.rise("lock", resume, stop)
    results.add(case, "relock after EN", relock is not None and relock - resume <= COLD_START_LIMIT_S,
                f"lock back {microseconds(None if relock is None else relock - resume)} after EN was set")
    if lead is not None:
        progress(f"  {case}: bias_en fell {lead * 1e9:.1f} ns after clk_enable")


def run_low_deck(folder, fits, header, netlist, results):
    """Cold start at 14, refused ratios, an out-of-band write to 28, and loss of lock."""
    ratio, outside = RATIO_MIN, RATIO_MAX
    release = release_time()
    plan = {"refuse": release + CASE_START_S}
    plan["out"] = plan["refuse"] + REFUSED_RUN_S + 0.5e-6
    plan["jump"] = plan["out"] + RELOCK_RUN_S
    stop = plan["jump"] + RELOCK_RUN_S
    schedule = Schedule(stop, steps=[(plan["jump"], PHASE_JUMP_S)])
    schedule.first_write(RATIO, ratio)
    refused = schedule.write(plan["refuse"], RATIO, 30)
    schedule.write(plan["refuse"] + 0.1e-6, RATIO, 13)
    cleared = schedule.write(plan["refuse"] + 0.5e-6, STATUS, CLEAR_RATIO_ERR)
    out = schedule.write(plan["out"], RATIO, outside)
    jump = plan["jump"]
    progress(f"low deck: N = {ratio}, refused 30 and 13, out of band to {outside}, "
             f"{PHASE_JUMP_S * 1e9:g} ns reference jump at {jump * 1e6:.1f} us")
    trace = run_deck(folder, "low", fits, schedule, header, netlist)

    judge_cold_start(results, "cold_start_n14", trace, fits, release, ratio)

    # Refused ratios
    case = "refused_ratio"
    results.case(case)
    flagged = trace.rise("ratio_err", refused, refused + 2 * PERIOD_S + 1e-9)
    results.add(case, "RATIO_ERR set", flagged is not None, "RATIO_ERR did not rise within 2 cycles of the write")
    words = {int(word) for word in trace.word("n", numpy.linspace(refused, refused + REFUSED_RUN_S, 41))}
    results.add(case, "running ratio kept", words == {ratio}, f"ratios {sorted(words)} after the refused writes")
    judge_locked_span(results, case, trace, refused, refused + REFUSED_RUN_S)
    results.add(case, "RATIO_ERR cleared by 1", trace.level("ratio_err", cleared + 2 * PERIOD_S) == 0,
                "RATIO_ERR still high after writing 1 to it")

    judge_out_of_band(results, "out_of_band", trace, fits, out, jump - PERIOD_S, outside)

    # Loss of lock and relock
    case = "loss_of_lock"
    results.case(case)
    lol = trace.rise("lol", jump, jump + LOSS_LIMIT_S)
    results.add(case, "LOL raised", lol is not None,
                f"no LOL within {LOSS_LIMIT_S * 1e6:g} us of a {PHASE_JUMP_S * 1e9:g} ns phase jump")
    gated = trace.fall("clk_enable", jump, stop)
    results.add(case, "clk_out gated at LOL", gated is not None and lol is not None and gated <= lol,
                f"clk_enable fell at {microseconds(gated)}, LOL at {microseconds(lol)}")
    relock = trace.rise("lock", jump, stop)
    results.add(case, "relock", relock is not None and relock - jump <= COLD_START_LIMIT_S,
                f"lock back {microseconds(None if relock is None else relock - jump)} after the jump")
    early = trace.enabled_without_lock(jump, stop)
    results.add(case, "clk_enable only with lock", early is None, f"clk_enable without lock at {microseconds(early)}")
    end = trace.stop - PERIOD_S
    if relock is not None:
        judge_band(results, case, trace, fits, relock, outside)
        progress(f"  {case}: LOL {microseconds(None if lol is None else lol - jump)} after the jump, "
                 f"relocked {microseconds(relock - jump)} after it")
    results.add(case, "LOL sticky", trace.level("lol", end) == 1, "LOL cleared itself")
    results.add(case, "ratio kept", trace.word("n", end) == outside, f"ratio {trace.word('n', end)} after relock")


def run_walk_deck(folder, fits, header, netlist, results):
    """A large in-band write from the ratio whose band lets the longest walk."""
    case = "large_walk"
    ratio = walk_ratio(fits)
    band = calibrated_band(folder, "walk", fits, ratio, header, netlist)
    if not band_ratios(fits, band):
        band = chosen_band(fits, ratio)
    target = walk_target(fits, band, ratio)
    release = release_time()
    schedule = Schedule(release + CASE_START_S + (abs(target - ratio) + 1) * STEP_ALLOWANCE_S)
    schedule.first_write(RATIO, ratio)
    walk = schedule.write(release + CASE_START_S, RATIO, target)
    progress(f"walk deck: N = {ratio} in band {band}, walk to {target}")
    trace = run_deck(folder, "walk", fits, schedule, header, netlist)

    results.case(case)
    lock = trace.rise("lock", release, walk)
    results.add(case, "calibrated", lock is not None, "no lock before the write")
    judge_walk(results, case, trace, walk, trace.stop - PERIOD_S, ratio, target)


def run_high_deck(folder, fits, header, netlist, results):
    """Cold start at 28, back-to-back writes, and clearing EN."""
    ratio = RATIO_MAX
    band = calibrated_band(folder, "high", fits, ratio, header, netlist)
    try:
        first, second = back_to_back_targets(fits, band, ratio)
    except RuntimeError:
        progress(f"  band {band} leaves no room for two targets, so the plan takes band {chosen_band(fits, ratio)}")
        first, second = back_to_back_targets(fits, chosen_band(fits, ratio), ratio)
    release = release_time()
    plan = {"pair": release + CASE_START_S}
    plan["stop"] = plan["pair"] + (abs(first - ratio) + 1) * STEP_ALLOWANCE_S
    stop = plan["stop"] + ENABLE_OFF_S + RELOCK_RUN_S
    schedule = Schedule(stop)
    schedule.first_write(RATIO, ratio)
    pair = schedule.write(plan["pair"], RATIO, first)
    schedule.write(pair + BACK_TO_BACK_S, RATIO, second)
    halt = schedule.write(plan["stop"], CTRL, CTRL_STOP)
    resume = schedule.write(plan["stop"] + ENABLE_OFF_S, CTRL, CTRL_RUN)
    progress(f"high deck: N = {ratio}, writes {first} then {second} {BACK_TO_BACK_S * 1e6:g} us apart, "
             f"EN cleared and set")
    trace = run_deck(folder, "high", fits, schedule, header, netlist)

    judge_cold_start(results, "cold_start_n28", trace, fits, release, ratio)

    # Back-to-back writes
    case = "back_to_back"
    results.case(case)
    judge_walk(results, case, trace, pair, halt - PERIOD_S, ratio, second)

    judge_clear_enable(results, "clear_enable", trace, halt, resume, stop)


def assist_targets(fits, band, ratio, steps=ASSIST_STEPS):
    """Target of a walk of steps inside the band with margin, upwards where there is room."""
    inside = band_ratios(fits, band)
    for direction in (1, -1):
        if all(ratio + count * direction in inside for count in range(1, steps + 1)):
            return ratio + steps * direction
    raise RuntimeError(f"band {band} holds no walk of {steps} steps from {ratio}")


def outside_target(fits, band):
    """The end ratio, 28 or 14, that lies farther outside the band's window."""
    centre = count_centre(fits, band)
    distances = {RATIO_MAX: 32 * RATIO_MAX / (WINDOW_HIGH * centre), RATIO_MIN: WINDOW_LOW * centre / (32 * RATIO_MIN)}
    ratio = max(distances, key=distances.get)
    if distances[ratio] <= 1 + COUNT_ERROR:
        raise RuntimeError(f"band {band} holds both 14 and 28 within the count error")
    return ratio


def run_assist_deck(folder, fits, header, netlist, results):
    """RELOCK_ASSIST set: a walk out and back in band, one packet a step, then an out-of-band write."""
    case = "relock_assist"
    ratio = walk_ratio(fits)
    band = chosen_band(fits, ratio)
    target = assist_targets(fits, band, ratio)
    outside = outside_target(fits, band)
    release = release_time()
    leg = (ASSIST_STEPS + 1) * STEP_ALLOWANCE_S
    stop = release + CASE_START_S + 2 * leg + RELOCK_RUN_S
    schedule = Schedule(stop)
    schedule.first_write(RATIO, ratio)
    assisted = schedule.write(release + CASE_START_S - ENABLE_OFF_S, CTRL, CTRL_ASSIST)
    out = schedule.write(release + CASE_START_S, RATIO, target)
    back = schedule.write(out + leg, RATIO, ratio)
    search = schedule.write(back + leg, RATIO, outside)
    progress(f"assist deck: N = {ratio} in band {band}, RELOCK_ASSIST set, walk to {target} and back, "
             f"then out of band to {outside}")
    trace = run_deck(folder, "assist", fits, schedule, header, netlist)

    results.case(case)
    lock = trace.rise("lock", release, assisted)
    results.add(case, "calibrated", lock is not None, "no lock before RELOCK_ASSIST was set")
    early = pulses(trace.time, trace["assist_up"], trace.vdd, release, out) + pulses(
        trace.time, trace["assist_down"], trace.vdd, release, out)
    results.add(case, "no packet before a step", not early, f"{len(early)} packets before the first write")

    # Judge each leg of the walk
    for name, write, end, old, new in (("out", out, back - PERIOD_S, ratio, target),
                                       ("back", back, search - PERIOD_S, target, ratio)):
        loads, words = trace.loads(write, end)
        problems = ratio_problems(words, old, new)
        results.add(case, f"walk {name}", not problems, "; ".join(problems))
        steps = word_steps(loads, words, old)
        up = pulses(trace.time, trace["assist_up"], trace.vdd, write, end)
        down = pulses(trace.time, trace["assist_down"], trace.vdd, write, end)
        problems = packet_problems(steps, up, down)
        results.add(case, f"packets {name}", not problems, "; ".join(problems))
        relocked = trace.level("lock", end) == 1 and trace.word("n", end) == new
        results.add(case, f"locked at {new}", relocked,
                    f"lock {trace.level('lock', end)} at ratio {trace.word('n', end)} before the next write")
        widths = ", ".join(f"{(fall - rise) * 1e9:.1f} ns" for rise, fall in up + down)
        progress(f"  {case}: {name} {old} to {new}, {len(up)} packets up and {len(down)} down, widths {widths}")

    # No packet for the search that an out-of-band write starts
    searched = trace.first_level("lock", 0, search, trace.stop)
    results.add(case, "search after the out-of-band write", searched is not None, "lock never fell")
    late = pulses(trace.time, trace["assist_up"], trace.vdd, search, trace.stop) + pulses(
        trace.time, trace["assist_down"], trace.vdd, search, trace.stop)
    results.add(case, "no packet for a search", not late, f"{len(late)} packets after the out-of-band write")


def run_cal_fail_deck(folder, name, fits, factor, ratio, header, netlist, results):
    """Calibration whose every band misses the ratio: CAL_FAIL, preset closed, clk_out gated."""
    case = f"cal_fail_{name}_n{ratio}"
    scaled = scaled_fits(fits, factor)
    schedule = Schedule(release_time() + CAL_FAIL_RUN_S)
    release = schedule.release_s
    schedule.first_write(RATIO, ratio)
    centres = [behavioural.band_centre(scaled, band) for band in scaled["curves"]]
    progress(f"{name} deck: curves scaled by {factor:.3f}, band centres {min(centres) / 1e6:.0f} to "
             f"{max(centres) / 1e6:.0f} MHz, N = {ratio}")
    trace = run_deck(folder, name, scaled, schedule, header, netlist)

    results.case(case)
    failed = trace.rise("cal_fail", release, schedule.stop_s)
    results.add(case, "CAL_FAIL raised", failed is not None,
                f"no CAL_FAIL within {CAL_FAIL_RUN_S * 1e6:g} us of release")
    end = trace.stop - PERIOD_S
    results.add(case, "preset closed", trace.level("preset", end) == 1, "preset open after CAL_FAIL")
    enabled = trace.first_level("clk_enable", 1, release, trace.stop)
    results.add(case, "clk_out gated", enabled is None, f"clk_enable high at {microseconds(enabled)}")
    locked = trace.first_level("lock", 1, release, trace.stop)
    results.add(case, "no lock", locked is None, f"lock high at {microseconds(locked)}")
    if failed is not None:
        progress(f"  {case}: CAL_FAIL {microseconds(failed - release)} after release, band {trace.word('band', end)}")


def run_temperature_deck(folder, fits, header, netlist, results):
    """Calibration at -40 C, then steps inside the window and to its top at 125 C."""
    case = "temperature"
    results.case(case)

    # Plan on the band that the logic picks, trying the next ratio where it leaves no step
    plan = None
    tried = []
    for ratio in temperature_ratios(fits)[:TEMPERATURE_TRIES]:
        band = logic_band(folder, f"temperature_n{ratio}", fits, ratio, header, netlist)
        tried.append(f"N = {ratio} in band {band}")
        plan = temperature_plan(fits, ratio, band)
        if plan is not None:
            break
        progress(f"  no step above N = {ratio} in the logic's band, so the case tries the next ratio")
    results.add(case, "planned on the logic's band", plan is not None,
                f"no step above the ratio in the logic's band for {', '.join(tried)}")
    if plan is None:
        return
    inside, top = plan

    # Leave room after each write for a recalibration, which the drift may force
    release = release_time()
    drift_start = release + CASE_START_S
    drift_end = drift_start + DRIFT_RAMP_S
    first_s = drift_end + DRIFT_SETTLE_S
    second_s = first_s + max((inside - ratio + 1) * STEP_ALLOWANCE_S, RELOCK_RUN_S)
    stop = second_s + RELOCK_RUN_S
    schedule = Schedule(stop)
    schedule.first_write(RATIO, ratio)
    first = schedule.write(first_s, RATIO, inside)
    second = schedule.write(second_s, RATIO, top)
    factor = drift_factor(DRIFT)
    centre = count_centre(fits, band)
    progress(f"temperature deck: N = {ratio} in band {band}, curves drift by {factor:.4f}, then N = {inside} "
             f"and {top}, {32 * inside / centre:.3f} and {32 * top / centre:.3f} of the band's cold count")
    trace = run_deck(folder, "temperature", fits, schedule, header, netlist, drift=(drift_start, drift_end, factor))

    # Judge the run
    lock = trace.rise("lock", release, release + COLD_START_LIMIT_S)
    results.add(case, "calibrated", lock is not None, "no lock before the drift")
    low, high = behavioural.RANGE_EDGE_V, fits["vdd"] - behavioural.RANGE_EDGE_V
    worst, moment = range_excursion(trace.time, trace["vtune"], trace["clk_enable"], trace.vdd, low, high)
    results.add(case, "vtune in range while running", moment is None,
                f"vtune {worst * 1e3:.0f} mV outside {low:g} to {high:g} V at {microseconds(moment)}")
    early = trace.enabled_without_lock(release, trace.stop)
    results.add(case, "clk_enable only with lock", early is None, f"clk_enable without lock at {microseconds(early)}")
    held = trace.first_level("lock", 0, drift_start, first)
    results.add(case, "cold calibration kept through the drift", held is None,
                f"lock low at {microseconds(held)}, so the steps ran on a hot calibration")
    progress(f"  {case}: lock {'held' if held is None else 'lost at ' + microseconds(held)} through the drift, "
             f"vtune {numpy.interp(first, trace.time, trace['vtune']):.3f} V after it")
    for write, target, end in ((first, inside, second - PERIOD_S), (second, top, trace.stop - PERIOD_S)):
        locked = trace.level("lock", end) == 1 and trace.word("n", end) == target
        results.add(case, f"locked at {target}", locked,
                    f"lock {trace.level('lock', end)} at ratio {trace.word('n', end)} before the next write")
        searched = trace.first_level("lock", 0, write, end)
        relock = None if searched is None else trace.rise("lock", searched, end)
        vtune = numpy.interp(end, trace.time, trace["vtune"])
        how = "walked"
        if searched is not None:
            how = f"recalibrated, lock back {microseconds(None if relock is None else relock - write)} after the write,"
        progress(f"  {case}: {how} to {target} in band {trace.word('band', end)}, vtune {vtune:.3f} V")


# Run

def logic_model_ready():
    """Raise where the shared object is missing or older than the logic it was built from."""
    model = behavioural.LOGIC_MODEL
    if not os.path.isfile(model):
        raise RuntimeError(f"no {model}; run make logic-model")
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(ROOT, "model", "cosim.sv")]
    stale = [path for path in sources if os.path.getmtime(path) > os.path.getmtime(model)]
    if stale:
        raise RuntimeError(f"{model} is older than {os.path.relpath(stale[0], ROOT)}; run make logic-model")


def main():
    settings = spice.signoff_env()
    folder, vdd = settings["dir"], settings["vdd"]
    header, netlist = settings["header"], settings["netlist"]
    progress(f"logic at {settings['corner']}: {vdd:.2f} V, {settings['temp']:g} C")

    # Count unknown outputs after reset
    progress("reset test in Icarus")
    unknown = logic_reset.unknown_outputs(os.path.join(folder, "reset"))
    progress(f"unknown outputs after reset: {unknown}")

    # Take the plan's fits, because the measured ones cost three times this bench.
    # The model bench's measured fits took 1110 CPU-s at tt, 892 of them for the
    # tuning of all 16 bands, and model/fits.py offers no shorter route.
    logic_model_ready()
    fits = behavioural.nominal_fits(vdd)
    progress("fits: the plan's band centres, oscillator gain, pump, detector and divider")
    slow, fast = cal_fail_factors(fits)

    # Run the cases
    results = Results()
    run_low_deck(folder, fits, header, netlist, results)
    run_high_deck(folder, fits, header, netlist, results)
    run_walk_deck(folder, fits, header, netlist, results)
    run_assist_deck(folder, fits, header, netlist, results)
    run_cal_fail_deck(folder, "slow", fits, slow, RATIO_MAX, header, netlist, results)
    run_cal_fail_deck(folder, "fast", fits, fast, RATIO_MIN, header, netlist, results)
    run_temperature_deck(folder, fits, header, netlist, results)
    for case in results.cases:
        progress(results.report(case))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    simulations = children.ru_utime + children.ru_stime
    progress(f"CPU: {(simulations + own.ru_utime + own.ru_stime) / 60:.1f} minutes, "
             f"of which simulations {simulations / 60:.1f}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {results.failures()}")
    print(f"cases = {len(results.cases)}")
    print(f"checks = {len(results.checks)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
