"""Cindel loop model run"""

import argparse
import math
import os
import re
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cindel import measure, spice
from model import deck, lock, parameters

LOOP_NAMES = ("v(ref)", "v(fb)", "v(vtune)", "v(out_p)")
ASSEMBLY_NAMES = ("v(ref)", "v(fb)", "v(xpll.vtune)", "v(xpll.out_p)")
OSCILLATOR_NAMES = ("v(ref)", "v(xpll.vtune)", "v(xpll.out_p)")

# Ring periods of the probe run that give the free-running frequency at the preset
PROBE_SKIP_S = 5e-9
PROBE_PERIODS = 10

# Stop the probe 35 ring periods in, since the counters start from their operating point
# and gave the divider's first edge after 29.5 to 30.8 ring periods at N = 28 and every
# corner. A probe without that edge fails.
PROBE_RING_PERIODS = 35

# Ring periods that end where the hold at the preset ends and the loop closes, whose frequency
# anchors the model's curve. The loop deck runs as its probe up to its first reference edge,
# so the ten transistor cycles start from the state that the anchor was read in.
ANCHOR_PERIODS = 10

# Stop the loop a quarter reference period after its last reference edge. That still holds
# a feedback edge lagging by 6 ns, three times the 2 ns start, and a later one fails the run.
LOOP_TAIL_PERIODS = 0.25


def progress(text):
    print(text, file=sys.stderr, flush=True)


def header_supply(header):
    """Supply voltage that a model header sets with .param vdd."""
    with open(header) as handle:
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{header} sets no .param vdd")
    return float(match.group(1))


def first_reference_edge(probe_table, vdd, names, guard_s=3e-9):
    """Place the first reference edge 2 ns from the divider's first edge.

    The reference leads by 2 ns where the divider's first edge leaves room for it, and
    lags by 2 ns otherwise, so the detector never sees a feedback edge without its
    reference partner.
    """
    waves = measure.load_table(probe_table)
    fb_edges = measure.crossings(waves["time"], waves[names[1]], 0.5 * vdd, "rise")
    if fb_edges.size == 0:
        raise RuntimeError("the divider gave no edge in the probe run")
    first = float(fb_edges[0])
    if first - parameters.PHASE_STEP_S > guard_s:
        return first - parameters.PHASE_STEP_S, first
    return first + parameters.PHASE_STEP_S, first


def probe_frequency(probe_table, vdd, names, stop_s, skip_s=PROBE_SKIP_S):
    """Ring frequency and vtune drift of the probe run between skip_s and stop_s.

    Give the divider's first edge as stop_s, because the detector sets dn on that edge
    with no reference to end it and vtune falls from there. The start at skip_s leaves
    out the ring's start from its kick.
    """
    waves = measure.load_table(probe_table)
    time = waves["time"]
    ring_edges = measure.crossings(time, waves[names[3]], 0.5 * vdd, "rise")
    ring_edges = ring_edges[(ring_edges > skip_s) & (ring_edges < stop_s)]
    if ring_edges.size < PROBE_PERIODS + 1:
        raise RuntimeError(f"the ring gave {ring_edges.size} edges from {skip_s * 1e9:.0f} to "
                           f"{stop_s * 1e9:.1f} ns in the probe run")
    frequency = (ring_edges.size - 1) / float(ring_edges[-1] - ring_edges[0])
    vtune = waves[names[2]][(time > skip_s) & (time < stop_s)]
    return frequency, float(vtune.max() - vtune.min())


def accepted_steps(log_text):
    """Accepted time steps that ngspice's rusage printed in a loop deck's log."""
    return int(spice.measured(log_text, "Accepted timepoints"))


def run_probe(folder, setting, swaps, max_step_s, header, netlist=None, assembly=False, reltol=None, tag="loop"):
    """Run the loop deck with the reference held low, and place the first reference edge on the divider's first edge.

    Returns the reference and divider edges, the ring's mean frequency from PROBE_SKIP_S to
    the divider's edge, vtune's movement over that span, the probe's table and its CPU time.
    """
    os.makedirs(folder, exist_ok=True)
    names = ASSEMBLY_NAMES if assembly else LOOP_NAMES
    vdd = setting["vdd"]
    probe_stop = PROBE_RING_PERIODS / (setting["ratio"] * parameters.REFERENCE_HZ)

    # Find the divider's first edge with the reference held low
    probe_deck = os.path.join(folder, f"{tag}_probe.spice")
    probe_table = deck.loop_deck(probe_deck, setting, swaps, 0.0, probe_stop, max_step_s, probe=True,
                                 assembly=assembly, header=header, netlist=netlist, reltol=reltol)
    with spice.CpuMeter() as meter:
        spice.run(probe_deck)
    probe_cpu = meter.seconds
    reference_edge, divider_edge = first_reference_edge(probe_table, vdd, names)
    progress(f"{tag}: divider's first edge at {divider_edge * 1e9:.3f} ns, reference at {reference_edge * 1e9:.3f} ns")
    free_running, drift = probe_frequency(probe_table, vdd, names, divider_edge)
    progress(f"{tag}: probe ring averaged {free_running / 1e6:.3f} MHz from {PROBE_SKIP_S * 1e9:.0f} ns to the "
             f"divider's first edge, vtune within {drift * 1e3:.2f} mV of its preset {setting['vlock']:.4f} V")
    return {
        "reference_edge_s": reference_edge,
        "divider_edge_s": divider_edge,
        "free_running_hz": free_running,
        "probe_drift_v": drift,
        "probe_table": probe_table,
        "probe_cpu_s": probe_cpu,
    }


def loop_stop(reference_edge_s, cycles):
    """End of a loop run a quarter period after the reference edge that ends the last of cycles."""
    return reference_edge_s + (cycles + LOOP_TAIL_PERIODS) * parameters.reference_period()


def run_loop(folder, setting, swaps, stop_s, max_step_s, header, netlist=None, assembly=False,
             reltol=None, tag="loop", cycles=None):
    """Probe for the divider's first edge, then run the loop from a 2 ns phase error.

    With cycles given, the run stops a quarter period after the reference edge that ends the
    last of those cycles, and stop_s is not used.
    """
    probe = run_probe(folder, setting, swaps, max_step_s, header, netlist, assembly, reltol, tag)
    return close_loop(folder, setting, swaps, probe, stop_s, max_step_s, header, netlist, assembly, reltol, tag,
                      cycles)


def close_loop(folder, setting, swaps, probe, stop_s, max_step_s, header, netlist=None, assembly=False,
               reltol=None, tag="loop", cycles=None):
    """Run the loop from a 2 ns phase error on the first reference edge that probe (run_probe) placed.

    cycles, where given, sets the stop as in run_loop.
    """
    names = ASSEMBLY_NAMES if assembly else LOOP_NAMES
    vdd = setting["vdd"]
    reference_edge = probe["reference_edge_s"]
    divider_edge = probe["divider_edge_s"]
    probe_cpu = probe["probe_cpu_s"]
    free_running = probe["free_running_hz"]
    if cycles is not None:
        stop_s = loop_stop(reference_edge, cycles)

    # Close the loop and time the transistor part alone
    loop_deck = os.path.join(folder, f"{tag}.spice")
    table = deck.loop_deck(loop_deck, setting, swaps, reference_edge, stop_s, max_step_s,
                           assembly=assembly, header=header, netlist=netlist, reltol=reltol)
    with spice.CpuMeter() as meter:
        log = spice.run(loop_deck)
    cpu_s = meter.seconds

    if cycles is None:
        decision = lock.judge(table, vdd, setting["ratio"], names)
    else:
        decision = lock.judge_cycles(table, vdd, setting["ratio"], names, cycles)

    # Anchor on the ring's last periods before the loop closes
    # Read them in this run alone, because up to the first reference edge it is its probe's deck
    # and the probe gave the same anchor to the last digit (CI run of e2c205c, every corner).
    hold_end = min(reference_edge, divider_edge)
    anchor = lock.frequency_before(decision["edges"]["ring"], hold_end, ANCHOR_PERIODS)
    trend = lock.anchor_trend_pct(decision["edges"]["ring"], hold_end, ANCHOR_PERIODS)
    progress(f"{tag}: anchor {anchor / 1e6:.3f} MHz over the last {ANCHOR_PERIODS} ring periods before "
             f"{hold_end * 1e9:.3f} ns in the loop run, {trend:+.3f} % from the first to the second half "
             "of those periods")
    decision.update({
        "cpu_s": cpu_s,
        "probe_cpu_s": probe_cpu,
        "steps": accepted_steps(log),
        "table": table,
        "names": names,
        "reference_edge_s": reference_edge,
        "divider_edge_s": divider_edge,
        "hold_end_s": hold_end,
        "free_running_hz": free_running,
        "anchor_hz": anchor,
        "anchor_trend_pct": trend,
        "stop_s": stop_s,
    })
    return decision


def run_held(folder, setting, swaps, reference_edge, stop_s, max_step_s, header, netlist=None, assembly=False,
             reltol=None, tag="loop_held"):
    """The loop deck with vtune held at its preset, from the same operating point and reference.

    Returns the ring's and the reference's rising edges, the waveforms, the accepted steps and
    the CPU time.
    """
    names = ASSEMBLY_NAMES if assembly else LOOP_NAMES
    path = os.path.join(folder, f"{tag}.spice")
    table = deck.loop_deck(path, setting, swaps, reference_edge, stop_s, max_step_s, assembly=assembly,
                           header=header, netlist=netlist, reltol=reltol, hold_vtune=True)
    with spice.CpuMeter() as meter:
        log = spice.run(path)
    cpu_s = meter.seconds
    waves, found = lock.edges(table, setting["vdd"], names)
    vtune = waves[names[2]]
    return {
        "ring": found["ring"],
        "ref": found["ref"],
        "waves": waves,
        "names": names,
        "table": table,
        "vtune_span_v": float(vtune.max() - vtune.min()),
        "steps": accepted_steps(log),
        "cpu_s": cpu_s,
    }


def run_oscillator(folder, setting, reference_edge, stop_s, max_step_s, header, netlist, reltol=None,
                   tag="loop_oscillator"):
    """The whole PLL's oscillator path alone with vtune held at its preset, from the loop deck's operating point.

    The deck (model.deck.oscillator_deck) keeps the cells that load the ring and the wire loads
    on their nets, and the loop deck's inputs, reference and initial ring state. Returns the
    ring's and the reference's rising edges, vtune's span, the accepted steps and the CPU time.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{tag}.spice")
    table = deck.oscillator_deck(path, setting, reference_edge, stop_s, max_step_s, header, netlist, reltol=reltol)
    with spice.CpuMeter() as meter:
        log = spice.run(path)
    cpu_s = meter.seconds

    # Read the ring and the reference at mid-supply
    waves = measure.load_table(table)
    missing = [name for name in OSCILLATOR_NAMES if name not in waves]
    if missing:
        raise RuntimeError(f"{table} lacks {' '.join(missing)}")
    reference_name, vtune_name, ring_name = OSCILLATOR_NAMES
    found = {name: measure.crossings(waves["time"], waves[column], 0.5 * setting["vdd"], "rise")
             for name, column in (("ref", reference_name), ("ring", ring_name))}
    vtune = waves[vtune_name]
    return {
        "ring": found["ring"],
        "ref": found["ref"],
        "table": table,
        "vtune_span_v": float(vtune.max() - vtune.min()),
        "steps": accepted_steps(log),
        "cpu_s": cpu_s,
    }


def choose_setting(folder, header, netlist, vdd, ratio):
    """Band predicted nearest N fref, its nine-point tuning curve, the pump code of its centre and the lock voltage.

    The shared band choice predicts the band from the centres of bands 0 and 15 and
    measures the nine-point curve of that band alone, which the settling run's fit needs.
    Where that curve does not reach N fref, the next band on its side is measured too.
    """
    from model import tuning

    setting = tuning.choose_band(folder, header, vdd, ratio, netlist=netlist, candidates=1)
    setting["curve"] = setting["curves"][setting["band"]]
    return setting


def shifted_curve(curve, preset_v, anchor_hz):
    """Tuning curve moved along vtune so that it gives anchor_hz at preset_v.

    The tuning run and the whole PLL differ by a few millivolts of lock voltage, which
    turns the 2 ns start into a phase step with a frequency step on top. The model sees
    the same frequency step only where its curve passes through the frequency that the
    whole PLL's ring runs at when its hold at the preset ends and the loop closes.
    """
    voltages, frequencies = (numpy.asarray(values, dtype=float) for values in curve)
    if not frequencies[0] <= anchor_hz <= frequencies[-1]:
        raise RuntimeError(f"the ring ran at {anchor_hz / 1e6:.1f} MHz at its preset, "
                           "outside its own band's measured curve")
    offset = preset_v - float(numpy.interp(anchor_hz, frequencies, voltages))
    return voltages + offset, frequencies.copy(), offset


def curve_offset_pct(curve, preset_v, anchor_hz):
    """Anchor frequency against the tuning curve's frequency at the preset, in percent."""
    voltages, frequencies = (numpy.asarray(values, dtype=float) for values in curve)
    if voltages.size < 2 or numpy.any(numpy.diff(voltages) <= 0):
        raise ValueError("the curve needs rising vtune points")
    if not voltages[0] <= preset_v <= voltages[-1]:
        raise ValueError(f"preset {preset_v:.4f} V lies outside the curve")
    if not (math.isfinite(anchor_hz) and anchor_hz > 0):
        raise ValueError(f"anchor {anchor_hz!r} is not a frequency")
    expected = float(numpy.interp(preset_v, voltages, frequencies))
    return 100 * (anchor_hz - expected) / expected


def model_fits(folder, header, netlist, setting, anchor_hz, measured=None):
    """Behavioural fits at the corner for the band and pump code in use, the curve through the anchor.

    measured, where given, holds the runs that read neither the anchor nor the curve, made
    beforehand by measure_blocks and measure_pump, so only the divider's ramp runs here.
    """
    from model import behavioural, fits as block_fits

    vdd = setting["vdd"]
    band = setting["band"]
    voltages, frequencies, offset = shifted_curve(setting["curve"], setting["vlock"], anchor_hz)
    offset_pct = curve_offset_pct(setting["curve"], setting["vlock"], anchor_hz)
    progress(f"model: band {band} curve moved by {offset * 1e3:+.2f} mV to run at the anchor "
             f"{anchor_hz / 1e6:.3f} MHz at the preset, {offset_pct:+.3f} % from the measured curve")

    # Measure the pump at its code, the detector, the divider's delay and the filter
    if measured is None:
        measured = dict(measure_blocks(folder, header, netlist, vdd))
        measured["currents"] = measure_pump(folder, header, netlist, setting)
    currents = measured["currents"]
    detector = measured["detector"]

    # Give every band the curve of the band in use, because the deck holds a curve for
    # each band code and only the code in use is ever evaluated
    fits = {
        "source": "measured",
        "vdd": vdd,
        "curves": {code: (voltages.copy(), frequencies.copy()) for code in range(behavioural.BANDS)},
        "currents": {(int(code), float(vtune)): (float(up), float(down))
                     for (code, vtune), (up, down) in currents.items()},
        "detector": {key: float(detector[key]) for key in
                     ("reset_s", "ref_to_up_s", "fb_to_dn_s", "near_window_s")},
        "curve_offset_v": offset,
        "curve_offset_pct": offset_pct,
        "curve": (voltages.copy(), frequencies.copy()),
    }

    # Count the divider up to past the band's top, which the anchor moves
    top = block_fits.RAMP_TOP_SHARE * float(behavioural.extended_curve(fits, band)[1].max())
    fmax, reached_top = block_fits.run_divider_ramp(folder, header, netlist, vdd, top)
    fits["divider"] = block_fits.divider_result(measured["divider_delay_s"], fmax, reached_top)

    # Load the filter with the pump and the V-to-I
    fits["filter"], fits["loads"] = measured["filter"]
    return fits


def block_runs(folder, header, netlist, vdd):
    """(key, name, function, arguments) of each model fit that reads neither the band nor the anchor.

    The detector narrows its window in 16 cycles (model.fits.measure_detector), which gave the
    loop bench the same figures as the 24 cycles of cindel.pump.measure_detector at tt.
    """
    from model import fits as block_fits

    arguments = (folder, header, netlist, vdd)
    return [
        ("detector", "detector timing", block_fits.measure_detector, arguments),
        ("divider_delay_s", "divider delay", block_fits.run_divider_delay, arguments),
        ("filter", "filter values", block_fits.measure_filter, arguments),
    ]


def measure_blocks(folder, header, netlist, vdd):
    """The runs of block_runs one after another, {key: result}."""
    return {key: function(*arguments) for key, _, function, arguments in block_runs(folder, header, netlist, vdd)}


def measure_pump(folder, header, netlist, setting):
    """Pump currents at the code in use over the nine control voltages."""
    from cindel import pump, tuning

    control = [float(value) for value in tuning.control_voltages(setting["vdd"])]
    return pump.measure_currents(folder, header, netlist, setting["vdd"], [setting["icp"]], control)


def run_model(folder, fits, setting, offset_s, stop_s, header, netlist, tag="loop_model"):
    """Behavioural loop from the preset with its first feedback edge offset_s after the reference."""
    from model import behavioural

    loop = behavioural.Loop("pll", ratio=setting["ratio"], band=setting["band"], icp=setting["icp"],
                            vtune=setting["vlock"])
    loop.reference = behavioural.locked_reference(fits, loop, stop_s, offset_s=offset_s)
    path = os.path.join(folder, f"{tag}.spice")
    table = behavioural.write_deck(path, fits, [loop], stop_s, behavioural.MAX_STEP_S, header, netlist)
    with spice.CpuMeter() as meter:
        log = spice.run(path)
    cpu_s = meter.seconds

    # Judge lock on the model's own probes
    probes = behavioural.loop_probes(loop)
    names = (probes["ref"], probes["fb"], probes["vtune"], probes["out_p"])
    decision = lock.judge(table, setting["vdd"], setting["ratio"], names)
    decision.update({"cpu_s": cpu_s, "table": table, "names": names,
                     "steps": int(spice.measured(log, "accepted_steps"))})
    return decision


def model_setting(ratio, vdd, centre_hz):
    """Band-free setting of the behavioural oscillator centred at centre_hz."""
    return {
        "ratio": ratio,
        "vdd": vdd,
        "band": 0,
        "fc_hz": centre_hz,
        "icp": parameters.pump_code(ratio, centre_hz),
        "vlock": parameters.lock_voltage(ratio, centre_hz, 0.5 * vdd),
    }


def main():
    parser = argparse.ArgumentParser(description="Close the Cindel loop model and report its settle time")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="model header that sets .temp and .param vdd")
    parser.add_argument("--swap", default="", help="blocks as transistors: pump, vco, divider")
    parser.add_argument("--ratio", type=int, default=parameters.RATIO)
    parser.add_argument("--centre-mhz", type=float, default=None,
                        help="behavioural band centre, N fref when not given")
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--step-ps", type=float, default=20.0)
    parser.add_argument("--reltol", type=float, default=None, help="relaxed reltol for long transistor runs")
    parser.add_argument("--dir", default=os.path.join(tempfile.gettempdir(), "cindel_model"))
    parser.add_argument("--csv", default=None, help="write time, vtune and phase error here")
    arguments = parser.parse_args()

    if not arguments.header:
        parser.error("give --header or set SIGNOFF_HEADER")
    swaps = [item for item in arguments.swap.split(",") if item]
    unknown = [item for item in swaps if item not in deck.SWAPS]
    if unknown:
        parser.error(f"unknown swap {' '.join(unknown)}")
    vdd = header_supply(arguments.header)

    # Choose the band and pump code
    if "vco" in swaps:
        from model import tuning
        setting = tuning.choose_band(arguments.dir, arguments.header, vdd, arguments.ratio)
    else:
        centre = arguments.centre_mhz * 1e6 if arguments.centre_mhz else arguments.ratio * parameters.REFERENCE_HZ
        setting = model_setting(arguments.ratio, vdd, centre)
    progress(f"band {setting['band']}, fc {setting['fc_hz'] / 1e6:.1f} MHz, ICP code {setting['icp']}, "
             f"lock voltage {setting['vlock']:.3f} V")

    # Measure the pins that a behavioural pump or oscillator leaves off the filter
    if set(swaps) != set(deck.SWAPS):
        from model import fits as block_fits
        os.makedirs(arguments.dir, exist_ok=True)
        _, setting["loads"] = block_fits.measure_filter(arguments.dir, arguments.header, None, vdd)

    # Close the loop
    tag = "loop_" + ("_".join(swaps) if swaps else "model")
    decision = run_loop(arguments.dir, setting, swaps, arguments.stop_us * 1e-6, arguments.step_ps * 1e-12,
                        arguments.header, reltol=arguments.reltol, tag=tag)
    if arguments.csv:
        lock.write_lock_table(arguments.csv, decision, decision["names"][2])

    settle = decision["settle_s"]
    print(f"locked = {int(decision['locked'])}")
    print(f"settle_us = {settle * 1e6:.3f}" if math.isfinite(settle) else "settle_us = nan")
    print(f"worst_error_ps = {decision['worst_error_s'] * 1e12:.1f}")
    print(f"cpu_s = {decision['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
