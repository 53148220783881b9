"""Figures of oscillator tuning curves"""

import math
import os
import sys
from fractions import Fraction

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import parameters

# Count fb edges over 32 reference cycles, as the logic's frequency counter does
COUNT_CYCLES = 32

# A count within this share of a whole number is taken as whole, so float noise on an exact
# centre does not split it into two roundings
COUNT_WHOLE = 1e-9

# Least rising edges in a drift window, two whole periods
DRIFT_MIN_EDGES = 3


def check_curves(voltages, curves):
    """Return the table as arrays after checking its shape and values."""
    voltages = numpy.asarray(voltages, dtype=float)
    curves = numpy.asarray(curves, dtype=float)
    if voltages.ndim != 1 or voltages.size < 2:
        raise ValueError("tuning needs at least two control voltages")
    if curves.ndim != 2 or curves.shape[1] != voltages.size or curves.shape[0] < 1:
        raise ValueError(f"tuning table of shape {curves.shape} does not match {voltages.size} voltages")
    if not numpy.all(numpy.isfinite(curves)) or numpy.any(curves <= 0):
        raise ValueError("tuning table holds a missing or non-positive frequency")
    if numpy.any(numpy.diff(voltages) <= 0):
        raise ValueError("control voltages must rise")
    return voltages, curves


def band_overlaps(voltages, curves):
    """Overlap of each band with the next slower one, as a share of the faster band's lowest frequency.

    Row b of curves is band b, and a higher code is slower. The overlap of bands b and b + 1 is
    the top of band b + 1 less the bottom of band b, so a gap comes out negative.
    """
    voltages, curves = check_curves(voltages, curves)
    if curves.shape[0] < 2:
        raise ValueError("overlap needs at least two bands")
    bottoms = curves.min(axis=1)
    tops = curves.max(axis=1)
    return (tops[1:] - bottoms[:-1]) / bottoms[:-1]


def band_slopes(voltages, curves):
    """Least-squares slope of each band's frequency against the control voltage."""
    voltages, curves = check_curves(voltages, curves)
    return numpy.array([numpy.polyfit(voltages, row, 1)[0] for row in curves])


def merge_levels(voltages, frequencies, other_voltages, other_frequencies):
    """One band's points from two decks as one curve in rising vtune, (voltages, frequencies).

    A level that both decks measured would be a repeated measurement, so it fails.
    """
    voltages = numpy.concatenate([numpy.asarray(voltages, dtype=float), numpy.asarray(other_voltages, dtype=float)])
    frequencies = numpy.concatenate([numpy.asarray(frequencies, dtype=float),
                                     numpy.asarray(other_frequencies, dtype=float)])
    if voltages.shape != frequencies.shape:
        raise ValueError("each level needs one frequency")
    order = numpy.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if numpy.any(numpy.diff(voltages) <= 1e-9):
        raise ValueError("two decks measured the same level")
    check_curves(voltages, frequencies[None, :])
    return voltages, frequencies


def lock_voltages(voltages, curves, target):
    """Control voltage at which each band reaches target, or nan where the band does not cover it."""
    voltages, curves = check_curves(voltages, curves)
    result = numpy.full(curves.shape[0], numpy.nan)
    for band, row in enumerate(curves):
        if numpy.any(numpy.diff(row) <= 0):
            raise ValueError(f"band {band} does not tune upward")
        if row[0] <= target <= row[-1]:
            result[band] = float(numpy.interp(target, row, voltages))
    return result


def lock_estimate(voltages, frequencies, target):
    """Control voltage at which a band reaches target, from a parabola through its three points.

    The parabola follows a band's falling gain better than straight lines between the points.
    Returns nan where the band does not reach target between its first and last points.
    """
    voltages, curve = check_curves(voltages, numpy.asarray(frequencies, dtype=float)[None, :])
    row = curve[0]
    if voltages.size != 3:
        raise ValueError(f"a lock estimate takes three points, not {voltages.size}")
    if numpy.any(numpy.diff(row) <= 0):
        raise ValueError("the band does not tune upward")
    if not row[0] <= target <= row[-1]:
        return numpy.nan

    # Take the parabola's root inside the points, or the straight line where it has none
    roots = numpy.roots(numpy.polyfit(voltages, row, 2) - numpy.array([0.0, 0.0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and voltages[0] - 1e-9 <= root.real <= voltages[-1] + 1e-9]
    if len(inside) == 1:
        return float(inside[0])
    return float(numpy.interp(target, row, voltages))


def lock_bracket(grid, estimate):
    """Indices of the two neighbouring levels of grid around estimate, (below, above)."""
    grid = numpy.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or numpy.any(numpy.diff(grid) <= 0):
        raise ValueError("the levels must rise")
    if not grid[0] <= estimate <= grid[-1]:
        raise ValueError(f"{estimate} V lies outside the levels")
    below = min(int(numpy.searchsorted(grid, estimate + 1e-9, side="right")) - 1, grid.size - 2)
    return below, below + 1


def duty_cycle(rises, falls):
    """Mean share of the period spent high, from rising and falling crossings of mid-swing."""
    rises = numpy.asarray(rises, dtype=float)
    falls = numpy.asarray(falls, dtype=float)
    if rises.size < 2:
        raise ValueError("duty cycle needs at least two rising edges")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"period from {start:.4g} s holds {inside.size} falling edges")
        shares.append((inside[0] - start) / (stop - start))
    return float(numpy.mean(shares))


def transition_times(starts, ends):
    """Mean time from each start crossing to the next end crossing, such as 20 % to 80 % of swing."""
    starts = numpy.asarray(starts, dtype=float)
    ends = numpy.asarray(ends, dtype=float)
    spans = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            spans.append(later[0] - start)
    if not spans:
        raise ValueError("no transition completes")
    return float(numpy.mean(spans))


def drift_bands(centres, target_hz):
    """Band 0 and the band whose centre lies nearest target_hz, once each, in that order."""
    centres = numpy.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 1:
        raise ValueError("drift bands need at least one band centre")
    if not numpy.all(numpy.isfinite(centres)) or numpy.any(centres <= 0):
        raise ValueError("band centres hold a missing or non-positive frequency")
    if not (numpy.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target of {target_hz} Hz is not a frequency")
    nearest = int(numpy.argmin(numpy.abs(centres - target_hz)))
    return [0] if nearest == 0 else [0, nearest]


def window_frequency(edges, window):
    """Mean frequency of the rising edges inside window (start, stop), over the whole periods between them."""
    edges = numpy.asarray(edges, dtype=float)
    start, stop = window
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError("edges must be a vector of finite times")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges do not rise in time")
    if not start < stop:
        raise ValueError(f"window from {start:.4g} to {stop:.4g} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < DRIFT_MIN_EDGES:
        raise ValueError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, {DRIFT_MIN_EDGES} needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_drift(edges, early, late):
    """Change of the mean frequency from the early window to the late one, as a share of the early one.

    A ring that speeds up gives a positive drift.
    """
    if not early[1] <= late[0]:
        raise ValueError("the late window must start after the early one ends")
    first = window_frequency(edges, early)
    return (window_frequency(edges, late) - first) / first


def worst_drift(drifts):
    """Magnitude of the largest drift of {band: signed drift}, so that a limit on it bounds both signs."""
    values = numpy.array(list(drifts.values()), dtype=float)
    if values.size < 1:
        raise ValueError("no band's drift to judge")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a band's drift is missing")
    return float(numpy.max(numpy.abs(values)))


def window_fraction(share):
    """A window edge such as 0.85 as the exact fraction that the logic's integer test uses, 17/20."""
    fraction = Fraction(str(share))
    if fraction.denominator > 1000:
        raise ValueError(f"window edge {share} is not a short decimal that an integer test can hold")
    return fraction


def count_window_margin(count, ratio, low=parameters.WINDOW_LOW, high=parameters.WINDOW_HIGH,
                        cycles=COUNT_CYCLES):
    """Margin by which cycles N lies inside [low M, high M] with M = count N, as a share.

    The margin is min(32 N / (low M) - 1, high M / (32 N) - 1). Each term comes from the integer
    difference of the two sides of the logic's test, 17 M <= 20 (32 N) and 100 (32 N) <= 106 M
    for the window of 0.85 to 1.06, so the margin is 0 on the test's edges and at least 0 exactly
    where the logic finds the band in its window.
    """
    if int(count) != count or int(ratio) != ratio or count < 1 or ratio < 1:
        raise ValueError(f"count {count} and ratio {ratio} must be positive integers")
    low, high = window_fraction(low), window_fraction(high)
    if not 0 < low < 1 < high:
        raise ValueError(f"window from {float(low)} to {float(high)} does not hold the centre")
    centre = int(count) * int(ratio)
    target = int(cycles) * int(ratio)

    # Compare cross-multiplied integers, 17 M <= 20 T and 100 T <= 106 M for 0.85 and 1.06
    below = Fraction(low.denominator * target - low.numerator * centre, low.numerator * centre)
    above = Fraction(high.numerator * centre - high.denominator * target, high.denominator * target)
    return float(min(below, above))


def window_counts(centre_hz, ratio, reference_hz=parameters.REFERENCE_HZ, cycles=COUNT_CYCLES):
    """The counts the logic can read for a band, fb edges over cycles reference cycles.

    The count is cycles fc / (N fref) rounded down or up, as the start phase falls. A count that
    comes out whole (within COUNT_WHOLE) reads one value whatever the phase.
    """
    exact = cycles * centre_hz / (ratio * reference_hz)
    nearest = round(exact)
    if abs(exact - nearest) <= COUNT_WHOLE * exact:
        return (int(nearest),)
    return (int(math.floor(exact)), int(math.ceil(exact)))


def window_margins(centres, ratios, reference_hz=parameters.REFERENCE_HZ, low=parameters.WINDOW_LOW,
                   high=parameters.WINDOW_HIGH, cycles=COUNT_CYCLES):
    """For each ratio, the best band's margin inside the logic's window on its rounded counts, as a share.

    The logic counts fb edges over cycles reference cycles at vmid, M = count N, and takes a band
    where low M <= cycles N <= high M in integers (rtl/cindel_window.sv). The count is the exact
    cycles fc / (N fref) rounded down or up by the start phase, so a band's margin is the smaller
    of count_window_margin over the two roundings, and at least 0 only where both pass the logic's
    test. Each ratio takes the band with the largest margin.
    """
    centres = numpy.asarray(centres, dtype=float)
    ratios = numpy.asarray(ratios, dtype=float)
    if centres.ndim != 1 or centres.size < 1:
        raise ValueError("window margin needs at least one band centre")
    if not numpy.all(numpy.isfinite(centres)) or numpy.any(centres <= 0):
        raise ValueError("band centres hold a missing or non-positive frequency")
    if ratios.ndim != 1 or ratios.size < 1 or not numpy.all(numpy.isfinite(ratios)) or numpy.any(ratios < 1):
        raise ValueError("window margin needs positive ratios")
    if numpy.any(ratios != numpy.round(ratios)):
        raise ValueError("window margin needs whole ratios")
    if not (numpy.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError(f"reference of {reference_hz} Hz is not a frequency")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"count over {cycles} reference cycles is not a whole number of cycles")

    # Score every band at every ratio on both roundings of its count, keep the best band
    result = []
    for ratio in ratios.astype(int):
        scores = [min(count_window_margin(count, ratio, low, high, cycles)
                      for count in window_counts(centre, ratio, reference_hz, cycles))
                  for centre in centres]
        result.append(max(scores))
    return numpy.array(result)


def window_bands(centres, ratios, reference_hz=parameters.REFERENCE_HZ, low=parameters.WINDOW_LOW,
                 high=parameters.WINDOW_HIGH, cycles=COUNT_CYCLES):
    """Bands whose window the logic can take for some ratio, in rising code.

    A band counts where either rounding of its count at the centre passes the logic's integer
    test for at least one ratio, since the search may then lock the ratio in that band.
    """
    centres = numpy.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 1:
        raise ValueError("window bands need at least one band centre")
    if not numpy.all(numpy.isfinite(centres)) or numpy.any(centres <= 0):
        raise ValueError("band centres hold a missing or non-positive frequency")
    if len(ratios) < 1:
        raise ValueError("window bands need at least one ratio")

    # Keep a band that some ratio and rounding accept
    result = []
    for band, centre in enumerate(centres):
        if any(count_window_margin(count, ratio, low, high, cycles) >= 0
               for ratio in ratios for count in window_counts(centre, ratio, reference_hz, cycles)):
            result.append(band)
    return result


def band_reaches(voltages, curves, middle):
    """Reach of each band above and below its centre, (above, below) as positive shares.

    Column middle of curves is the centre at vmid. Above is the top of the control range over
    the centre, less 1, and below is 1 less the bottom of the range over the centre.
    """
    voltages, curves = check_curves(voltages, curves)
    if int(middle) != middle or not 0 < middle < voltages.size - 1:
        raise ValueError(f"centre column {middle} does not lie inside the control range")
    if numpy.any(numpy.diff(curves, axis=1) <= 0):
        raise ValueError("a band does not tune upward")
    centre = curves[:, int(middle)]
    return curves[:, -1] / centre - 1, 1 - curves[:, 0] / centre


def least_reach(reaches, bands):
    """Least of reaches over bands, and the band that gives it, (share, band)."""
    reaches = numpy.asarray(reaches, dtype=float)
    bands = [int(band) for band in bands]
    if not bands:
        raise ValueError("no window band to judge the reach of")
    if reaches.ndim != 1 or any(not 0 <= band < reaches.size for band in bands):
        raise ValueError("a window band has no measured reach")
    if not numpy.all(numpy.isfinite(reaches[bands])):
        raise ValueError("a window band's reach is missing")
    worst = min(bands, key=lambda band: reaches[band])
    return float(reaches[worst]), worst
