"""Waveform measurements"""

import math
import os

import numpy


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ValueError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"waveform file {path} is empty")

    # Reject ragged or non-numeric rows
    width = len(header)
    try:
        data = numpy.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"waveform file {path} holds a non-numeric value: {error}")
    if data.ndim != 2 or data.shape[1] != width:
        raise ValueError(f"waveform file {path} has rows that do not match its {width} names")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"waveform file {path} holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise ValueError(f"waveform file {path} has time running backwards")

    return {name: data[:, column] for column, name in enumerate(header)}


def check_wave(time, signal):
    """Return time and signal as float vectors after checking that they can be judged.

    Equal time points pass, because ngspice prints time to numdgt digits and a run of
    femtosecond steps at a breakpoint gives rows with one printed time.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be vectors of one length, at least two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times where signal crosses level in the given direction, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be vectors of one length")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Find sign changes of the offset signal
    above = signal >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]

    # Interpolate within each step
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Differences of successive edge times."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("a period needs at least two edges")
    return numpy.diff(edges)


def counts_per_period(input_edges, output_edges):
    """Input edges inside each output period [out_k, out_k+1)."""
    input_edges = numpy.sort(numpy.asarray(input_edges, dtype=float))
    output_edges = numpy.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise ValueError("a period needs at least two output edges")
    if numpy.any(numpy.diff(output_edges) <= 0):
        raise ValueError("output edges must rise in time")
    positions = numpy.searchsorted(input_edges, output_edges, side="left")
    return numpy.diff(positions)


def paired_feedback(ref_edges, fb_edges):
    """Nearest feedback edge to each reference edge within half a reference period, nan where none."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    fb_edges = numpy.sort(numpy.asarray(fb_edges, dtype=float))
    if ref_edges.size < 2:
        raise ValueError("phase error needs at least two reference edges")
    if fb_edges.size < 1:
        raise ValueError("phase error needs feedback edges")
    half = 0.5 * numpy.median(numpy.diff(ref_edges))

    # Pick the nearer of the two neighbours
    position = numpy.searchsorted(fb_edges, ref_edges)
    before = fb_edges[numpy.clip(position - 1, 0, fb_edges.size - 1)]
    after = fb_edges[numpy.clip(position, 0, fb_edges.size - 1)]
    nearest = numpy.where(numpy.abs(before - ref_edges) <= numpy.abs(after - ref_edges), before, after)
    return numpy.where(numpy.abs(nearest - ref_edges) <= half, nearest, numpy.nan)


def phase_errors(ref_edges, fb_edges):
    """For each reference edge with a feedback edge near it, feedback minus reference."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    paired = paired_feedback(ref_edges, fb_edges)
    keep = numpy.isfinite(paired)
    return ref_edges[keep], paired[keep] - ref_edges[keep]


def settle_time(times, errors, window):
    """Time after which every |error| stays within window, nan if the last one is outside."""
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise ValueError("settle time needs matching, non-empty times and errors")
    outside = numpy.nonzero(numpy.abs(errors) > window)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return math.nan
    return float(times[outside[-1] + 1])


def lock_decision(ref_edges, fb_edges, ring_edges, ratio, window=250e-12, cycles=20):
    """Locked when the last cycles hold their phase error within window and exactly ratio ring periods."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise ValueError(f"lock needs {cycles + 1} reference edges, got {ref_edges.size}")
    paired = paired_feedback(ref_edges, fb_edges)
    times, errors = phase_errors(ref_edges, fb_edges)

    # Judge the last cycles, each from one reference edge to the next
    last = paired[-(cycles + 1):]
    last_errors = last - ref_edges[-(cycles + 1):]
    complete = bool(numpy.all(numpy.isfinite(last)))
    if complete:
        counts = counts_per_period(ring_edges, last)
        worst = float(numpy.max(numpy.abs(last_errors)))
    else:
        counts = numpy.array([], dtype=int)
        worst = math.inf

    locked = complete and bool(numpy.all(counts == ratio)) and worst <= window
    return {
        "locked": locked,
        "settle_s": settle_time(times, errors, window) if times.size else math.nan,
        "worst_error_s": worst,
        "counts": counts,
    }
