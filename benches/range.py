"""Drawn ring's range"""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import spice, tuning  # noqa: E402

# Band 0, the fastest, at the top of the control range
BAND = 0


def progress(text):
    print(text, file=sys.stderr, flush=True)


def parse_arguments(argv):
    """Options of the bench: --schematic simulates circuits/ring.spice in place of signoff's ring."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic ring, circuits/ring.spice")
    return parser.parse_args(argv)


def top_level(vdd):
    """vtune at the top of the control range."""
    if not vdd > tuning.RANGE_EDGE_V:
        raise ValueError(f"supply {vdd} V leaves no control range")
    return vdd - tuning.RANGE_EDGE_V


def range_figure(curves):
    """The line fmax_mhz = ... from measure_curves' result for band 0 at one level."""
    if set(curves) != {BAND}:
        raise ValueError(f"expected band {BAND} alone, got bands {sorted(curves)}")
    voltages, values = curves[BAND]
    if len(values) != 1 or len(voltages) != 1:
        raise ValueError(f"expected one level, got {len(values)}")
    frequency = float(values[0])
    if not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"band {BAND} gave no frequency: {frequency}")
    return f"fmax_mhz = {frequency / 1e6:.2f}"


def main(argv=None):
    arguments = parse_arguments(argv)
    settings = spice.signoff_env()
    vdd = settings["vdd"]
    netlist = os.path.join(ROOT, "circuits", "ring.spice") if arguments.schematic else settings["netlist"]
    source = "schematic" if arguments.schematic else "signoff netlist"
    progress(f"range at {settings['corner']}: {vdd:.2f} V, {settings['temp']:g} C, {source}")

    # Measure band 0 at the top of the range from rest, as the vco bench measures its ends
    vtune = top_level(vdd)
    curves = tuning.measure_curves(settings["dir"], settings["header"], netlist, vdd, [BAND], tag="range",
                                   voltages=[vtune], from_rest=True)
    progress(f"band {BAND} at {vtune:.3f} V measured")
    print(range_figure(curves))


if __name__ == "__main__":
    main()
