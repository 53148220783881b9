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


def predict_band(first_centre, last_centre, target, bands=BANDS):
    """Band whose centre lies nearest target, from the centres of the first and last bands.

    A band's capacitance grows by one unit a code, so 1/fc is close to linear in the code.
    """
    if not 0 < last_centre < first_centre:
        raise ValueError(f"band centres {first_centre:.4g} and {last_centre:.4g} Hz are not in falling order")
    codes = numpy.arange(bands)
    inverse = 1 / first_centre + codes * (1 / last_centre - 1 / first_centre) / (bands - 1)
    return int(numpy.argmin(numpy.abs(numpy.log(target * inverse))))


def next_centre(centres, target, bands=BANDS):
    """Next band whose centre the search needs, until the measured centres straddle target.

    centres maps each measured band to its frequency at vmid, the bands a run without gaps.
    A lower code is a faster band, so the nearest centre to target belongs to one of the two
    bands on either side of it. Returns None once both sides hold a band or the bank ends.
    """
    measured = sorted(centres)
    if measured != list(range(measured[0], measured[-1] + 1)):
        raise ValueError(f"measured bands {measured} leave a gap")
    if not any(centres[band] >= target for band in measured) and measured[0] > 0:
        return measured[0] - 1
    if not any(centres[band] < target for band in measured) and measured[-1] < bands - 1:
        return measured[-1] + 1
    return None


def choose_band(folder, header, vdd, ratio, netlist=None, candidates=3):
    """Pick the band that the logic's search settles on for N, with fc, ICP and the lock voltage.

    The band is the one whose window holds N with the nearest centre, as rtl/ tests it and
    as the model's search_band picks it. Only the first and last band centres, the nine-point
    curves of the bands around the predicted one, and the centres of the bands beyond them
    that the search needs are measured.
    """
    from model import behavioural

    os.makedirs(folder, exist_ok=True)
    target = ratio * parameters.REFERENCE_HZ
    vmid = 0.5 * vdd
    includes = [netlist] if netlist else None

    # Measure the centres of the ends of the band range
    ends = measure_points(folder, "tuning_ends", header, includes, [(0, vmid), (BANDS - 1, vmid)], vdd)
    predicted = predict_band(ends[0], ends[1], target)
    progress(f"band 0 at {ends[0] / 1e6:.1f} MHz and band {BANDS - 1} at {ends[1] / 1e6:.1f} MHz at vmid, "
             f"band {predicted} predicted for {target / 1e6:.0f} MHz")

    # Measure nine points of the bands around the prediction
    low = min(max(predicted - candidates // 2, 0), BANDS - candidates)
    curves = tuning.measure_curves(folder, header, netlist, vdd, range(low, low + candidates), tag="tuning")
    centres = {band: float(values[tuning.POINTS // 2]) for band, (_, values) in curves.items()}

    # Measure the centres beyond them until two neighbours straddle the target
    known_ends = {0: float(ends[0]), BANDS - 1: float(ends[1])}
    while (band := next_centre(centres, target)) is not None:
        if band in known_ends:
            centres[band] = known_ends[band]
        else:
            nearest = min(curves, key=lambda each: abs(each - band))
            known = (nearest, list(curves[nearest][0]), list(curves[nearest][1]))
            centres[band] = float(measure_points(folder, f"tuning_next{band}", header, includes, [(band, vmid)], vdd,
                                                 known)[0])
        progress(f"band {band} at {centres[band] / 1e6:.1f} MHz at vmid, measured for the search")

    # Settle on the band as the logic does, and measure its curve where it has none yet
    band = behavioural.nearest_band(centres, ratio)
    if band is None:
        text = " ".join(f"{each}:{value / 1e6:.0f}" for each, value in sorted(centres.items()))
        raise RuntimeError(f"no band's window holds N = {ratio}, centres (band:MHz) {text}")
    if band not in curves:
        progress(f"the search settles on band {band}, beyond the measured curves")
        curves.update(tuning.measure_curves(folder, header, netlist, vdd, [band], tag="tuning"))
    voltages, values = curves[band]
    if numpy.any(numpy.diff(values) <= 0) or not values[0] <= target <= values[-1]:
        raise RuntimeError(f"band {band}, which the search picks, does not reach {target / 1e6:.0f} MHz "
                           "within the control range")
    lock = float(numpy.interp(target, values, voltages))
    centre = float(values[tuning.POINTS // 2])
    progress(f"the search settles on band {band}, centre {centre / 1e6:.1f} MHz, lock at {lock:.4f} V")
    return {
        "ratio": ratio,
        "vdd": vdd,
        "band": band,
        "fc_hz": centre,
        "icp": parameters.pump_code(ratio, centre),
        "vlock": lock,
        "curves": curves,
    }
