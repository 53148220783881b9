"""Cindel detector and pump static phase error"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import pump, spice  # noqa: E402
from model import parameters  # noqa: E402

# Lowest and highest pump codes that the logic can pick, round(22 N / count) over its window
CODES = (round(parameters.PUMP_CODE_AT_CENTRE * parameters.WINDOW_LOW),
         round(parameters.PUMP_CODE_AT_CENTRE * parameters.WINDOW_HIGH))

# Edges of the control range
RANGE_EDGE_V = 0.45

# Largest pump code that the logic uses, for the dummy node's long pulses
FOLLOW_CODE = max(CODES)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def conditions(vdd):
    """Named (code, vcp) conditions over the control range."""
    levels = {"low": RANGE_EDGE_V, "mid": 0.5 * vdd, "high": vdd - RANGE_EDGE_V}
    return {f"code{code}_{name}": (code, vcp) for code in CODES for name, vcp in levels.items()}


def main():
    env = spice.signoff_env()
    folder, vdd = env["dir"], env["vdd"]
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    progress(f"pfdcp bench at {env['corner']}, vdd {vdd:g} V, mismatch seed {seed}")

    # Find the zero-charge offset of every condition
    named = conditions(vdd)
    found = pump.zero_charge_offsets(folder, env["header"], env["netlist"], vdd, list(named.values()))
    offsets = dict(zip(named, found))

    # Report the worst with its sign, positive where fb must lag ref
    for name, offset in offsets.items():
        print(f"offset_{name}_ps = {offset * 1e12:.2f}")
    name, offset = pump.worst(offsets)
    progress(f"worst condition {name}")
    print(f"spe_ps = {offset * 1e12:.2f}")
    search_cpu = spice.children_cpu()

    # Hold long pulses at the largest code and both ends of the range
    levels = (RANGE_EDGE_V, vdd - RANGE_EDGE_V)
    distances = pump.dummy_follow(folder, env["header"], env["netlist"], vdd, FOLLOW_CODE, levels)
    print(f"dummy_follow_mv = {max(distances.values()) * 1e3:.2f}")
    follow_cpu = spice.children_cpu()
    progress(f"dummy node run took {follow_cpu - search_cpu:.1f} CPU-s")

    # Start the bias and pump from off, and time the dummy node into its band about vcp
    settles = pump.dummy_start(folder, env["header"], env["netlist"], vdd, FOLLOW_CODE, levels)
    print(f"dummy_settle_us = {max(settles.values()) * 1e6:.3f}")
    progress(f"bias wait {pump.bias_wait() * 1e6:.2f} us, start run took {spice.children_cpu() - follow_cpu:.1f} CPU-s")

    # Report the headroom of every bias stack at rest
    headroom = pump.bias_headroom(folder, env["header"], env["netlist"], vdd, FOLLOW_CODE, levels)
    device = min(headroom, key=headroom.get)
    progress(f"least bias stack headroom {headroom[device] * 1e3:.1f} mV at {device}")

    # Report the CPU time of the simulations
    progress(f"simulations took {spice.children_cpu():.1f} CPU-s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
