"""Oscillator tuning curves"""

import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from cindel import measure, spice
from benches import vco_figures

BANDS = 16
POINTS = 5
RANGE_EDGE_V = 0.45
CLOCK_TREE_F = 250e-15
DIVIDER_CLOCK_F = 40e-15
SOURCE_OHM = 100
SUPPLY_STEP_V = 0.05
TARGET_HZ = 1.12e9
MEASURED_PERIODS = 4

# Fast bands need fine steps but little time; slow bands the reverse
GROUPS = (
    {"name": "fast", "bands": range(0, 4), "step_s": 10e-12, "stop_s": 12e-9, "skip_s": 3e-9},
    {"name": "middle", "bands": range(4, 10), "step_s": 15e-12, "stop_s": 18e-9, "skip_s": 3e-9},
    {"name": "slow", "bands": range(10, 16), "step_s": 20e-12, "stop_s": 24e-9, "skip_s": 3e-9},
)


class ShortRun(RuntimeError):
    """A copy gave too few edges in its window."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def bits(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def cell_lines():
    """The oscillator as the decks see it, vtoi and ring with both buffers and their loads."""
    return [
        "* oscillator loaded by both buffers",
        ".subckt tuning_cell vdd vss vtune vmid ibias_n band3 band2 band1 band0 out_p out_n clk_out"
        " vdd_osc vdd_clock",
        "Xvco vdd_osc vss vtune vmid ibias_n band3 band2 band1 band0 out_p out_n vco",
        "Xdivbuf vdd vss out_p out_n ck divbuf",
        "Xclkbuf vdd_clock vss out_p out_n clk_out clkbuf",
        f"Cdivider_clock ck vss {DIVIDER_CLOCK_F:g} $ prescaler and retimer clock inputs",
        f"Cclock_tree clk_out vss {CLOCK_TREE_F:g}",
        "Cw_out_p out_p vss 10f $ wire from ring to both buffers",
        "Cw_out_n out_n vss 10f $ wire from ring to both buffers",
        "Cw_ck ck vss 8f $ wire from divider buffer to prescaler and retimer",
        ".ends tuning_cell",
        "",
    ]


def source_lines(name, node, level):
    """A static input through a real source impedance."""
    return [
        f"V{name} {node}_source 0 {level:.4f}",
        f"R{name} {node}_source {node} {SOURCE_OHM}",
        f"C{name} {node} 0 5f",
    ]


def write_deck(path, settings, copies, step_s, stop_s):
    """One deck of tuning cells, each copy a (band, vtune, supply); copies on one supply share a bias."""
    table = os.path.splitext(path)[0] + ".txt"
    lines = [
        "* Cindel oscillator tuning",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {os.path.join(ROOT, 'circuits', 'top', 'vco.spice')}",
        "",
    ]
    lines += cell_lines()

    # Share one bias among copies on the same supply
    supplies = sorted({supply for _, _, supply in copies})
    for index, supply in enumerate(supplies):
        lines += [
            f"* supply {supply:.3f} V",
            f"Vsupply{index} vdd{index} 0 {supply:.4f}",
            f"Vosc{index} vdd_osc{index} 0 {supply:.4f}",
            f"Vclock{index} vdd_clock{index} 0 {supply:.4f}",
        ]
        lines += source_lines(f"en{index}", f"en{index}", supply)
        lines += [f"Xbias{index} vdd{index} 0 en{index} vmid{index} ibias_n{index} ibias_p{index} iref{index} bias",
                  f"Rcharge_pump_input{index} iref{index} 0 1k", ""]

    probes = []
    kicks = []
    for index, (band, vtune, supply) in enumerate(copies):
        rail = supplies.index(supply)
        lines.append(f"* band {band} at {vtune:.3f} V")
        lines += source_lines(f"tune{index}", f"tune{index}", vtune)
        for bit, value in zip((3, 2, 1, 0), bits(band)):
            lines += source_lines(f"band{index}_{bit}", f"band{index}_{bit}", supply if value else 0.0)
        lines.append(
            f"Xcell{index} vdd{rail} 0 tune{index} vmid{rail} ibias_n{rail} band{index}_3 band{index}_2 "
            f"band{index}_1 band{index}_0 out{index}_p out{index}_n clk{index} vdd_osc{rail} vdd_clock{rail} "
            "tuning_cell")
        probes += [f"v(out{index}_p)", f"v(clk{index})"]
        kicks.append(f"v(out{index}_p)={supply:.3f} v(out{index}_n)=0")
    currents = [f"i(vosc{index}) i(vclock{index})" for index in range(len(supplies))]

    # Kick every ring out of its metastable point
    lines += ["", ".ic " + " ".join(kicks), ".option method=trap", ""]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {step_s:g} {stop_s:g} 0 {step_s:g}",
        f"wrdata {table} {' '.join(probes)} {' '.join(currents)}",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def frequencies(table, copies, skip_s, supplies):
    """Frequency of each copy from its last periods, and the mean supply currents."""
    waves = measure.load_table(table)
    time = waves["time"]
    result = []
    for index, (band, vtune, supply) in enumerate(copies):
        edges = measure.crossings(time, waves[f"v(out{index}_p)"], 0.5 * supply, "rise")
        edges = edges[edges > skip_s]
        if edges.size < MEASURED_PERIODS + 1:
            raise ShortRun(f"band {band} at {vtune:.3f} V gave {edges.size} edges after start-up")
        period = numpy.mean(measure.periods(edges[-(MEASURED_PERIODS + 1):]))
        result.append(1.0 / period)

    # Average the supply currents over whole periods of the first copy on each rail
    powers = []
    for rail, supply in enumerate(supplies):
        first = [index for index, copy in enumerate(copies) if copy[2] == supply][0]
        edges = measure.crossings(time, waves[f"v(out{first}_p)"], 0.5 * supply, "rise")
        edges = edges[edges > skip_s]
        window = (time >= edges[0]) & (time <= edges[-1])
        span = time[window][-1] - time[window][0]
        for name in (f"i(vosc{rail})", f"i(vclock{rail})"):
            current = -numpy.trapezoid(waves[name][window], time[window]) / span
            powers.append(current * supply)
    return numpy.array(result), powers


def clock_figures(table, index, supply, skip_s):
    """Duty cycle and 20 to 80 % edges of one copy's clk_out."""
    waves = measure.load_table(table)
    time = waves["time"]
    clock = waves[f"v(clk{index})"]
    keep = time > skip_s

    def crossings(share, edge):
        return measure.crossings(time[keep], clock[keep], share * supply, edge)

    duty = vco_figures.duty_cycle(crossings(0.5, "rise"), crossings(0.5, "fall"))
    rise = vco_figures.transition_times(crossings(0.2, "rise"), crossings(0.8, "rise"))
    fall = vco_figures.transition_times(crossings(0.8, "fall"), crossings(0.2, "fall"))
    return duty, rise, fall


def run_group(settings, tag, copies, group):
    """Run one deck, and run it again for twice as long while a slow copy lacks edges."""
    path = os.path.join(settings["dir"], f"{tag}.spice")
    supplies = sorted({supply for _, _, supply in copies})
    for stretch in (1, 2, 4):
        if stretch > 1:
            progress(f"{tag}: {shortfall}, running {stretch}x longer")
        table = write_deck(path, settings, copies, group["step_s"], stretch * group["stop_s"])
        spice.run(path)
        try:
            values, powers = frequencies(table, copies, group["skip_s"], supplies)
            return values, powers, table
        except ShortRun as error:
            shortfall = error
    raise RuntimeError(f"{tag}: {shortfall} after four times its window")


def main():
    settings = spice.signoff_env()
    vdd = settings["vdd"]
    voltages = numpy.linspace(RANGE_EDGE_V, vdd - RANGE_EDGE_V, POINTS)
    curves = numpy.zeros((BANDS, POINTS))
    progress(f"vco at {settings['corner']}: {vdd:.2f} V, {settings['temp']:g} C")

    # Sweep vtune, each group of bands in one deck
    for column, vtune in enumerate(voltages):
        for group in GROUPS:
            copies = [(band, float(vtune), vdd) for band in group["bands"]]
            tag = f"tuning_{group['name']}_{column}"
            values, _, _ = run_group(settings, tag, copies, group)
            for (band, _, _), value in zip(copies, values):
                curves[band, column] = value
            text = " ".join(f"{value / 1e6:.0f}" for value in values)
            progress(f"vtune {vtune:.3f} V, bands {group['bands'][0]} to {group['bands'][-1]}: {text} MHz")

    # Write the whole table for plots
    with open(os.path.join(settings["dir"], "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_mhz"])
        for band in range(BANDS):
            for column, vtune in enumerate(voltages):
                writer.writerow([band, f"{vtune:.4f}", f"{curves[band, column] / 1e6:.3f}"])

    # Check that each band tunes upward and that codes order the bands
    if numpy.any(numpy.diff(curves, axis=1) <= 0):
        raise RuntimeError("a band does not tune upward with vtune")
    if numpy.any(numpy.diff(curves[:, POINTS // 2]) >= 0):
        raise RuntimeError("band centres do not fall with the band code")

    # Range, overlap, slopes and lock voltages
    fmin = curves[:, 0].min()
    fmax = curves[:, -1].max()
    overlaps = vco_figures.band_overlaps(voltages, curves)
    slopes = vco_figures.band_slopes(voltages, curves)
    locks = vco_figures.lock_voltages(voltages, curves, TARGET_HZ)

    # Supply sensitivity and power at the target, in the band that locks nearest vmid
    centres = curves[:, POINTS // 2]
    vmid = 0.5 * vdd
    if numpy.all(numpy.isnan(locks)):
        near = int(numpy.argmin(numpy.abs(numpy.log(centres / TARGET_HZ))))
        vlock = vmid
    else:
        near = int(numpy.nanargmin(numpy.abs(locks - vmid)))
        vlock = float(locks[near])
    group = [group for group in GROUPS if near in group["bands"]][0]
    copies = [(near, vlock, vdd - SUPPLY_STEP_V), (near, vlock, vdd), (near, vlock, vdd + SUPPLY_STEP_V)]
    values, powers, table = run_group(settings, "supply", copies, {**group, "step_s": GROUPS[0]["step_s"]})
    duty, rise, fall = clock_figures(table, 1, vdd, group["skip_s"])
    kvdd = (values[2] - values[0]) / (2 * SUPPLY_STEP_V)
    progress(f"band {near} at {vlock:.3f} V: {values[1] / 1e6:.1f} MHz, supply steps {values[0] / 1e6:.1f} "
             f"and {values[2] / 1e6:.1f} MHz")

    # Drive band 0 to the rail to see the clamp
    clamp, _, _ = run_group(settings, "clamp", [(0, vdd, vdd)], GROUPS[0])
    progress(f"band 0 at {vdd:.2f} V: {clamp[0] / 1e6:.1f} MHz")

    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    print(f"overlap_min_pct = {100 * overlaps.min():.2f}")
    print(f"kvdd_mhz_per_v = {kvdd / 1e6:.2f}")
    print(f"supply_band = {near}")
    print(f"supply_band_mhz = {values[1] / 1e6:.2f}")
    print(f"supply_vtune_v = {vlock:.3f}")
    print(f"osc_power_mw = {1e3 * powers[2]:.3f}")
    print(f"clock_power_mw = {1e3 * powers[3]:.3f}")
    print(f"clock_duty_pct = {100 * duty:.2f}")
    print(f"clock_rise_ps = {1e12 * rise:.1f}")
    print(f"clock_fall_ps = {1e12 * fall:.1f}")
    print(f"clamp_b0_mhz = {clamp[0] / 1e6:.2f}")
    for band in range(BANDS):
        print(f"centre_b{band}_mhz = {centres[band] / 1e6:.2f}")
        print(f"kvco_b{band}_mhz_per_v = {slopes[band] / 1e6:.2f}")
    for band in numpy.flatnonzero(~numpy.isnan(locks)):
        print(f"lock_b{band}_v = {locks[band]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
