"""Oscillator tuning curves"""

import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy

from cindel import measure, spice, tuning
from benches import vco_figures

BANDS = 16
SUPPLY_STEP_V = 0.05
TARGET_HZ = 1.12e9
REFERENCE_HZ = 40e6
RATIOS = range(14, 29)

# Size the one-level supply and clamp decks as finely as the curves once were, since kvdd is the
# difference of two supply decks 4 % apart and magnifies any shift of either about 48 times.
SINGLE_LEVEL_PERIODS = 11
SINGLE_LEVEL_STEPS = 50

# Compare the ring's mean frequency 20 to 40 ns after the operating point with 250 to 300 ns, at
# about 50 trap steps a ring period, since the band capacitors' floating nodes settle that slowly.
# At 25 steps band 5 at ff wandered by 0.01 % between windows.
DRIFT_EARLY_S = (20e-9, 40e-9)
DRIFT_LATE_S = (250e-9, 300e-9)
DRIFT_STEPS_PER_PERIOD = 50


def progress(text):
    print(text, file=sys.stderr, flush=True)


def clock_figures(waves, supply, skip_s):
    """Duty cycle and 20 to 80 % edges of clk_out after skip_s."""
    time = waves["time"]
    clock = waves["v(clk_out)"]
    keep = time > skip_s

    def crossings(share, edge):
        return measure.crossings(time[keep], clock[keep], share * supply, edge)

    duty = vco_figures.duty_cycle(crossings(0.5, "rise"), crossings(0.5, "fall"))
    rise = vco_figures.transition_times(crossings(0.2, "rise"), crossings(0.8, "rise"))
    fall = vco_figures.transition_times(crossings(0.8, "fall"), crossings(0.2, "fall"))
    return duty, rise, fall


def drift_run(folder, header, netlist, band, vtune, supply, frequency):
    """Signed frequency drift of one band held at vtune, as a share, from one deck of the tuning cell.

    The deck is the tuning decks' loaded oscillator (divbuf, clkbuf, the divider's clock and the
    tree), started from its operating point and stepped at DRIFT_STEPS_PER_PERIOD of frequency.
    """
    tag = f"drift_b{band}"
    path = os.path.join(folder, f"{tag}.spice")
    stop = DRIFT_LATE_S[1]
    step = 1.0 / (DRIFT_STEPS_PER_PERIOD * frequency)
    table = tuning.write_deck(path, header, netlist, band, [(0.0, vtune), (stop, vtune)], supply, step, stop)
    spice.run(path)
    waves = measure.load_table(table)
    tuning.STEP_COUNTS[tag] = int(waves["time"].size)
    edges = measure.crossings(waves["time"], waves["v(out_p)"], 0.5 * supply, "rise")
    return vco_figures.frequency_drift(edges, DRIFT_EARLY_S, DRIFT_LATE_S)


def main():
    settings = spice.signoff_env()
    vdd = settings["vdd"]
    folder = settings["dir"]
    header = settings["header"]
    netlist = settings["netlist"]
    progress(f"vco at {settings['corner']}: {vdd:.2f} V, {settings['temp']:g} C")

    # Measure the ends and the middle of every band. Each level starts from rest, because a
    # three-level staircase read its upper levels up to 0.34 % high after the 0.45 V steps.
    ends = tuning.end_voltages(vdd)
    measured = tuning.measure_curves(folder, header, netlist, vdd, range(BANDS), voltages=ends, from_rest=True)
    curves = numpy.array([measured[band][1] for band in range(BANDS)])
    middle = 1

    # Check that each band tunes upward and that codes order the bands
    if numpy.any(numpy.diff(curves, axis=1) <= 0):
        raise RuntimeError("a band does not tune upward with vtune")
    if numpy.any(numpy.diff(curves[:, middle]) >= 0):
        raise RuntimeError("band centres do not fall with the band code")

    # Measure the two of the nine levels around each band's 1.12 GHz crossing, guessed from a
    # parabola through its three points, and step over where the crossing lies beyond them
    voltages = tuning.control_voltages(vdd)
    points = {band: (ends, curves[band]) for band in range(BANDS)}
    locks = numpy.full(BANDS, numpy.nan)
    for band in range(BANDS):
        estimate = vco_figures.lock_estimate(ends, curves[band], TARGET_HZ)
        if numpy.isnan(estimate):
            continue
        below, above = vco_figures.lock_bracket(voltages, estimate)
        for attempt in range(tuning.POINTS):
            known_voltages = points[band][0]
            wanted = [index for index in (below, above)
                      if not numpy.any(numpy.isclose(known_voltages, voltages[index]))]
            if wanted:
                tag = f"lock_b{band}" if attempt == 0 else f"lock_b{band}_{attempt}"
                values = tuning.measure_between(folder, tag, header, netlist, band, voltages[wanted], vdd,
                                                *points[band])
                points[band] = vco_figures.merge_levels(*points[band], voltages[wanted], values)
            low, high = (float(numpy.interp(voltages[index], *points[band])) for index in (below, above))
            if low > TARGET_HZ:
                below, above = below - 1, below
            elif high < TARGET_HZ:
                below, above = above, above + 1
            else:
                break
        else:
            raise RuntimeError(f"band {band} has no pair of levels around {TARGET_HZ / 1e9:.2f} GHz")
        locks[band] = vco_figures.lock_voltages(points[band][0], points[band][1][None, :], TARGET_HZ)[0]
        progress(f"band {band} reaches {TARGET_HZ / 1e9:.2f} GHz at {locks[band]:.4f} V, between "
                 f"{voltages[below]:.4f} and {voltages[above]:.4f} V, against {estimate:.4f} V from its parabola")

    # Write every measured point for plots
    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_mhz"])
        for band in range(BANDS):
            for vtune, frequency in zip(*points[band]):
                writer.writerow([band, f"{vtune:.4f}", f"{frequency / 1e6:.3f}"])

    # Range, overlap, slopes and the window. A band's slope is taken through its three points, the
    # slope between its ends, which reads up to 0.7 % under a least-squares slope of nine levels.
    fmin = curves[:, 0].min()
    fmax = curves[:, -1].max()
    overlaps = vco_figures.band_overlaps(ends, curves)
    slopes = vco_figures.band_slopes(ends, curves)
    centres = curves[:, middle]
    margins = vco_figures.window_margins(centres, RATIOS, REFERENCE_HZ)
    worst = list(RATIOS)[int(numpy.argmin(margins))]
    progress(f"least window margin {100 * margins.min():.2f} % at N = {worst}")

    # Judge the reach of every band that the window can take
    above, below = vco_figures.band_reaches(ends, curves, middle)
    used = vco_figures.window_bands(centres, RATIOS, REFERENCE_HZ)
    reach_up, reach_up_band = vco_figures.least_reach(above, used)
    reach_down, reach_down_band = vco_figures.least_reach(below, used)
    for band in used:
        progress(f"band {band} reaches {100 * above[band]:+.2f} % and {-100 * below[band]:+.2f} % from its centre")
    progress(f"least reach {100 * reach_up:.2f} % above (band {reach_up_band}) and {100 * reach_down:.2f} % below "
             f"(band {reach_down_band}) over bands {' '.join(str(band) for band in used)}")

    # Hold band 0 and the band nearest the target at vmid = vdd / 2, where the centres are
    # measured, and keep the worst drift's magnitude
    started = spice.children_cpu()
    drifts = {}
    for band in vco_figures.drift_bands(centres, TARGET_HZ):
        drifts[band] = drift_run(folder, header, netlist, band, ends[middle], vdd, centres[band])
        progress(f"band {band} at {ends[middle]:.3f} V drifts {100 * drifts[band]:+.3f} % from "
                 f"{1e9 * DRIFT_EARLY_S[0]:.0f}-{1e9 * DRIFT_EARLY_S[1]:.0f} ns to "
                 f"{1e9 * DRIFT_LATE_S[0]:.0f}-{1e9 * DRIFT_LATE_S[1]:.0f} ns")
    drift_cpu = spice.children_cpu() - started
    drift = vco_figures.worst_drift(drifts)

    # Pick the band that locks nearest vmid for the supply and power run
    vmid = 0.5 * vdd
    if numpy.all(numpy.isnan(locks)):
        near = int(numpy.argmin(numpy.abs(numpy.log(centres / TARGET_HZ))))
        vlock = vmid
    else:
        near = int(numpy.nanargmin(numpy.abs(locks - vmid)))
        vlock = float(locks[near])

    # Step the supply around the lock point, one deck a supply
    known = (near, [float(numpy.interp(vlock, *points[near]))])
    values = []
    for index, supply in enumerate((vdd - SUPPLY_STEP_V, vdd, vdd + SUPPLY_STEP_V)):
        value, waves, windows = tuning.run_levels(folder, f"supply_{index}", header, netlist, near, [vlock], supply,
                                                  known, clocks=True, periods=SINGLE_LEVEL_PERIODS,
                                                  steps_per_period=SINGLE_LEVEL_STEPS)
        values.append(float(value[0]))
        if supply == vdd:
            oscillator_power, clock_power = tuning.supply_powers(waves, vdd, windows[0])
            duty, rise, fall = clock_figures(waves, vdd, windows[0][0])
    kvdd = (values[2] - values[0]) / (2 * SUPPLY_STEP_V)
    progress(f"band {near} at {vlock:.3f} V: {values[1] / 1e6:.1f} MHz, supply steps {values[0] / 1e6:.1f} "
             f"and {values[2] / 1e6:.1f} MHz")

    # Drive band 0 to the rail to see the clamp
    clamp, _, _ = tuning.run_levels(folder, "clamp", header, netlist, 0, [vdd], vdd, (0, [curves[0, -1]]),
                                    periods=SINGLE_LEVEL_PERIODS, steps_per_period=SINGLE_LEVEL_STEPS)
    progress(f"band 0 at {vdd:.2f} V: {clamp[0] / 1e6:.1f} MHz")

    # Report the longest run, since its step count does not depend on the machine
    if not tuning.STEP_COUNTS:
        raise RuntimeError("no deck reported its accepted steps")
    longest = max(tuning.STEP_COUNTS, key=tuning.STEP_COUNTS.get)
    progress(f"longest run: {longest}, {tuning.STEP_COUNTS[longest]} accepted steps")

    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    print(f"overlap_min_pct = {100 * overlaps.min():.2f}")
    print(f"window_margin_pct = {100 * margins.min():.2f}")
    print(f"window_worst_ratio = {worst}")
    print(f"reach_up_pct = {100 * reach_up:.2f}")
    print(f"reach_up_band = {reach_up_band}")
    print(f"reach_down_pct = {100 * reach_down:.2f}")
    print(f"reach_down_band = {reach_down_band}")
    for band in used:
        print(f"reach_b{band}_up_pct = {100 * above[band]:.2f}")
        print(f"reach_b{band}_down_pct = {100 * below[band]:.2f}")
    print(f"drift_pct = {100 * drift:.3f}")
    for band, value in drifts.items():
        print(f"drift_b{band}_pct = {100 * value:.3f}")
    print(f"drift_cpu_s = {drift_cpu:.1f}")
    print(f"kvdd_mhz_per_v = {kvdd / 1e6:.2f}")
    print(f"supply_band = {near}")
    print(f"supply_band_mhz = {values[1] / 1e6:.2f}")
    print(f"supply_vtune_v = {vlock:.3f}")
    print(f"osc_power_mw = {1e3 * oscillator_power:.3f}")
    print(f"clock_power_mw = {1e3 * clock_power:.3f}")
    print(f"clock_duty_pct = {100 * duty:.2f}")
    print(f"clock_rise_ps = {1e12 * rise:.1f}")
    print(f"clock_fall_ps = {1e12 * fall:.1f}")
    print(f"clamp_b0_mhz = {clamp[0] / 1e6:.2f}")
    for band in range(BANDS):
        print(f"centre_b{band}_mhz = {centres[band] / 1e6:.2f}")
        print(f"kvco_b{band}_mhz_per_v = {slopes[band] / 1e6:.2f}")
    for band in numpy.flatnonzero(~numpy.isnan(locks)):
        print(f"lock_b{band}_v = {locks[band]:.3f}")
    print(f"longest_run_steps = {tuning.STEP_COUNTS[longest]}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
