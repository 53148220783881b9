"""Cindel supply power bench"""

import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import measure, spice  # noqa: E402
from model import deck, parameters, tuning  # noqa: E402

TARGET_HZ = parameters.RATIO * parameters.REFERENCE_HZ

# Reference periods from the first reference edge to the power window, and in the window
SETTLE_PERIODS = 1
WINDOW_PERIODS = 2
STEPS_PER_RING_PERIOD = 50
FREQUENCY_TOLERANCE = 0.03

# Refine the lock voltage twice, and stop where a point lands within 10 ppm of N fref
REFINE_STEPS = 2
REFINE_TOLERANCE = 1e-5

# Solve the probe and the power deck with KLU, about a fifth faster than the default solver
SOLVER = " klu"
# Stop the probe at the divider's first rise only after 10 ns, since fb starts high and
# falls at 2.4 ns at tt. A rise before then stays in the table, which the stop only shortens.
# The stop's time condition sets a breakpoint at 10 ns, which moved the edge by 0.15 ps at tt.
PROBE_GUARD_S = 10e-9


def progress(text):
    print(text, file=sys.stderr, flush=True)


def lock_point(folder, header, netlist, vdd):
    """Band that the logic's search settles on for N, its centre, and the vtune that puts the loaded ring at N fref.

    The band comes from the choice that the loop and noise benches share, the logic's window
    test and nearest centre. A step along the band's curve and a step along the chord of the
    two refined points then refine the voltage.
    """
    setting = tuning.choose_band(folder, header, vdd, parameters.RATIO, netlist=netlist, candidates=1)
    band, centre, vtune = setting["band"], setting["fc_hz"], setting["vlock"]
    progress(f"band {band}, centre {centre / 1e6:.1f} MHz, first guess {vtune:.4f} V")

    # Refine the voltage, first along the band's curve and then along the chord of the two refined points
    voltages, frequencies = (numpy.asarray(values, dtype=float) for values in setting["curves"][band])
    curve = (band, list(voltages), list(frequencies))
    slope = float(numpy.interp(vtune, voltages, numpy.gradient(frequencies, voltages)))
    refined = []
    for step in range(REFINE_STEPS):
        frequency = float(tuning.measure_points(folder, f"power_refine{step}", header, [netlist],
                                                [(band, vtune)], vdd, curve)[0])
        progress(f"refine {step}: {vtune:.4f} V gives {frequency / 1e6:.1f} MHz")
        if abs(frequency / TARGET_HZ - 1) < REFINE_TOLERANCE:
            break
        refined.append((vtune, frequency))
        if len(refined) > 1:
            (v0, f0), (v1, f1) = refined[-2:]
            slope = (f1 - f0) / (v1 - v0)
        vtune += (TARGET_HZ - frequency) / slope
    return band, centre, vtune


def probe_text(text, vdd):
    """Probe deck solved as the power deck and stopped at the divider's first edge.

    The divider leaves its power-up state on a knife edge that another solver's operating
    point can move by a prescaler period, so the probe solves with the power deck's solver.
    The transient stops at the first step past the edge's mid-swing, so the table still
    holds the two steps around the crossing.
    """
    option = ".option method=trap"
    lines = text.split("\n")
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if text.count(option) != 1 or len(transients) != 1:
        raise ValueError("the probe deck needs one trap option line and one transient")
    lines.insert(transients[0], f"stop when time gt {PROBE_GUARD_S:g} when v(fb) gt {0.5 * vdd:.6f}")
    return "\n".join(lines).replace(option, option + SOLVER, 1)


def divider_first_edge(folder, setting):
    """Divider's first edge with the reference held low, so the run can start without phase error."""
    env = spice.signoff_env()
    max_step = 1.0 / (STEPS_PER_RING_PERIOD * TARGET_HZ)
    path = os.path.join(folder, "power_probe.spice")
    table = deck.loop_deck(path, setting, list(deck.SWAPS), 0.0, 1.5 * parameters.reference_period(), max_step,
                           probe=True, assembly=True, header=env["header"], netlist=env["netlist"])

    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(probe_text(text, setting["vdd"]))
    spice.run(path, pauses=1)
    waves = measure.load_table(table)
    edges = measure.crossings(waves["time"], waves["v(fb)"], 0.5 * setting["vdd"], "rise")
    if edges.size == 0:
        raise RuntimeError("the divider gave no edge in the probe run")
    return float(edges[0])


def power_window(reference_edge):
    """Start and end of the power window, whole reference periods after the first reference edge."""
    period = parameters.reference_period()
    start = reference_edge + SETTLE_PERIODS * period
    return start, start + WINDOW_PERIODS * period


def power_deck(path, setting, reference_edge):
    """Whole PLL with the filter preset at the lock voltage, supply current saved."""
    table = os.path.splitext(path)[0] + ".txt"
    env = spice.signoff_env()
    max_step = 1.0 / (STEPS_PER_RING_PERIOD * TARGET_HZ)
    stop = power_window(reference_edge)[1]
    lines = [
        f"* Cindel power at N = {setting['ratio']}, band {setting['band']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {deck.ASSEMBLY}",
        "",
    ]
    lines += deck.assembly_netlist(setting, deck.reference_source(reference_edge))
    lines += [""] + deck.preset_lines(setting, list(deck.SWAPS), assembly=True)
    lines += spice.transient_control("i(vsupply) v(clk_out)", max_step, stop, table, SOLVER)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def average_power(time, current, vdd, start):
    """Mean supply power from start to the end of the run."""
    keep = time >= start
    if numpy.count_nonzero(keep) < 2:
        raise RuntimeError("the power window holds fewer than two points")
    energy = numpy.trapezoid(-current[keep], time[keep]) * vdd
    return energy / (time[keep][-1] - time[keep][0])


def main():
    env = spice.signoff_env()
    folder, vdd = env["dir"], env["vdd"]
    progress(f"power bench at {env['corner']}, vdd {vdd:g} V, N = {parameters.RATIO}")

    # Find the lock point
    band, centre, vtune = lock_point(folder, env["header"], env["netlist"], vdd)
    progress(f"lock point search took {spice.children_cpu():.0f} CPU-s")
    setting = {
        "ratio": parameters.RATIO,
        "vdd": vdd,
        "band": band,
        "fc_hz": centre,
        "icp": parameters.pump_code(parameters.RATIO, centre),
        "vlock": vtune,
    }

    # Run the whole PLL near lock, reference aligned to the divider
    reference_edge = divider_first_edge(folder, setting)
    progress(f"divider's first edge at {reference_edge * 1e9:.3f} ns")
    path = os.path.join(folder, "power.spice")
    table = power_deck(path, setting, reference_edge)
    start = spice.children_cpu()
    spice.run(path)
    waves = measure.load_table(table)
    time = waves["time"]
    progress(f"power deck took {spice.children_cpu() - start:.0f} CPU-s over {time.size - 1} accepted steps")
    window_start = power_window(reference_edge)[0]
    edges = measure.crossings(time, waves["v(clk_out)"], 0.5 * vdd, "rise")
    edges = edges[edges >= window_start]
    frequency = 1.0 / float(numpy.mean(measure.periods(edges)))
    progress(f"clk_out at {frequency / 1e6:.1f} MHz over the power window")
    if abs(frequency / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise RuntimeError(f"clk_out ran at {frequency / 1e6:.1f} MHz, not near {TARGET_HZ / 1e6:.0f} MHz")

    # Report from the schematic run
    power = average_power(time, waves["i(vsupply)"], vdd, window_start)
    progress(f"simulations took {spice.children_cpu():.0f} CPU-s")
    print(f"total_mw = {power * 1e3:.3f}")
    print(f"clk_out_mhz = {frequency / 1e6:.1f}")
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
