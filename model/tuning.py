"""Oscillator tuning at one corner"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from cindel import measure, spice
from model import deck, parameters

BANDS = 16
RUN_S = 30e-9
SKIP_S = 10e-9
STEP_S = 15e-12
RANGE_EDGE_V = 0.45


def progress(text):
    print(text, file=sys.stderr, flush=True)


def tuning_deck(path, header, includes, points, vdd):
    """One deck with a ring copy for each (band, vtune) point, all on one bias."""
    table = os.path.splitext(path)[0] + ".txt"
    lines = ["* Cindel ring tuning", f".include {header}"]
    lines += [f".include {item}" for item in includes]

    # Build the loaded oscillator
    lines += [
        "",
        "* oscillator with its loads",
        ".subckt tuning_cell vdd vss vtune vmid ibias_n band3 band2 band1 band0 out_p out_n",
        "xvtoi vdd vss vtune vmid ibias_n vbp vbn vtoi",
        "xring vdd vss vbp vbn band3 band2 band1 band0 out_p out_n ring",
        "xdivbuf vdd vss out_p out_n ck divbuf",
        "xclkbuf vdd vss out_p out_n clk_out clkbuf",
        f"cclock_tree clk_out vss {deck.CLOCK_TREE_F:g}",
        "* wires as in the whole PLL",
    ] + [f"cw_{net} {net} vss {value}" for net, value in deck.OSCILLATOR_WIRES] + [
        ".ends tuning_cell",
        "",
        "* supply and bias",
        "vsupply vdd 0 {vdd}",
    ]
    lines += deck.static_input("en", "{vdd}")
    lines += ["xbias vdd 0 en vmid ibias_n ibias_p iref_cp bias", ""]

    # Add one copy a point
    probes = []
    kicks = []
    for index, (band, vtune) in enumerate(points):
        level = ["{vdd}" if bit else "0" for bit in parameters.bits(band, 4)]
        lines += [
            f"* band {band} at {vtune:.3f} V",
            f"vtune{index} tune{index}_source 0 {vtune:.4f}",
            f"rtune{index} tune{index}_source tune{index} 1k",
        ]
        for bit, value in zip((3, 2, 1, 0), level):
            lines += [f"vband{index}_{bit} band{index}_{bit} 0 {value}"]
        lines += [
            f"xcell{index} vdd 0 tune{index} vmid ibias_n band{index}_3 band{index}_2 band{index}_1 "
            f"band{index}_0 out{index}_p out{index}_n tuning_cell",
        ]
        probes.append(f"v(out{index}_p)")
        kicks.append(f"v(out{index}_p)={vdd:g} v(out{index}_n)=0")

    # Break the ring's symmetry at the start
    lines += ["", ".ic " + " ".join(kicks)]
    lines += spice.transient_control(" ".join(probes), STEP_S, RUN_S, table)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table, probes


def measure_points(folder, tag, header, includes, points, vdd):
    """Frequency of each (band, vtune) point from its last ring periods."""
    path = os.path.join(folder, f"{tag}.spice")
    table, probes = tuning_deck(path, header, includes, points, vdd)
    spice.run(path)
    waves = measure.load_table(table)
    time = waves["time"]
    frequencies = []
    for probe in probes:
        edges = measure.crossings(time, waves[probe], 0.5 * vdd, "rise")
        edges = edges[edges > SKIP_S]
        if edges.size < 4:
            raise RuntimeError(f"{probe} in {tag} holds fewer than four edges after start-up")
        frequencies.append(1.0 / float(numpy.median(measure.periods(edges))))
    return numpy.array(frequencies)


def pick_band(curves, target, vdd):
    """Band whose lock voltage for target sits deepest inside the control range, and that voltage.

    curves maps a band to its (vtune, frequency) points in rising vtune.
    """
    best = None
    for band, (voltages, values) in sorted(curves.items()):
        voltages = numpy.asarray(voltages, dtype=float)
        values = numpy.asarray(values, dtype=float)
        if numpy.any(numpy.diff(values) <= 0) or not values[0] <= target <= values[-1]:
            continue
        lock = float(numpy.interp(target, values, voltages))
        margin = min(lock - RANGE_EDGE_V, vdd - RANGE_EDGE_V - lock)
        if best is None or margin > best[0]:
            best = (margin, band, lock)
    if best is None:
        raise RuntimeError(f"no measured band covers {target / 1e6:.0f} MHz")
    return best[1], best[2]


def choose_band(folder, header, vdd, ratio, netlist=None, candidates=3):
    """Pick the band whose tuning range covers N fref best, with fc, ICP and the lock voltage."""
    os.makedirs(folder, exist_ok=True)
    includes = [netlist] if netlist else [deck.circuit_path(cell) for cell in
                                           ("bias", "vtoi", "ring", "divbuf", "clkbuf")]
    target = ratio * parameters.REFERENCE_HZ
    vmid = 0.5 * vdd

    # Measure every band's centre
    centres = measure_points(folder, "tuning_centres", header, includes,
                             [(band, vmid) for band in range(BANDS)], vdd)
    for band, centre in enumerate(centres):
        progress(f"band {band:2d}: {centre / 1e6:7.1f} MHz at vmid")
    nearest = sorted(range(BANDS), key=lambda band: abs(numpy.log(centres[band] / target)))[:candidates]

    # Measure the nearest bands' curves
    tuning_voltages = [RANGE_EDGE_V, vmid - 0.2, vmid + 0.2, vdd - RANGE_EDGE_V]
    points = [(band, vtune) for band in nearest for vtune in tuning_voltages]
    frequencies = measure_points(folder, "tuning_curves", header, includes, points, vdd)

    curves = {}
    for band in nearest:
        voltages = [vmid] + tuning_voltages
        values = [centres[band]] + [frequencies[points.index((band, vtune))] for vtune in tuning_voltages]
        order = numpy.argsort(voltages)
        curves[band] = (numpy.array(voltages)[order], numpy.array(values)[order])
        text = " ".join(f"{v:.2f}V:{f / 1e6:.0f}" for v, f in zip(*curves[band]))
        progress(f"band {band:2d} curve (MHz) {text}")

    band, lock = pick_band(curves, target, vdd)
    centre = float(centres[band])
    return {
        "ratio": ratio,
        "vdd": vdd,
        "band": band,
        "fc_hz": centre,
        "icp": parameters.pump_code(ratio, centre),
        "vlock": lock,
        "curves": curves,
    }
