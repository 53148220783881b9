"""Band choice at one corner"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from cindel import tuning
from model import parameters

BANDS = 16
RANGE_EDGE_V = tuning.RANGE_EDGE_V


def progress(text):
    print(text, file=sys.stderr, flush=True)


def measure_points(folder, tag, header, includes, points, vdd, known=None):
    """Frequency of each (band, vtune) point, one staircase deck a band.

    known, a measured (band, voltages, frequencies) in rising vtune, sizes the first band's
    deck in place of a guess, as each band sizes the next.
    """
    netlist = list(includes) if includes else None
    result = numpy.full(len(points), numpy.nan)
    for band in sorted({band for band, _ in points}):
        chosen = [index for index, point in enumerate(points) if point[0] == band]
        voltages = sorted({float(points[index][1]) for index in chosen})
        if known is not None:
            known = (known[0], numpy.interp(voltages, known[1], known[2]))
        values, _, _ = tuning.run_levels(folder, f"{tag}_b{band}", header, netlist, band, voltages, vdd, known)
        for index in chosen:
            result[index] = values[voltages.index(float(points[index][1]))]
        known = (band, voltages, values)
    return result


def pick_band(curves, target, vdd):
    """Band whose lock voltage for target sits deepest inside the control range, and that voltage.

    curves maps a band to its (vtune, frequency) points in rising vtune.
    """
    best = None
    for band, (voltages, values) in sorted(curves.items()):
        voltages = numpy.asarray(voltages, dtype=float)
        values = numpy.asarray(values, dtype=float)
        if numpy.any(numpy.diff(values) <= 0) or not values[0] <= target <= values[-1]:
            continue
        lock = float(numpy.interp(target, values, voltages))
        margin = min(lock - RANGE_EDGE_V, vdd - RANGE_EDGE_V - lock)
        if best is None or margin > best[0]:
            best = (margin, band, lock)
    if best is None:
        raise RuntimeError(f"no measured band covers {target / 1e6:.0f} MHz")
    return best[1], best[2]


def predict_band(first_centre, last_centre, target, bands=BANDS):
    """Band whose centre lies nearest target, from the centres of the first and last bands.

    A band's capacitance grows by one unit a code, so 1/fc is close to linear in the code.
    """
    if not 0 < last_centre < first_centre:
        raise ValueError(f"band centres {first_centre:.4g} and {last_centre:.4g} Hz are not in falling order")
    codes = numpy.arange(bands)
    inverse = 1 / first_centre + codes * (1 / last_centre - 1 / first_centre) / (bands - 1)
    return int(numpy.argmin(numpy.abs(numpy.log(target * inverse))))


def outer_band(curves, target, bands=BANDS):
    """Next band beyond the measured ones on the side of target, where none of them covers it.

    Returns None where a measured band covers target or no band lies beyond. A lower code
    is a faster band.
    """
    values = [numpy.asarray(frequencies, dtype=float) for _, frequencies in curves.values()]
    if any(each[0] <= target <= each[-1] for each in values):
        return None
    if target > max(each[-1] for each in values):
        band = min(curves) - 1
    else:
        band = max(curves) + 1
    return band if 0 <= band < bands else None


def choose_band(folder, header, vdd, ratio, netlist=None, candidates=3):
    """Pick the band whose tuning range covers N fref best, with fc, ICP and the lock voltage.

    Only the first and last band centres and the nine-point curves of the bands around the
    predicted one are measured.
    """
    os.makedirs(folder, exist_ok=True)
    target = ratio * parameters.REFERENCE_HZ
    vmid = 0.5 * vdd

    # Measure the centres of the ends of the band range
    ends = measure_points(folder, "tuning_ends", header, [netlist] if netlist else None,
                          [(0, vmid), (BANDS - 1, vmid)], vdd)
    predicted = predict_band(ends[0], ends[1], target)
    progress(f"band 0 at {ends[0] / 1e6:.1f} MHz and band {BANDS - 1} at {ends[1] / 1e6:.1f} MHz at vmid, "
             f"band {predicted} predicted for {target / 1e6:.0f} MHz")

    # Measure nine points of the bands around the prediction
    low = min(max(predicted - candidates // 2, 0), BANDS - candidates)
    nearest = range(low, low + candidates)
    curves = tuning.measure_curves(folder, header, netlist, vdd, nearest, tag="tuning")

    # Measure the next band on the target's side where no measured band covers it
    outside = outer_band(curves, target)
    if outside is not None:
        progress(f"no band of {min(curves)} to {max(curves)} covers {target / 1e6:.0f} MHz, so band {outside} "
                 "is measured too")
        curves.update(tuning.measure_curves(folder, header, netlist, vdd, [outside], tag="tuning"))
    band, lock = pick_band(curves, target, vdd)
    centre = float(curves[band][1][tuning.POINTS // 2])
    return {
        "ratio": ratio,
        "vdd": vdd,
        "band": band,
        "fc_hz": centre,
        "icp": parameters.pump_code(ratio, centre),
        "vlock": lock,
        "curves": curves,
    }
