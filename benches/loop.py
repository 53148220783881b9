"""Cindel loop bench"""

import argparse
import csv
import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import pool, spice
from model import lock, parameters, run

# Run the specification's two-run form, because the transistor loop needs 1.3 to 1.9 us
# to settle and hold, over 30 minutes a corner on a slow machine. The settling run uses
# the behavioural model fitted at the corner, and ten reference cycles run on
# transistors from the same start.
TRANSISTOR_CYCLES = 10
SETTLE_RUN_S = 2.5e-6

# Keep 50 steps a ring period, because the simulated ring slows with a coarser step.
# At tt it ran 0.09 % slower at 40 steps and 0.38 % at 25, which moved the transistor
# phase errors by up to 70 and 290 ps.
STEPS_PER_RING_PERIOD = 50

# Relax reltol for the transistor run, whose steps stay at their maximum anyway
RELTOL = 5e-3

# Design run, not part of sign-off: with this variable set to a time in microseconds, the bench
# runs only the transistor PLL with vtune held at its preset for that long from its operating
# point, and prints the ring's frequency over time windows. For example
#   CINDEL_LOOP_RING_US=1 signoff sim signoff/cindel.toml loop --corner ss --out build/signoff/loop_ring
# A microsecond took 27 minutes at ss on one core, close to the bench's 30 minutes, so the same
# run also starts outside signoff from the folder of an earlier run of this bench at a corner:
#   python3 benches/loop.py --ring-us 1 --from build/signoff/cindel.sim.loop/spec/loop/ss
RING_RUN_VARIABLE = "CINDEL_LOOP_RING_US"
RING_RUN_RANGE_US = (0.05, 5.0)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def write_agreement_table(path, times, transistor_errors, model_errors):
    """Cycle, time and both phase errors, for a plot of the comparison."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_s", "transistor_error_s", "model_error_s"])
        for cycle, (time, first, second) in enumerate(zip(times, transistor_errors, model_errors)):
            writer.writerow([cycle, f"{time:.6e}", f"{first:.4e}", f"{second:.4e}"])


def ring_change(transistors, held, cycles):
    """The held ring's frequency at the anchor's periods and in each cycle, and its largest change, in percent.

    The held run is the whole PLL's oscillator path alone with vtune held at the preset, from
    the loop deck's operating point and reference, so the ring's frequency can move only by
    itself. Its anchor is read over the same ring periods before the first reference edge as
    the loop run's, and each cycle's frequency is taken over the whole ring periods between two
    reference edges.
    """
    anchor = lock.frequency_before(held["ring"], transistors["hold_end_s"], run.ANCHOR_PERIODS)
    frequencies = lock.cycle_frequencies(held["ring"], held["ref"], cycles)
    change, index = lock.largest_change_pct(anchor, frequencies)
    return anchor, frequencies, change, index


def ring_run(setting_env, stop_us):
    """Design run: the transistor PLL with vtune held at its preset from its operating point, in time windows."""
    folder = setting_env["dir"]
    header = setting_env["header"]
    netlist = setting_env["netlist"]
    vdd = setting_env["vdd"]
    ratio = parameters.RATIO
    stop_s = stop_us * 1e-6
    progress(f"ring design run at {setting_env['corner']}, vdd {vdd:g} V: the whole transistor PLL with vtune held "
             f"at its preset for {stop_us:g} us from its operating point, reference as in the loop bench; "
             "a design run, so the bench's rows are not measured")

    # Measure the band in use and its lock voltage, then place the reference as the bench does
    before = spice.children_cpu()
    setting = run.choose_setting(folder, header, netlist, vdd, ratio)
    tuning_cpu = spice.children_cpu() - before
    progress(f"band {setting['band']}, lock voltage {setting['vlock']:.4f} V, tuning {tuning_cpu:.0f} s")
    max_step = 1.0 / (STEPS_PER_RING_PERIOD * ratio * parameters.REFERENCE_HZ)
    probe = run.run_probe(folder, setting, list(run.deck.SWAPS), max_step, header, netlist=netlist,
                          assembly=True, reltol=RELTOL, tag="ring_run")
    held = run.run_held(folder, setting, list(run.deck.SWAPS), probe["reference_edge_s"], stop_s, max_step, header,
                        netlist=netlist, assembly=True, reltol=RELTOL, tag="ring_run_held")

    # Read the ring over each window against its anchor before the first reference edge
    hold_end = min(probe["reference_edge_s"], probe["divider_edge_s"])
    anchor = lock.frequency_before(held["ring"], hold_end, run.ANCHOR_PERIODS)
    trend = lock.anchor_trend_pct(held["ring"], hold_end, run.ANCHOR_PERIODS)
    windows = lock.ring_windows(stop_s)
    frequencies = lock.window_frequencies(held["ring"], windows)
    later = [index for index, (_, stop) in enumerate(windows) if stop > hold_end]
    change, index = lock.largest_change_pct(anchor, frequencies[later])
    last = 100 * (frequencies[-1] - anchor) / anchor
    progress(f"anchor {anchor / 1e6:.3f} MHz over the last {run.ANCHOR_PERIODS} ring periods before "
             f"{hold_end * 1e9:.3f} ns; each window's frequency and its change from the anchor:")
    for (start, stop), frequency in zip(windows, frequencies):
        progress(f"  {start * 1e9:6.0f} to {stop * 1e9:6.0f} ns  {frequency / 1e6:10.3f} MHz  "
                 f"{100 * (frequency - anchor) / anchor:+7.3f} %")
    print(f"ring_run_us = {stop_us:g}")
    print(f"band = {setting['band']}")
    print(f"vlock_v = {setting['vlock']:.4f}")
    print(f"ring_anchor_mhz = {anchor / 1e6:.3f}")
    print(f"ring_anchor_trend_pct = {trend:.3f}")
    for (start, stop), frequency in zip(windows, frequencies):
        name = f"ring_{start * 1e9:.0f}_{stop * 1e9:.0f}ns"
        print(f"{name}_mhz = {frequency / 1e6:.3f}")
        print(f"{name}_pct = {100 * (frequency - anchor) / anchor:.3f}")
    print(f"ring_run_largest_change_pct = {change:.3f}")
    print(f"ring_run_last_change_pct = {last:.3f}")
    print(f"vtune_held_span_mv = {held['vtune_span_v'] * 1e3:.3f}")
    print(f"ring_run_steps = {held['steps']}")
    print(f"ring_run_cpu_s = {held['cpu_s']:.0f}")
    print(f"probe_cpu_s = {probe['probe_cpu_s']:.0f}")
    print(f"tuning_cpu_s = {tuning_cpu:.0f}")
    return 0


def ring_run_us(text):
    """Length of a design run in microseconds, failing on anything but a number in range."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{text!r} is not a time in microseconds") from None
    low, high = RING_RUN_RANGE_US
    if not (math.isfinite(value) and low <= value <= high):
        raise ValueError(f"{text!r} us lies outside {low:g} to {high:g} us")
    return value


def settings_from(folder):
    """Corner settings of an earlier signoff run of this bench, read from its header and netlist.

    signoff writes header.spice (its first line names the corner, and it sets .temp and
    .param vdd) and cells.spice into each run's folder, and ngspice's start-up file into the
    spice folder of that run's output.
    """
    header = os.path.abspath(os.path.join(folder, "header.spice"))
    netlist = os.path.abspath(os.path.join(folder, "cells.spice"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ValueError(f"no {os.path.basename(path)} in {folder}; run the loop bench there with signoff first")
    with open(header) as handle:
        text = handle.read()
    corner = re.match(r"\*\s*(\S+)", text)
    temp = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not corner or not temp:
        raise ValueError(f"{header} names no corner on its first line or sets no .temp")
    startup = os.path.abspath(os.path.join(folder, os.pardir, os.pardir, os.pardir, "spice"))
    return {
        "corner": corner.group(1),
        "vdd": run.header_supply(header),
        "temp": float(temp.group(1)),
        "header": header,
        "netlist": netlist,
        "startup": startup if os.path.isfile(os.path.join(startup, ".spiceinit")) else None,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Cindel loop bench; signoff runs it with no arguments")
    parser.add_argument("--ring-us", default=None, help="design run of this many microseconds (see RING_RUN_VARIABLE)")
    parser.add_argument("--from", dest="source", default=None,
                        help="folder of an earlier signoff run of this bench, for a design run outside signoff")
    parser.add_argument("--dir", default=None, help="folder for the design run's decks, build/loop_ring/CORNER if not given")
    options = parser.parse_args(arguments)
    requested = options.ring_us or os.environ.get(RING_RUN_VARIABLE, "").strip()
    if options.source:
        if not requested:
            parser.error("--from serves a design run only, so give --ring-us too")
        try:
            setting_env = settings_from(options.source)
        except ValueError as error:
            parser.error(str(error))
        setting_env["dir"] = os.path.abspath(options.dir or os.path.join(ROOT, "build", "loop_ring",
                                                                         setting_env["corner"]))
        os.makedirs(setting_env["dir"], exist_ok=True)
        if setting_env["startup"]:
            os.environ.setdefault("SPICE_USERINIT_DIR", setting_env["startup"])
    else:
        setting_env = spice.signoff_env()
    if requested:
        try:
            stop_us = ring_run_us(requested)
        except ValueError as error:
            parser.error(str(error))
        return ring_run(setting_env, stop_us)

    folder = setting_env["dir"]
    header = setting_env["header"]
    netlist = setting_env["netlist"]
    vdd = setting_env["vdd"]
    ratio = parameters.RATIO
    progress(f"loop bench at {setting_env['corner']}, vdd {vdd:g} V, N = {ratio}")

    bench_start = time.monotonic()
    total = spice.CpuMeter()
    fits_meter = spice.CpuMeter()
    max_step = 1.0 / (STEPS_PER_RING_PERIOD * ratio * parameters.REFERENCE_HZ)
    swaps = list(run.deck.SWAPS)
    with total, pool.Pool() as workers:

        # Measure the band in use, and beside it the model fits that read neither band nor anchor
        tuning_part = workers.submit("tuning", run.choose_setting, folder, header, netlist, vdd, ratio)
        with fits_meter:
            block_parts = {key: workers.submit(f"fits {name}", function, *arguments)
                           for key, name, function, arguments in run.block_runs(folder, header, netlist, vdd)}
        setting = workers.result(tuning_part)
        tuning_cpu = tuning_part.cpu_s
        progress(f"band {setting['band']}, fc {setting['fc_hz'] / 1e6:.1f} MHz, ICP code {setting['icp']}, "
                 f"lock voltage {setting['vlock']:.4f} V, tuning {tuning_cpu:.0f} s")

        # Measure the pump at the code in use, and probe the transistor loop for its first reference edge
        with fits_meter:
            pump_part = workers.submit("fits pump currents", run.measure_pump, folder, header, netlist, setting)
        probe = workers.result(workers.submit("transistors probe", run.run_probe, folder, setting, swaps, max_step,
                                              header, netlist, True, RELTOL, "loop_transistors"))

        # Run ten cycles on transistors from a 2 ns phase error
        # The loop deck runs as its probe, at the preset, up to its first reference edge, and the
        # anchor is the ring's frequency over its last periods before that edge.
        loop_part = workers.submit("transistors", run.close_loop, folder, setting, swaps, probe, None, max_step,
                                   header, netlist=netlist, assembly=True, reltol=RELTOL, tag="loop_transistors",
                                   cycles=TRANSISTOR_CYCLES)

        # Run the oscillator path alone with vtune held at the preset over the same span beside it
        # Its ring sees the whole PLL's bias, V-to-I, buffers and wires, from the loop deck's
        # operating point, but no detector, pump, filter or divider, so it took 15 % of the loop run's CPU at tt.
        held_part = workers.submit("oscillator", run.run_oscillator, folder, setting, probe["reference_edge_s"],
                                   run.loop_stop(probe["reference_edge_s"], TRANSISTOR_CYCLES), max_step, header,
                                   netlist, reltol=RELTOL, tag="loop_oscillator")
        transistors, held = workers.results([loop_part, held_part])
        measured = dict(zip(block_parts, workers.results(block_parts.values())))
        measured["currents"] = workers.result(pump_part)
    errors = transistors["errors"]
    progress(f"transistors: ring periods a cycle {' '.join(str(count) for count in transistors['counts'])}")
    progress("transistors: phase error (ps) " + " ".join(f"{error * 1e12:.0f}" for error in errors))
    progress(f"transistors: vtune moved {transistors['correction_v'] * 1e3:+.2f} mV over the first cycle, "
             f"{transistors['steps']} steps in {transistors['cpu_s']:.0f} s")
    held_anchor, held_frequencies, change, change_index = ring_change(transistors, held, TRANSISTOR_CYCLES)
    held_changes = 100 * (held_frequencies - held_anchor) / held_anchor
    progress(f"oscillator: vtune held at {setting['vlock']:.4f} V, ring {held_anchor / 1e6:.3f} MHz before the first "
             f"reference edge, {held['steps']} steps in {held['cpu_s']:.0f} s")
    progress("oscillator: ring change from there in each cycle (%) "
             + " ".join(f"{value:+.3f}" for value in held_changes))
    progress(f"tuning, transistors and the fits beside them took {time.monotonic() - bench_start:.0f} s wall")

    # Fit the model at the corner, its curve through the anchor, and run it from the same start until it settles
    with total:
        with fits_meter:
            fits = run.model_fits(folder, header, netlist, setting, transistors["anchor_hz"], measured)
        fits_cpu = fits_meter.seconds
        model = run.run_model(folder, fits, setting, float(errors[0]), SETTLE_RUN_S, header, netlist)
    lock.write_lock_table(os.path.join(folder, "lock.csv"), model, model["names"][2])
    progress(f"model: ring periods in the last {parameters.LOCK_CYCLES} cycles "
             f"{' '.join(str(count) for count in model['counts'])}, {model['steps']} steps in {model['cpu_s']:.0f} s")

    # Compare both responses over the transistor cycles
    # Both runs start from the same preset, band and code, and the model's curve passes
    # through the frequency that the transistor ring ran at when the loop closed, so both
    # see the same 2 ns step with the same frequency error on top.
    model_errors = lock.cycle_errors(model["edges"]["ref"], model["edges"]["fb"], errors.size)
    agreement = lock.agreement_pct(errors, model_errors, parameters.PHASE_STEP_S)
    write_agreement_table(os.path.join(folder, "agreement.csv"), transistors["times"], errors, model_errors)
    progress("model: phase error (ps) " + " ".join(f"{error * 1e12:.0f}" for error in model_errors))

    # Compare the closed loop's ring with the model's curve in each cycle
    waves = transistors["waves"]
    departures = lock.curve_departure_pct(transistors["edges"]["ring"], transistors["edges"]["ref"], waves["time"],
                                          waves[transistors["names"][2]], fits["curve"], TRANSISTOR_CYCLES)
    progress("transistors: ring against the model's curve at the cycle's mean vtune (%) "
             + " ".join(f"{value:+.3f}" for value in departures))

    # Report each figure under the name of its run
    # Lock stands for the closed transistor loop only where both runs hold up: the model
    # settles and holds, and every transistor cycle has N ring periods and a correction
    # of the right sign.
    locked = model["locked"] and transistors["count_right"] and transistors["correction_right"]
    wrong_counts = int((transistors["counts"] != ratio).sum())
    settle = model["settle_s"]
    hold_end_ns = transistors["hold_end_s"] * 1e9
    for name, meaning in (
        ("anchor_mhz", f"transistor ring over its last {run.ANCHOR_PERIODS} periods before the loop closes at "
                       f"{hold_end_ns:.3f} ns, in the loop run itself"),
        ("anchor_trend_pct", "the ring's change from the first to the second half of those periods; near zero "
                             "where the hold before the loop closes is long enough"),
        ("anchor_offset_mv", "vtune shift of the model's curve that puts it through the anchor at the preset, "
                             "below zero where the ring runs faster than its tuning curve"),
        ("anchor_offset_pct", "the anchor against the measured tuning curve at the preset"),
        ("ring_change_pct", "largest change of the ring's frequency in a cycle from its own anchor, over the "
                            "ten cycles, with vtune held at the preset, in the oscillator path alone (bias, V-to-I, "
                            "ring, both buffers, the divider's clock pins as a load) from the same operating point"),
        ("ring_change_last_pct", "the same for the tenth cycle"),
        ("ring_vs_curve_*_pct", "closed loop's ring against the model's curve at the cycle's mean vtune, first "
                                "and tenth cycle; it holds the V-to-I's lag behind vtune as well as drift"),
        ("oscillator_anchor_mhz", "that oscillator path's ring over the anchor's periods, without the pump's "
                                  "load on the bias and with the divider lumped, so it is not the loop run's anchor"),
        ("steps, cpu_s", "accepted steps and CPU seconds of the ten closed-loop cycles; oscillator_* of the held "
                         "oscillator path, probe_, tuning_, fits_ and model_cpu_s of the other parts, total_cpu_s "
                         "of every simulation of the bench"),
    ):
        progress(f"figure {name}: {meaning}")
    print(f"locked = {int(locked)}")
    print(f"model_locked = {int(model['locked'])}")
    print(f"model_settle_us = {settle * 1e6:.3f}" if math.isfinite(settle) else "model_settle_us = nan")
    print(f"model_worst_error_ps = {model['worst_error_s'] * 1e12:.1f}")
    print(f"transistor_cycles = {transistors['counts'].size}")
    print(f"transistor_wrong_counts = {wrong_counts}")
    print(f"transistor_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"transistor_last_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"transistor_correction_mv = {transistors['correction_v'] * 1e3:.3f}")
    print(f"agreement_pct = {agreement:.1f}")
    print(f"anchor_mhz = {transistors['anchor_hz'] / 1e6:.3f}")
    print(f"anchor_trend_pct = {transistors['anchor_trend_pct']:.3f}")
    print(f"anchor_offset_mv = {fits['curve_offset_v'] * 1e3:.2f}")
    print(f"anchor_offset_pct = {fits['curve_offset_pct']:.3f}")
    print(f"ring_change_pct = {change:.3f}")
    print(f"ring_change_cycle = {change_index + 1}")
    print(f"ring_change_last_pct = {held_changes[-1]:.3f}")
    print(f"ring_vs_curve_first_pct = {departures[0]:.3f}")
    print(f"ring_vs_curve_last_pct = {departures[-1]:.3f}")
    print(f"steps = {transistors['steps']}")
    print(f"cpu_s = {transistors['cpu_s']:.0f}")
    print(f"oscillator_steps = {held['steps']}")
    print(f"oscillator_cpu_s = {held['cpu_s']:.0f}")
    print(f"probe_cpu_s = {transistors['probe_cpu_s']:.0f}")
    print(f"tuning_cpu_s = {tuning_cpu:.0f}")
    print(f"fits_cpu_s = {fits_cpu:.0f}")
    print(f"model_steps = {model['steps']}")
    print(f"model_cpu_s = {model['cpu_s']:.0f}")
    print(f"total_cpu_s = {total.seconds:.0f}")
    print(f"band = {setting['band']}")
    print(f"fc_mhz = {setting['fc_hz'] / 1e6:.1f}")
    print(f"icp_code = {setting['icp']}")
    print(f"vlock_v = {setting['vlock']:.4f}")
    print(f"probe_mean_mhz = {transistors['free_running_hz'] / 1e6:.3f}")
    print(f"oscillator_anchor_mhz = {held_anchor / 1e6:.3f}")
    progress(f"loop bench took {time.monotonic() - bench_start:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
