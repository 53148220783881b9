"""Lock judgement of loop waveforms"""

import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from cindel import measure
from model import parameters


def edges(table, vdd, names):
    """Reference, feedback and ring rising edges at mid-supply."""
    waves = measure.load_table(table)
    time = waves["time"]
    ref_name, fb_name, vtune_name, ring_name = names
    found = {
        "ref": measure.crossings(time, waves[ref_name], 0.5 * vdd, "rise"),
        "fb": measure.crossings(time, waves[fb_name], 0.5 * vdd, "rise"),
        "ring": measure.crossings(time, waves[ring_name], 0.5 * vdd, "rise"),
    }
    return waves, found


def judge(table, vdd, ratio, names):
    """Lock decision, settle time and the per-cycle phase error of one run."""
    waves, found = edges(table, vdd, names)
    decision = measure.lock_decision(
        found["ref"], found["fb"], found["ring"], ratio,
        window=parameters.WINDOW_S, cycles=parameters.LOCK_CYCLES,
    )
    times, errors = measure.phase_errors(found["ref"], found["fb"])
    decision["times"] = times
    decision["errors"] = errors
    decision["waves"] = waves
    decision["edges"] = found
    return decision


def write_lock_table(path, decision, vtune_name):
    """Time, vtune and phase error at each reference edge, for a plot."""
    waves = decision["waves"]
    vtune = numpy.interp(decision["times"], waves["time"], waves[vtune_name])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "vtune_v", "phase_error_s"])
        for time, voltage, error in zip(decision["times"], vtune, decision["errors"]):
            writer.writerow([f"{time:.6e}", f"{voltage:.5f}", f"{error:.4e}"])


def cycle_errors(ref_edges, fb_edges, cycles):
    """Phase error at each of the first cycles reference edges, failing where one has no feedback edge."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    if cycles < 1 or ref_edges.size < max(cycles, 2):
        raise ValueError(f"need {cycles} reference edges, got {ref_edges.size}")
    paired = measure.paired_feedback(ref_edges, fb_edges)[:cycles]
    if not numpy.all(numpy.isfinite(paired)):
        missing = int(numpy.nonzero(~numpy.isfinite(paired))[0][0])
        raise ValueError(f"reference edge {missing} has no feedback edge within half a period")
    return paired - ref_edges[:cycles]


def agreement_pct(transistor_errors, model_errors, step_s):
    """Largest difference of two per-cycle phase-error responses, as a percentage of the step."""
    transistor_errors = numpy.asarray(transistor_errors, dtype=float)
    model_errors = numpy.asarray(model_errors, dtype=float)
    if transistor_errors.ndim != 1 or transistor_errors.size == 0:
        raise ValueError("agreement needs a non-empty response")
    if transistor_errors.shape != model_errors.shape:
        raise ValueError(f"responses of {transistor_errors.size} and {model_errors.size} cycles do not match")
    if not (numpy.all(numpy.isfinite(transistor_errors)) and numpy.all(numpy.isfinite(model_errors))):
        raise ValueError("a response holds a value that is not finite")
    if not math.isfinite(step_s) or step_s == 0:
        raise ValueError(f"step {step_s!r} is not a finite, non-zero time")
    return float(100 * numpy.max(numpy.abs(transistor_errors - model_errors)) / abs(step_s))


def correction(errors, vtune_at_edges):
    """Change of vtune over the first cycle and whether it has the sign that cancels the first error.

    A feedback edge late on its reference (error above zero) must pump vtune up, and an
    early one must pump it down, because the oscillator's frequency rises with vtune.
    """
    errors = numpy.asarray(errors, dtype=float)
    vtune_at_edges = numpy.asarray(vtune_at_edges, dtype=float)
    if errors.size < 1 or vtune_at_edges.size < 2:
        raise ValueError("correction needs the first error and vtune at two reference edges")
    if errors[0] == 0:
        raise ValueError("the first phase error is zero, so no correction sign is defined")
    change = float(vtune_at_edges[1] - vtune_at_edges[0])
    return change, change * errors[0] > 0


def judge_cycles(table, vdd, ratio, names, cycles):
    """Phase error, ring periods and vtune of the first cycles of a short run started near lock."""
    waves, found = edges(table, vdd, names)
    errors = cycle_errors(found["ref"], found["fb"], cycles + 1)
    paired = found["ref"][:cycles + 1] + errors
    counts = measure.counts_per_period(found["ring"], paired)
    vtune = numpy.interp(found["ref"][:cycles + 1], waves["time"], waves[names[2]])
    change, right_sign = correction(errors, vtune)
    return {
        "errors": errors,
        "times": found["ref"][:cycles + 1],
        "counts": counts,
        "count_right": bool(numpy.all(counts == ratio)),
        "vtune": vtune,
        "correction_v": change,
        "correction_right": right_sign,
        "waves": waves,
        "edges": found,
    }


# Ring frequency at the preset

def rising_edges(edges):
    """Edge times as a float vector, failing where one is not finite or they do not rise."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edge times must be a vector")
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError("an edge time is not finite")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edge times do not rise")
    return edges


def last_edges(ring_edges, end_s, periods):
    """The rising edges of the last whole periods that end at or before end_s."""
    ring_edges = rising_edges(ring_edges)
    chosen = ring_edges[ring_edges <= end_s]
    if chosen.size < periods + 1:
        raise ValueError(f"the ring gave {chosen.size} edges before {end_s * 1e9:.3f} ns, "
                         f"{periods + 1} needed")
    return chosen[-(periods + 1):]


def frequency_before(ring_edges, end_s, periods):
    """Ring frequency over the last whole periods that end at or before end_s.

    This is the anchor: the frequency that the ring runs at when the hold at the preset ends
    and the loop closes.
    """
    if periods < 1:
        raise ValueError(f"an anchor needs at least one period, not {periods}")
    chosen = last_edges(ring_edges, end_s, periods)
    return periods / float(chosen[-1] - chosen[0])


def anchor_trend_pct(ring_edges, end_s, periods):
    """Change of the ring's frequency from the first to the second half of the anchor's periods, in percent of the anchor.

    A ring still settling from its start, or drifting, when the hold ends shows here, so this
    says whether the hold before the loop closes is long enough for the anchor to stand.
    """
    if periods < 2:
        raise ValueError(f"a trend needs at least two periods, not {periods}")
    chosen = last_edges(ring_edges, end_s, periods)
    half = periods // 2
    first = half / float(chosen[half] - chosen[0])
    second = (periods - half) / float(chosen[-1] - chosen[half])
    whole = periods / float(chosen[-1] - chosen[0])
    return 100 * (second - first) / whole


def window_frequencies(ring_edges, windows, least_periods=2):
    """Ring frequency over the whole periods inside each (start, stop) window.

    A window with fewer than least_periods whole periods fails, so a stopped ring or a
    window past the end of the run cannot pass as a frequency.
    """
    ring_edges = rising_edges(ring_edges)
    result = []
    for start, stop in windows:
        if not stop > start:
            raise ValueError(f"window {start:g} to {stop:g} s does not run forward")
        inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
        if inside.size < least_periods + 1:
            raise ValueError(f"the ring gave {inside.size} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                             f"{least_periods + 1} needed")
        result.append((inside.size - 1) / float(inside[-1] - inside[0]))
    return numpy.array(result)


def cycle_frequencies(ring_edges, ref_edges, cycles):
    """Ring frequency in each of the first cycles reference periods, from the whole ring periods inside each."""
    ref_edges = rising_edges(ref_edges)
    if cycles < 1 or ref_edges.size < cycles + 1:
        raise ValueError(f"{cycles} cycles need {cycles + 1} reference edges, got {ref_edges.size}")
    windows = list(zip(ref_edges[:cycles], ref_edges[1:cycles + 1]))
    return window_frequencies(ring_edges, windows)


def largest_change_pct(start_hz, frequencies):
    """Signed change from start_hz of the frequency that departs furthest, in percent, and its index."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError("a change needs at least one frequency")
    if not (math.isfinite(start_hz) and start_hz > 0 and numpy.all(numpy.isfinite(frequencies))):
        raise ValueError("frequencies must be finite and the start above zero")
    changes = 100 * (frequencies - start_hz) / start_hz
    index = int(numpy.argmax(numpy.abs(changes)))
    return float(changes[index]), index


def curve_departure_pct(ring_edges, ref_edges, time, vtune, curve, cycles):
    """Ring frequency in each cycle against the curve's frequency at that cycle's mean vtune, in percent.

    The ring's periods average its frequency over the cycle, and the curve is linear between
    its points, so the curve at the time-averaged vtune is the frequency that the model's
    oscillator would average over the same span.
    """
    ref_edges = rising_edges(ref_edges)
    ring_edges = rising_edges(ring_edges)
    time, vtune = measure.check_wave(time, vtune)
    voltages, frequencies = (numpy.asarray(values, dtype=float) for values in curve)
    if voltages.size < 2 or numpy.any(numpy.diff(voltages) <= 0):
        raise ValueError("the curve needs rising vtune points")
    if cycles < 1 or ref_edges.size < cycles + 1:
        raise ValueError(f"{cycles} cycles need {cycles + 1} reference edges, got {ref_edges.size}")
    result = []
    for start, stop in zip(ref_edges[:cycles], ref_edges[1:cycles + 1]):
        inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
        if inside.size < 3:
            raise ValueError(f"the ring gave {inside.size} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        first, last = float(inside[0]), float(inside[-1])
        if first < time[0] or last > time[-1]:
            raise ValueError("vtune does not cover the cycle")
        grid = numpy.concatenate(([first], time[(time > first) & (time < last)], [last]))
        level = numpy.interp(grid, time, vtune)
        mean = float(numpy.sum(0.5 * (level[1:] + level[:-1]) * numpy.diff(grid)) / (last - first))
        if not voltages[0] <= mean <= voltages[-1]:
            raise ValueError(f"vtune {mean:.4f} V lies outside the curve")
        expected = float(numpy.interp(mean, voltages, frequencies))
        ring = (inside.size - 1) / (last - first)
        result.append(100 * (ring - expected) / expected)
    return numpy.array(result)


def ring_windows(stop_s, start_s=5e-9, step_s=100e-9):
    """Time windows of a run at the preset: 5 to 25, 25 to 50 and 50 to 100 ns, then every 100 ns to stop_s.

    The first window ends where the loop would close, near the first reference edge. The last
    window ends at stop_s.
    """
    if not (math.isfinite(stop_s) and stop_s > 2 * start_s):
        raise ValueError(f"a run of {stop_s!r} s is too short for windows from {start_s * 1e9:g} ns")
    bounds = [start_s, 25e-9, 50e-9] + [step_s * count for count in range(1, int(stop_s / step_s) + 1)]
    bounds = [bound for bound in bounds if bound < stop_s * (1 - 1e-9)] + [stop_s]
    return list(zip(bounds[:-1], bounds[1:]))
