"""Band and code held over temperature"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
if os.path.join(ROOT, "benches") not in sys.path:
    sys.path.append(os.path.join(ROOT, "benches"))

import vco_figures
from model import behavioural, loop as linear_loop, parameters

RATIOS = linear_loop.RATIOS

# Ends of the specified temperature range. A corner at one end calibrates at the other.
TEMPERATURE_ENDS = (-40.0, 125.0)

# Search steps of the logic: four binary steps from band 8, then the nearer neighbour
BAND_START = 8
STEP_CHOSEN = 4
BANDS = behavioural.BANDS
COUNT_CYCLES = vco_figures.COUNT_CYCLES
CODE_MAX = 31


def calibration_temperature(temp, ends=TEMPERATURE_ENDS):
    """The far end of the range from a corner at one end, or None for a corner inside it."""
    low, high = ends
    if math.isclose(temp, low):
        return high
    if math.isclose(temp, high):
        return low
    return None


def header_at(header, path, temp):
    """Copy a corner's model header to path with its .temp line set to temp.

    The copy keeps the corner's process, supply, resistors and capacitors, so a deck that
    includes it runs the same circuit at another temperature.
    """
    with open(header) as handle:
        text = handle.read()
    pattern = re.compile(r"^\s*\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{header} holds {len(found)} .temp lines, not one")
    with open(path, "w") as handle:
        handle.write(pattern.sub(f".temp {temp:g}", text))
    return path


def in_window(count_centre, ratio, cycles=COUNT_CYCLES):
    """The logic's integer test, 17 M <= 20 (32 N) and 100 (32 N) <= 106 M."""
    target = cycles * ratio
    return 17 * count_centre <= 20 * target and 100 * target <= 106 * count_centre


def search_outcomes(centres, ratio, cycles=COUNT_CYCLES):
    """Every (band, M) that the logic's band search can end on for a ratio, over the roundings of its counts.

    centres maps each of the 16 bands to its frequency at vmid. Each count is cycles fc /
    (N fref) rounded down or up as the start phase falls, and each count the search makes
    rounds on its own, so a band counted twice may read two values. The walk follows
    rtl/cindel_band_search.sv step by step. A search that finds no window gives None.
    """
    if sorted(centres) != list(range(BANDS)):
        raise ValueError(f"the search needs the centres of all {BANDS} bands")
    for band, centre in centres.items():
        if not (math.isfinite(centre) and centre > 0):
            raise ValueError(f"band {band} centre {centre!r} is not a frequency")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio {ratio!r} is not a positive whole number")
    ratio = int(ratio)
    target = cycles * ratio
    outcomes = set()

    def judge(best, band, count_centre):
        distance = abs(count_centre - target)
        if in_window(count_centre, ratio, cycles) and (best is None or distance < best[2]):
            return band, count_centre, distance
        return best

    def walk(step, band, result, best):
        for count in vco_figures.window_counts(centres[band], ratio, cycles=cycles):
            count_centre = count * ratio
            too_fast = count_centre > target
            found = judge(best, band, count_centre)

            # Step through the binary search, a fast band keeping its bit
            if step < STEP_CHOSEN:
                kept = band if too_fast else result
                following = kept if step == STEP_CHOSEN - 1 else kept | (BAND_START >> (step + 1))
                walk(step + 1, following, kept, found)

            # Count the nearer neighbour of the chosen band
            elif step == STEP_CHOSEN and not (too_fast and band == BANDS - 1) and not (not too_fast and band == 0):
                walk(step + 1, band + 1 if too_fast else band - 1, result, found)

            # Settle on the best band
            else:
                outcomes.add(None if found is None else found[:2])

    walk(0, BAND_START, 0, None)
    return outcomes


def walker_code(ratio, count_centre):
    """Pump code of the walker's divider, floor((1408 N + M) / 2M), saturated at 31."""
    if count_centre < 1 or ratio < 1:
        raise ValueError(f"code needs a positive ratio and count, got {ratio} and {count_centre}")
    if 1408 * ratio + count_centre >= (2 * count_centre) << 5:
        return CODE_MAX
    return (1408 * ratio + count_centre) // (2 * count_centre)


def held_windows(centres, ratios=RATIOS):
    """Every band and M that a calibration at one of ratios can hold, with the ratios 14 to 28 its window admits.

    Returns {(band, M): admitted ratios}, and the ratios whose search can fail.
    """
    held, failed = {}, []
    for ratio in ratios:
        for outcome in search_outcomes(centres, ratio):
            if outcome is None:
                failed.append(ratio)
                continue
            if outcome not in held:
                held[outcome] = [each for each in RATIOS if in_window(outcome[1], each)]
    return held, sorted(set(failed))


def held_rows(fits, held):
    """Crossover and margin of the loop at the fits' temperature for every held band, M and admitted ratio.

    Returns the rows and the (ratio, band, M) whose frequency lies outside the band's control
    range there, which the loop could not reach.
    """
    rows, unreachable = [], []
    for (band, count_centre), ratios in sorted(held.items()):
        if band not in fits["curves"]:
            raise ValueError(f"held band {band} has no curve at the loop's temperature")
        for ratio in ratios:
            vlock = behavioural.lock_voltage(fits, band, ratio * parameters.REFERENCE_HZ)
            if not math.isfinite(vlock):
                unreachable.append((ratio, band, count_centre))
                continue
            code = walker_code(ratio, count_centre)
            up, down = behavioural.pump_currents(fits, code, vlock)
            row = {"ratio": ratio, "band": band, "count_centre": count_centre, "code": code, "vlock": vlock,
                   "kvco": linear_loop.local_gain(fits, band, vlock), "icp": 0.5 * (up + down)}
            row["unity_hz"], row["margin_deg"] = linear_loop.crossover(row["icp"], fits["filter"], row["kvco"],
                                                                      ratio)
            rows.append(row)
    return rows, unreachable


def extremes(rows):
    """Rows of the lowest crossover, the highest crossover and the least margin."""
    if not rows:
        raise ValueError("no held pair locks, so there is no crossover to judge")
    return (min(rows, key=lambda row: row["unity_hz"]), max(rows, key=lambda row: row["unity_hz"]),
            min(rows, key=lambda row: row["margin_deg"]))
