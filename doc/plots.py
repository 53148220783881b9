"""Datasheet plots"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cindel import measure  # noqa: E402


def read_columns(path):
    """Columns of a CSV file by header name."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def read_transistor_cycles(path):
    """Time from the first reference edge and phase error of each transistor cycle in the loop bench's agreement table."""
    columns = read_columns(path)
    missing = [name for name in ("cycle", "time_s", "transistor_error_s") if name not in columns]
    if missing:
        raise ValueError(f"{path} has no column {' '.join(missing)}")
    times = columns["time_s"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path} holds cycle times that do not rise")
    return [time - times[0] for time in times], columns["transistor_error_s"]


def lock_plot(source, target, cycles_source):
    """Phase error and vtune of the model's settling, with the transistor cycles of the same run over it.

    Both runs start from a 2 ns phase error at their first reference edge, so each is drawn
    against the time from that edge.
    """
    columns = read_columns(source)
    start = columns["time_s"][0]
    time_us = [(value - start) * 1e6 for value in columns["time_s"]]
    cycle_times, cycle_errors = read_transistor_cycles(cycles_source)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    # Phase error at the detector, model and transistors
    upper.plot(time_us, [value * 1e9 for value in columns["phase_error_s"]], ".-", markersize=3,
               label="model, block fits at tt")
    upper.plot([value * 1e6 for value in cycle_times], [value * 1e9 for value in cycle_errors], "o",
               markersize=4, markerfacecolor="none", color="tab:red",
               label="transistors, PLL schematic with the drawn\nring, prescaler and retimer extracted")
    upper.axhspan(-0.25, 0.25, color="tab:green", alpha=0.2, label="±250 ps")
    upper.set_ylabel("phase error (ns)")
    upper.legend(loc="upper right", fontsize=7)
    upper.grid(True, alpha=0.3)

    # Control voltage of the model
    lower.plot(time_us, columns["vtune_v"], ".-", markersize=3, color="tab:orange")
    lower.set_ylabel("vtune, model (V)")
    lower.set_xlabel("time from the first reference edge (µs)")
    lower.grid(True, alpha=0.3)

    figure.suptitle("Loop at tt, N = 28, from a 2 ns phase error (one loop bench run at tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def band_points(path, least):
    """{band: (voltages, frequencies in MHz)} in rising vtune from a tuning table, least points a band."""
    columns = read_columns(path)
    points = {}
    for code, vtune, frequency in zip(columns["band"], columns["vtune_v"], columns["frequency_mhz"]):
        points.setdefault(int(code), []).append((vtune, frequency))
    for band, pairs in points.items():
        if len(pairs) < least:
            raise ValueError(f"{path} holds {len(pairs)} points of band {band}, {least} needed")
        pairs.sort()
    return {band: ([pair[0] for pair in pairs], [pair[1] for pair in pairs]) for band, pairs in sorted(points.items())}


def tuning_plot(vco_source, model_source, target):
    """Frequency of every band against vtune: the model's measured curves and the vco bench's points."""
    points = band_points(vco_source, 3)
    curves = band_points(model_source, 9)
    unknown = sorted(set(curves) - set(points))
    if unknown:
        raise ValueError(f"{model_source} holds bands {unknown} that {vco_source} lacks")
    figure, axes = pyplot.subplots(figsize=(6, 4.5), dpi=100)
    colours = pyplot.get_cmap("tab20")

    # Draw each band's nine-point curve where the model measured one, and the vco bench's points on it
    for index, (band, (voltages, frequencies)) in enumerate(points.items()):
        colour = colours(index % 20)
        if band in curves:
            axes.plot(*curves[band], "-", color=colour, linewidth=1.0)
        axes.plot(voltages, frequencies, "o", color=colour, markersize=3, label=str(band))

    axes.axhspan(560, 1120, color="tab:green", alpha=0.1)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning by band at tt, extracted ring loaded by both buffers\n"
                   "points: vco bench, each level from rest\n"
                   "lines: model bench's fits, nine levels of each band whose window holds a ratio", fontsize=8)
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def coldstart_plot(source, target):
    """Band code, vtune and lock of a model cold start against time."""
    waves = measure.load_table(source)
    time_us = waves["time"] * 1e6
    names = [name for name in waves if name != "time"]
    vdd = max(float(waves[name].max()) for name in names if name.startswith("v(band"))
    band = sum((waves[f"v(band{bit})"] > 0.5 * vdd).astype(int) << bit for bit in range(4))
    vtune = next(waves[name] for name in names if name.endswith("vtune)"))
    figure, (upper, middle, lower) = pyplot.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)

    # Band steps of the search
    upper.step(time_us, band, where="post")
    upper.set_ylabel("band")
    upper.invert_yaxis()
    upper.grid(True, alpha=0.3)

    # Control voltage
    middle.plot(time_us, vtune, color="tab:orange", linewidth=0.8)
    middle.set_ylabel("vtune (V)")
    middle.grid(True, alpha=0.3)

    # Preset and lock flags
    lower.plot(time_us, waves["v(preset)"] / vdd, label="preset")
    lower.plot(time_us, waves["v(lock)"] / vdd, label="lock")
    lower.set_ylabel("flag")
    lower.set_xlabel("time (µs)")
    lower.legend(loc="center right", fontsize=7)
    lower.grid(True, alpha=0.3)

    figure.suptitle("Cold start at tt, N = 28, control logic in d_cosim (model on block fits at tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def noise_plot(source, target):
    """Phase noise of each source and their sum against offset, from the noise bench's CSV."""
    columns = read_columns(source)
    offsets = columns["offset_hz"]
    labels = {
        "total_dbc": "total",
        "ring_free_dbc": "ring, free-running",
        "ring_dbc": "ring, in loop",
        "vtoi_dbc": "V-to-I and bias, in loop",
        "pump_dbc": "pump",
        "filter_dbc": "filter resistors",
    }
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)

    # Draw the sum wide and grey under one curve a source
    for name, label in labels.items():
        if name not in columns:
            raise ValueError(f"{source} has no column {name}")
        style = {"linewidth": 4.0, "color": "0.75"} if name == "total_dbc" else {"linewidth": 1.2}
        if name == "ring_free_dbc":
            style["linestyle"] = "--"
        axes.semilogx(offsets, columns[name], label=label, **style)

    axes.set_xlabel("offset from 1.12 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at ss by source, estimate from ISF and device noise (extracted ring)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def main(arguments):
    plots = {"lock": lock_plot, "tuning": tuning_plot, "coldstart": coldstart_plot, "noise": noise_plot}
    sources = {"lock": 2, "tuning": 2}
    if not arguments or arguments[0] not in plots or len(arguments) != 2 + sources.get(arguments[0], 1):
        print("usage: plots.py coldstart|noise SOURCE TARGET.png\n"
              "       plots.py lock LOCK_TABLE AGREEMENT_TABLE TARGET.png\n"
              "       plots.py tuning VCO_TABLE MODEL_TABLE TARGET.png", file=sys.stderr)
        return 2

    # Give the lock plot its model table, its transistor cycles and its target
    if arguments[0] == "lock":
        lock_plot(arguments[1], arguments[3], arguments[2])
    else:
        plots[arguments[0]](*arguments[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
