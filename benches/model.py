"""Behavioural loop bench"""

import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy

from cindel import measure, pool, spice
from model import assist, behavioural, fits as block_fits, hold, loop as linear_loop, parameters

RATIOS = range(14, 29)
WINDOW_S = 250e-12

# Relock runs: locked cycles before the ratio changes, then the run after it
LOCKED_CYCLES = 4
RELOCK_RUN_S = 2.2e-6

# Cold start runs, reset released after the first reference cycles
COLD_RATIOS = (14, 21, 28)
RESET_RELEASE_S = 100e-9
COLD_RUN_S = 12.5e-6
FIRST_REFERENCE_S = 20e-9
RATIO_ADDRESS = 0
RATIO_RESET = 21
WRITE_EDGE = 4
COLD_PROBES = ("v(lock)", "v(cal_fail)", "v(bias_en)", "v(preset)", "v(band3)", "v(band2)", "v(band1)",
               "v(band0)", "v(n4)", "v(n3)", "v(n2)", "v(n1)", "v(n0)")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def accepted_steps(log_text):
    """Accepted time steps that a behavioural deck printed."""
    found = re.findall(r"^accepted_steps\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
    if not found:
        raise RuntimeError("the deck did not print its accepted time steps")
    return int(float(found[-1]))


# Measurements

def relock_time(ref_edges, fb_edges, load_edges, change_s, window=WINDOW_S):
    """Time from the first counter load after change_s until the phase error stays within window.

    Returns (relock seconds, load time). Relock is nan where the error is outside the
    window at the last reference edge, and raises where no load follows the change.
    """
    load_edges = numpy.asarray(load_edges, dtype=float)
    later = load_edges[load_edges > change_s]
    if later.size == 0:
        raise RuntimeError(f"no counter load after the ratio change at {change_s * 1e9:.1f} ns")
    load = float(later[0])
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    keep = times >= load
    if numpy.count_nonzero(keep) < 2:
        raise RuntimeError("fewer than two phase errors after the load")
    settled = measure.settle_time(times[keep], errors[keep], window)
    return settled - load, load


def first_rise_after(edges, start_s):
    """First rising edge after start_s, nan where there is none."""
    edges = numpy.asarray(edges, dtype=float)
    later = edges[edges > start_s]
    return float(later[0]) if later.size else math.nan


# Relock cases

def relock_cases(fits, rows):
    """(N, step, band, why) for every step of one that stays in band.

    Each step runs in the band the search picks for N, and again in the band of lowest
    crossover whose window holds both ratios where that band differs.
    """
    unity = {(row["ratio"], row["band"]): row["unity_hz"] for row in rows}
    cases = []
    for ratio in RATIOS:
        searched = behavioural.search_band(fits, ratio)
        for step in (1, -1):
            target = ratio + step
            if target not in RATIOS:
                continue
            if searched is not None and behavioural.in_window(target, behavioural.band_centre(fits, searched)):
                cases.append((ratio, step, searched, "search"))
            holding = [band for band in sorted(fits["curves"])
                       if (ratio, band) in unity and (target, band) in unity]
            if holding:
                lowest = min(holding, key=lambda band: unity[(ratio, band)])
                if lowest != searched:
                    cases.append((ratio, step, lowest, "lowest gain"))
    return cases


def run_relock(fits, folder, header, netlist, ratio, step, band, assisted=False):
    """One locked loop, a ratio step on a falling reference edge, and its relock time.

    assisted adds the relock assist's packet for the step, placed by the walker's rule.
    """
    centre = behavioural.band_centre(fits, band)
    vlock = behavioural.lock_voltage(fits, band, ratio * parameters.REFERENCE_HZ)
    target = ratio + step
    loop = behavioural.Loop("pll", ratio=ratio, band=band, icp=behavioural.pump_code(ratio, centre), vtune=vlock)

    # Place the reference in lock, then the change on a falling edge
    first = behavioural.first_feedback_edge(fits, loop)
    period = parameters.reference_period()
    change = first + (LOCKED_CYCLES + 0.5) * period
    stop = change + RELOCK_RUN_S
    loop.reference = behavioural.locked_reference(fits, loop, stop)
    loop.words = [(change, target, behavioural.pump_code(target, centre))]
    if assisted:
        loop.assist = [assist.packet(change, ratio, target)]

    tag = f"relock_{ratio}_{target}_band{band}{'_assist' if assisted else ''}"
    path = os.path.join(folder, f"{tag}.spice")
    table = behavioural.write_deck(path, fits, [loop], stop, behavioural.MAX_STEP_S, header, netlist)
    log = spice.run(path)

    # Time the relock from the load
    probes = behavioural.loop_probes(loop)
    waves = measure.load_table(table)
    vdd = fits["vdd"]
    edges = {name: measure.crossings(waves["time"], waves[probes[name]], 0.5 * vdd, "rise")
             for name in ("ref", "fb", "load")}
    relock, load = relock_time(edges["ref"], edges["fb"], edges["load"], change)
    return relock, load, accepted_steps(log)


def worst_relock(cases, results):
    """Worst relock over the cases as (seconds, ratio, step, band), inf where a run never settled.

    Returns it with the count of unsettled runs, or (None, 0) where there is no case.
    """
    if len(cases) != len(results):
        raise ValueError(f"{len(results)} relock results for {len(cases)} cases")
    worst, failed = None, 0
    for (ratio, step, band, _), (relock, _, _) in zip(cases, results):
        if math.isnan(relock):
            failed += 1
        value = relock if math.isfinite(relock) else math.inf
        if worst is None or value > worst[0]:
            worst = (value, ratio, step, band)
    return worst, failed


# Cold start

def run_cold_start(fits, folder, header, netlist, ratio):
    """The logic in d_cosim around the loop from a discharged filter, timed from reset release to lock."""
    period = parameters.reference_period()
    stop = COLD_RUN_S
    reference = behavioural.reference_edges(FIRST_REFERENCE_S, stop)
    loop = behavioural.Loop("pll", ratio=RATIO_RESET, band=8, icp=parameters.PUMP_CODE_AT_CENTRE, vtune=0.0)

    # Write the ratio once the logic's reset synchroniser has let go
    writes = []
    if ratio != RATIO_RESET:
        edge = reference[reference > RESET_RELEASE_S][WRITE_EDGE]
        writes.append((float(edge), RATIO_ADDRESS, ratio))
    logic = {"reset_release_s": RESET_RELEASE_S, "writes": writes}

    path = os.path.join(folder, f"coldstart_{ratio}.spice")
    table = behavioural.write_deck(path, fits, [loop], stop, behavioural.MAX_STEP_S, header, netlist,
                                   logic=logic, reference=reference, extra_probes=COLD_PROBES)
    log = spice.run(path)
    waves = measure.load_table(table)
    vdd = fits["vdd"]
    lock_rise = first_rise_after(measure.crossings(waves["time"], waves["v(lock)"], 0.5 * vdd, "rise"),
                                 RESET_RELEASE_S)
    failed = bool(numpy.any(waves["v(cal_fail)"] > 0.5 * vdd))
    return lock_rise - RESET_RELEASE_S, failed, accepted_steps(log)


# Band and code held over temperature

def held_loop(fits, folder, header, netlist, vdd, temp):
    """Crossover and margin at this corner's temperature with every band and code that a calibration at the other end can hold.

    The search runs on the centres counted at the calibration temperature over every rounding
    of its counts, the walker admits each ratio of the held window with its own code, and the
    loop is judged on this corner's curves, pump and filter. A held band whose curve this
    corner did not measure is measured here.
    """
    from cindel import tuning

    calibration = fits["calibration"]
    held, failed = hold.held_windows(calibration["centres"])
    bands = sorted({band for band, _ in held})
    progress(f"held at {calibration['temp']:g} C: {len(held)} bands and counts, bands {bands}, "
             f"searches that can fail at N = {failed or 'none'}")

    # Measure the held bands that this corner's windows left to a scaled curve
    missing = [band for band in bands if band not in fits["measured_bands"]]
    held_fits = dict(fits, curves=dict(fits["curves"]))
    if missing:
        progress(f"held bands {missing} hold no ratio at {temp:g} C, so their curves are measured here")
        held_fits["curves"].update(tuning.measure_curves(folder, header, netlist, vdd, missing, tag="hold_tuning",
                                                         steps_per_period=block_fits.FIT_STEPS_PER_PERIOD,
                                                         periods=block_fits.FIT_LEVEL_PERIODS))

    # Judge every admitted ratio with the walker's code
    rows, unreachable = hold.held_rows(held_fits, held)
    for ratio, band, count_centre in unreachable:
        progress(f"held: N = {ratio} in band {band} (M = {count_centre}) lies outside the control range at {temp:g} C")
    low, high, margin = hold.extremes(rows)
    for name, row in (("lowest crossover", low), ("highest crossover", high), ("least margin", margin)):
        progress(f"held {name}: N = {row['ratio']}, band {row['band']}, M = {row['count_centre']}, code {row['code']}, "
                 f"vtune {row['vlock']:.3f} V, Kvco {row['kvco'] / 1e6:.0f} MHz/V, Icp {row['icp'] * 1e6:.1f} uA, "
                 f"{row['unity_hz'] / 1e6:.3f} MHz, {row['margin_deg']:.1f} deg")
    return {"low": low, "high": high, "margin": margin, "pairs": len(rows), "unreachable": len(unreachable),
            "search_failures": len(failed)}


# Bench

def main():
    env = spice.signoff_env()
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    progress(f"model bench at {env['corner']}, vdd {vdd:g} V, {pool.SIZE} simulations side by side")
    if not os.path.isfile(behavioural.OSCILLATOR_OSDI):
        raise RuntimeError(f"{behavioural.OSCILLATOR_OSDI} is missing, run make model")
    bench_start = time.monotonic()
    with spice.CpuMeter() as total:

        # Fit the blocks at this corner, with the ripple at the highest code the logic can pick
        # At an end of the temperature range, count the band centres at the other end beside them
        calibration_temp = hold.calibration_temperature(env["temp"])
        with spice.CpuMeter() as fits_meter:
            fits = block_fits.measure_fits(folder, header, netlist, vdd, ripple_code=max(block_fits.PUMP_CODES),
                                           calibration_temp=calibration_temp)
        fits_cpu = fits_meter.seconds
        progress(f"fits took {fits_cpu:.0f} CPU-s, {time.monotonic() - bench_start:.0f} s wall")

        # Sweep the linear loop over the window
        rows, unreachable = linear_loop.sweep(fits)
        low = min(rows, key=lambda row: row["unity_hz"])
        high = max(rows, key=lambda row: row["unity_hz"])
        worst_margin = min(rows, key=lambda row: row["margin_deg"])
        for name, row in (("lowest crossover", low), ("highest crossover", high), ("least margin", worst_margin)):
            progress(f"{name}: N = {row['ratio']}, band {row['band']}, code {row['code']}, "
                     f"vtune {row['vlock']:.3f} V, Kvco {row['kvco'] / 1e6:.0f} MHz/V, Icp {row['icp'] * 1e6:.1f} uA, "
                     f"{row['unity_hz'] / 1e6:.3f} MHz, {row['margin_deg']:.1f} deg")
        if unreachable:
            progress(f"pairs in the window that the curves cannot lock: {unreachable}")

        # Hold the band and code found at the other end of the range
        held = None
        if calibration_temp is not None:
            with spice.CpuMeter() as held_meter:
                held = held_loop(fits, folder, header, netlist, vdd, env["temp"])
            progress(f"held band and code took {held_meter.seconds:.0f} CPU-s")

        # Reference spur from the pump ripple
        spur = None
        if "ripple" in fits:
            ripple = fits["ripple"]["fundamental_amps"]
            spur = max(linear_loop.spur_dbc(row["kvco"], ripple, fits["filter"]) for row in rows)
            progress(f"ripple fundamental {ripple * 1e9:.2f} nA at code {fits['ripple']['code']}, "
                     f"worst spur {spur:.1f} dBc")

        # Start the cold starts first, as the longest runs, and every relock case beside them
        cases = relock_cases(fits, rows)
        progress(f"{len(cases)} relock cases")
        cold_ratios = COLD_RATIOS if os.path.isfile(behavioural.LOGIC_MODEL) else ()
        with pool.Pool(report=False) as workers:
            with spice.CpuMeter() as cold_meter:
                cold_parts = [workers.submit(f"cold start at N = {ratio}", run_cold_start, fits, folder, header,
                                             netlist, ratio) for ratio in cold_ratios]
            with spice.CpuMeter() as relock_meter:
                relock_parts = [workers.submit(f"relock {ratio} -> {ratio + step} in band {band}", run_relock, fits,
                                               folder, header, netlist, ratio, step, band)
                                for ratio, step, band, why in cases]
            with spice.CpuMeter() as assist_meter:
                assist_parts = [workers.submit(f"assisted relock {ratio} -> {ratio + step} in band {band}", run_relock,
                                               fits, folder, header, netlist, ratio, step, band, True)
                                for ratio, step, band, why in cases]
            relock_results = workers.results(relock_parts)
            assist_results = workers.results(assist_parts)
            cold_results = workers.results(cold_parts)

        # Report the relock runs in case order, without and with the assist
        # Count the assisted runs' steps apart, so that steps keeps its meaning
        steps, assist_steps = 0, 0
        longest = (0, None)
        for label, results in (("relock", relock_results), ("assisted relock", assist_results)):
            for (ratio, step, band, why), (relock, load, count) in zip(cases, results):
                if label == "relock":
                    steps += count
                else:
                    assist_steps += count
                longest = max(longest, (count, f"{label} {ratio} -> {ratio + step} in band {band}"))
                shown = (f"{relock * 1e6:.3f} us" if math.isfinite(relock)
                         else f"not settled within {RELOCK_RUN_S * 1e6:.1f} us")
                progress(f"{label} {ratio} -> {ratio + step} in band {band} ({why}): {shown}, "
                         f"load at {load * 1e9:.1f} ns")
        worst, failed_runs = worst_relock(cases, relock_results)
        assist_worst, assist_failed = worst_relock(cases, assist_results)
        relock_cpu = relock_meter.seconds
        assist_cpu = assist_meter.seconds
        if relock_parts:
            progress(f"relock runs took {relock_cpu:.0f} CPU-s, {pool.span_s(relock_parts):.0f} s wall, "
                     f"assisted ones {assist_cpu:.0f} CPU-s, {pool.span_s(assist_parts):.0f} s wall")

        # Report the cold starts with the logic in d_cosim
        cold = None
        if cold_ratios:
            cold_values = []
            for ratio, (time_s, cal_fail, count) in zip(cold_ratios, cold_results):
                steps += count
                longest = max(longest, (count, f"cold start at N = {ratio}"))
                shown = (f"{time_s * 1e6:.2f} us" if math.isfinite(time_s)
                         else f"no lock within {COLD_RUN_S * 1e6:.0f} us")
                progress(f"cold start at N = {ratio}: {shown}{', CAL_FAIL raised' if cal_fail else ''}")
                cold_values.append(time_s if math.isfinite(time_s) else math.inf)
            cold = max(cold_values)
            progress(f"cold start runs took {cold_meter.seconds:.0f} CPU-s, {pool.span_s(cold_parts):.0f} s wall")
        else:
            progress(f"{behavioural.LOGIC_MODEL} is missing, so cold start is not run and coldstart_us is not printed")

    # Report the longest run, since its step count does not depend on the machine
    if longest[1] is not None:
        progress(f"longest run: {longest[1]}, {longest[0]} accepted steps")

    # Print the figures
    print(f"bw_min_mhz = {low['unity_hz'] / 1e6:.3f}")
    print(f"bw_max_mhz = {high['unity_hz'] / 1e6:.3f}")
    print(f"pm_min_deg = {worst_margin['margin_deg']:.2f}")
    print(f"pairs = {len(rows)}")
    print(f"unreachable_pairs = {len(unreachable)}")
    if worst is not None:
        if math.isfinite(worst[0]):
            print(f"relock_us = {worst[0] * 1e6:.3f}")
        else:
            progress(f"{failed_runs} relock runs never settled, so relock_us shows the run length as a lower bound")
            print(f"relock_us = {RELOCK_RUN_S * 1e6:.3f}")
        print(f"relock_cases = {len(cases)}")
    if assist_worst is not None:
        ratio, step, band = assist_worst[1:]
        progress(f"worst assisted relock: {ratio} -> {ratio + step} in band {band}")
        if math.isfinite(assist_worst[0]):
            print(f"relock_assist_us = {assist_worst[0] * 1e6:.3f}")
        else:
            progress(f"{assist_failed} assisted relock runs never settled, so relock_assist_us shows the run length "
                     "as a lower bound")
            print(f"relock_assist_us = {RELOCK_RUN_S * 1e6:.3f}")
    if held is not None:
        print(f"hold_bw_min_mhz = {held['low']['unity_hz'] / 1e6:.3f}")
        print(f"hold_bw_max_mhz = {held['high']['unity_hz'] / 1e6:.3f}")
        print(f"hold_pm_min_deg = {held['margin']['margin_deg']:.2f}")
        print(f"hold_pairs = {held['pairs']}")
        print(f"hold_unreachable = {held['unreachable']}")
        print(f"hold_search_failures = {held['search_failures']}")
    if spur is not None:
        print(f"spur_dbc = {spur:.2f}")
    if cold is not None:
        if math.isfinite(cold):
            print(f"coldstart_us = {cold * 1e6:.3f}")
        else:
            progress("a cold start never locked, so coldstart_us shows the run length as a lower bound")
            print(f"coldstart_us = {(COLD_RUN_S - RESET_RELEASE_S) * 1e6:.3f}")
    print(f"steps = {steps}")
    print(f"assist_steps = {assist_steps}")
    print(f"relock_cpu_s = {relock_cpu:.1f}")
    print(f"relock_assist_cpu_s = {assist_cpu:.1f}")
    print(f"fits_cpu_s = {fits_cpu:.1f}")
    print(f"cpu_s = {total.seconds:.1f}")
    progress(f"model bench took {time.monotonic() - bench_start:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
