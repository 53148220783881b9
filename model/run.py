"""Cindel loop model run"""

import argparse
import math
import os
import re
import resource
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cindel import measure, spice
from model import deck, lock, parameters

LOOP_NAMES = ("v(ref)", "v(fb)", "v(vtune)", "v(out_p)")
ASSEMBLY_NAMES = ("v(ref)", "v(xpll.fb)", "v(xpll.vtune)", "v(xpll.out_p)")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def header_supply(header):
    """Supply voltage that a model header sets with .param vdd."""
    with open(header) as handle:
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{header} sets no .param vdd")
    return float(match.group(1))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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


def run_loop(folder, setting, swaps, stop_s, max_step_s, header, netlist=None, assembly=False,
             reltol=None, tag="loop"):
    """Probe for the divider's first edge, then run the loop from a 2 ns phase error."""
    os.makedirs(folder, exist_ok=True)
    names = ASSEMBLY_NAMES if assembly else LOOP_NAMES
    vdd = setting["vdd"]
    probe_stop = 1.5 * parameters.reference_period()

    # Find the divider's first edge with the reference held low
    probe_deck = os.path.join(folder, f"{tag}_probe.spice")
    probe_table = deck.loop_deck(probe_deck, setting, swaps, 0.0, probe_stop, max_step_s, probe=True,
                                 assembly=assembly, header=header, netlist=netlist, reltol=reltol)
    spice.run(probe_deck)
    reference_edge, divider_edge = first_reference_edge(probe_table, vdd, names)
    progress(f"{tag}: divider's first edge at {divider_edge * 1e9:.3f} ns, reference at {reference_edge * 1e9:.3f} ns")

    # Close the loop and time the transistor part alone
    loop_deck = os.path.join(folder, f"{tag}.spice")
    table = deck.loop_deck(loop_deck, setting, swaps, reference_edge, stop_s, max_step_s,
                           assembly=assembly, header=header, netlist=netlist, reltol=reltol)
    before = children_cpu()
    spice.run(loop_deck)
    cpu_s = children_cpu() - before

    decision = lock.judge(table, vdd, setting["ratio"], names)
    decision["cpu_s"] = cpu_s
    decision["table"] = table
    decision["names"] = names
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
