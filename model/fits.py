"""Block fits at the corner"""

import csv
import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
if os.path.join(ROOT, "benches") not in sys.path:
    sys.path.append(os.path.join(ROOT, "benches"))

import numpy

from cindel import measure, pool, spice
from model import behavioural, loop as linear_loop, parameters

# Pump codes that the logic can pick, round(704 N / M) over its window, 19 to 23
PUMP_CODES = range(round(parameters.PUMP_CODE_AT_CENTRE * parameters.WINDOW_LOW),
                   round(parameters.PUMP_CODE_AT_CENTRE * parameters.WINDOW_HIGH) + 1)

# Measure the curve of a band whose centre lies within this share of a window that holds a
# ratio, since its centre from the centre decks may differ a little from the curve's. The two
# differed by at most 0.084 % at tt, ss and ff (CI run of e2c205c), and 1 % had put band 12 at tt
# and band 3 at ff, which hold no ratio, among the measured curves.
CENTRE_GUARD = 0.003

# Step the curves 36 times a period of their fastest level. Against 50 steps and eleven periods,
# band 5 at tt read at most 0.18 % low, and less at its slow end, so Kvco moves by under 0.2 %
# (scratch runs on the CI run's netlists). The vco bench keeps 45 steps, because its window
# margin is under 1 % at ss. Nine-period holds left a level one edge short about every other
# band, and the rerun at twice the hold cost more than they saved, so the hold stays at ten.
FIT_STEPS_PER_PERIOD = 36
FIT_LEVEL_PERIODS = 10

# Divider runs: the delay at a fixed 1 GHz, then a ramp for the highest frequency
DIVIDER_RATIO = 14
DELAY_HZ = 1e9
DELAY_RUN_S = 60e-9
RAMP_START_HZ = 1.0e9
RAMP_RUN_S = 80e-9
RAMP_SKIP_PERIODS = 2
DIVIDER_STEP_S = 20e-12

# Ramp top, beyond the fastest that the ring reaches in any band at the V-to-I clamp
RAMP_TOP_SHARE = 1.1

# Narrow each side of the near window to 10 ps in three runs, 100, 50 and 10 ps apart, which
# takes 16 cycles where one 10 ps run after the 100 ps one took 24. A cycle's flag follows the
# last cycle's offset by up to 10 ps, so the last run keeps neighbours 10 ps apart: with a 20 ps
# run before it, its two lone cycles put the lagging side 10 ps lower at tt and ss.
DETECTOR_STEPS_S = (100e-12, 50e-12, 10e-12)

# Filter AC run, frequencies from below the zero to above the last pole
FILTER_HZ = numpy.logspace(4, 9, 26)

# Pin loads of the pump and the V-to-I, read around the loop's crossover. A load beyond
# 10 pF is no cell's pin, so it marks a garbled run.
LOAD_CELLS = ("bias", "cp", "vtoi")
LOAD_HZ = (1e5, 1e7)
LOAD_LIMIT_F = 10e-12


def progress(text):
    print(text, file=sys.stderr, flush=True)


class Stage:
    """Progress line with the CPU and wall time that the stage's own simulations took."""

    def __init__(self, name):
        self.name = name
        self.meter = spice.CpuMeter()

    def __enter__(self):
        progress(f"fits: {self.name}")
        self.start = time.monotonic()
        self.meter.__enter__()
        return self

    def __exit__(self, *exception):
        self.meter.__exit__(*exception)
        progress(f"fits: {self.name} took {self.meter.seconds:.0f} CPU-s, {time.monotonic() - self.start:.0f} s wall")
        return False


# Divider

def divider_env(folder, header, netlist, vdd):
    return {"dir": folder, "header": header, "netlist": netlist, "vdd": vdd}


def divider_delay(waves, vdd):
    """Median time from the last rising crossing of in_p before each fb edge to that edge.

    Every fb edge counts, the first too: its count may be off while the counters start,
    but its path from the ring edge is the same. in_p rises where in_n falls, since the
    bench drives the pair symmetrically.
    """
    time = waves["time"]
    ring = measure.crossings(time, waves["v(in_n)"], 0.5 * vdd, "fall")
    feedback = measure.crossings(time, waves["v(fb)"], 0.5 * vdd, "rise")
    delays = []
    for edge in feedback:
        before = ring[ring < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise RuntimeError("the divider gave fewer than two feedback edges to time")
    return float(numpy.median(delays))


def highest_frequency(waves, vdd, profile, ratio, skip_periods=RAMP_SKIP_PERIODS):
    """Ramp frequency at the start of the first output period that is not ratio input periods.

    Returns the ramp's top where every period after the skipped ones is right, and raises
    where the divider gives too few periods to judge.
    """
    time = waves["time"]
    inputs = measure.crossings(time, waves["v(in_n)"], 0.5 * vdd, "rise")
    feedback = measure.crossings(time, waves["v(fb)"], 0.5 * vdd, "rise")
    if feedback.size < skip_periods + 3:
        raise RuntimeError(f"the divider ramp gave {feedback.size} feedback edges, too few to judge")
    counts = measure.counts_per_period(inputs, feedback)
    for index in range(skip_periods, counts.size):
        if counts[index] != ratio:
            return float(profile.frequency(feedback[index])), False
    return float(profile.top), True


def run_divider_delay(folder, header, netlist, vdd):
    """Delay of the transistor divider, divbuf to retimer, at a fixed 1 GHz."""
    import divider as divider_bench

    env = divider_env(folder, header, netlist, vdd)
    fixed = divider_bench.Profile(DELAY_HZ, DELAY_HZ, 0)
    path = os.path.join(folder, "fits_divider_delay.spice")
    table = os.path.join(folder, "fits_divider_delay.txt")
    divider_bench.divider_deck(env, path, fixed, DELAY_RUN_S, [], DIVIDER_RATIO, table, DIVIDER_STEP_S)
    spice.run(path)
    return divider_delay(measure.load_table(table), vdd)


def run_divider_ramp(folder, header, netlist, vdd, top_hz):
    """Highest frequency that the divider counts right, on a ramp from 1 GHz to top_hz.

    Returns the frequency and whether it is the ramp's top.
    """
    import divider as divider_bench

    env = divider_env(folder, header, netlist, vdd)
    ramp = divider_bench.Profile(RAMP_START_HZ, top_hz, RAMP_RUN_S)
    path = os.path.join(folder, "fits_divider_ramp.spice")
    table = os.path.join(folder, "fits_divider_ramp.txt")
    divider_bench.divider_deck(env, path, ramp, RAMP_RUN_S, [], DIVIDER_RATIO, table, DIVIDER_STEP_S)
    spice.run(path)
    return highest_frequency(measure.load_table(table), vdd, ramp, DIVIDER_RATIO)


def divider_result(delay, fmax, reached_top):
    """The divider's fit from its two runs, with its progress line."""
    progress(f"divider: delay {delay * 1e12:.0f} ps at {DELAY_HZ / 1e9:.1f} GHz, counts right up to "
             f"{fmax / 1e6:.0f} MHz{' (the ramp top)' if reached_top else ''}")
    return {"delay_s": delay, "fmax_hz": fmax, "fmax_is_ramp_top": reached_top}


def measure_divider(folder, header, netlist, vdd, top_hz):
    """Delay and highest frequency of the transistor divider, divbuf to retimer."""
    delay = run_divider_delay(folder, header, netlist, vdd)
    fmax, reached_top = run_divider_ramp(folder, header, netlist, vdd, top_hz)
    return divider_result(delay, fmax, reached_top)


# Detector

def measure_detector(folder, header, netlist, vdd, steps=DETECTOR_STEPS_S):
    """Timing of the transistor detector driving the pump, as cindel.pump.measure_detector gives it.

    The edges are timed at zero offset and the near window swept coarsely, as there. Each side
    is then narrowed through steps, each run testing the offsets between the last one inside
    and the first one outside, so the sides land on the same 10 ps pairs in fewer cycles.
    """
    from cindel import pump

    progress("detector timing at zero offset and the near window")

    # Time the edges at zero offset, then sweep the offset coarsely
    offsets = numpy.concatenate([numpy.zeros(pump.TIMING_CYCLES), pump.WINDOW_COARSE_S])
    waves = pump.run_offsets(folder, "detector_coarse", header, netlist, vdd, offsets,
                             "v(ref) v(fb) v(up) v(dn) v(near)")
    result = pump.detector_timing(waves, vdd, range(1, pump.TIMING_CYCLES))
    sides = pump.window_edges(pump.WINDOW_COARSE_S, pump.near_flags(waves, vdd, len(offsets))[pump.TIMING_CYCLES:])

    # Narrow each side of the window, one finer step a run
    for step in steps:
        points = [pump.side_points(inside, outside, step) for inside, outside in sides]
        offsets = numpy.concatenate(points)
        waves = pump.run_offsets(folder, f"detector_{step * 1e12:.0f}ps", header, netlist, vdd, offsets,
                                 "v(ref) v(fb) v(near)")
        flags = numpy.split(numpy.asarray(pump.near_flags(waves, vdd, len(offsets))), [len(points[0])])
        sides = [pump.narrowed(inside, outside, values, side_flags)
                 for (inside, outside), values, side_flags in zip(sides, points, flags)]

    # Put each side between its last offset inside and first outside
    widths = [0.5 * (abs(inside) + abs(outside)) for inside, outside in sides]
    result["near_window_s"] = float(numpy.mean(widths))
    progress(f"near window {widths[0] * 1e12:.0f} ps leading, {widths[1] * 1e12:.0f} ps lagging")
    return result


# Filter

def filter_deck(path, header, netlist, vdd):
    """The lpf cell fed by an AC current into vcp, and the pump and V-to-I pins driven alone.

    The filter's part has preset open and vmid and vtune at vmid. The pump sits idle at the
    centre code with up and down off, and the pump and V-to-I take their bias from the bias
    cell. A unit AC voltage on each pin, held at the bias cell's vmid, gives its admittance.
    """
    table = os.path.splitext(path)[0] + ".txt"
    cells = [netlist] if netlist else [behavioural.FILTER_CELL] + [
        os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in LOAD_CELLS]
    code = parameters.bits(parameters.PUMP_CODE_AT_CENTRE, 5)
    lines = ["* Cindel filter values and their loads from an AC run", f".include {header}"]
    lines += [f".include {cell}" for cell in cells]
    lines += [
        "",
        "* filter cell alone",
        f"vmid vmid 0 {0.5 * vdd:g}",
        "vpreset preset 0 0",
        f"rbias vcp vmid 1e12 $ DC path for vcp, far above every impedance of the filter",
        "iac 0 vcp dc 0 ac 1",
        "xlpf vcp vtune vmid preset 0 lpf",
        "",
        "* supply and bias cell",
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "xbias vdd 0 en vmid_bias ibias_n ibias_p iref_cp bias",
        "",
        "* pump idle at the centre code",
        "vup up 0 0",
        f"vupb upb 0 {vdd:g}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:g}",
    ]
    lines += [f"vicp{4 - index} icp{4 - index} 0 {vdd if bit else 0:g}" for index, bit in enumerate(code)]
    lines += ["xcp vdd 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp ibias_n pump_vcp cp"]
    lines += pin_drive("pump", "pump_vcp", "vmid_bias")
    lines += [
        "",
        "* V-to-I with its outputs on their wires",
        "xvtoi vdd 0 vtoi_vtune vmid_bias ibias_n vbp vbn vtoi",
        "cw_vbp vbp 0 6f",
        "cw_vbn vbn 0 6f",
    ]
    lines += pin_drive("vtoi", "vtoi_vtune", "vmid_bias")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"ac dec 5 {FILTER_HZ[0]:g} {FILTER_HZ[-1]:g}",
        "let vcp_re = real(v(vcp))",
        "let vcp_im = imag(v(vcp))",
        "let zero_re = real(v(xlpf.vzero))",
        "let zero_im = imag(v(xlpf.vzero))",
        "let tune_re = real(v(vtune))",
        "let tune_im = imag(v(vtune))",
    ]
    lines += pin_vectors("pump") + pin_vectors("vtoi")
    lines += [
        f"wrdata {table} vcp_re vcp_im zero_re zero_im tune_re tune_im "
        "pump_re pump_im vtoi_re vtoi_im",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def pin_drive(name, pin, hold):
    """A unit AC voltage on pin, held at the DC level of node hold without loading it."""
    return [
        f"e{name}_hold {name}_hold 0 {hold} 0 1",
        f"v{name}_drive {pin} {name}_hold dc 0 ac 1",
    ]


def pin_vectors(name):
    """The current into the pin driven by pin_drive, real and imaginary parts.

    The source's current flows from the pin into the source, so the pin takes its negative.
    """
    return [
        f"let {name}_re = -real(i(v{name}_drive))",
        f"let {name}_im = -imag(i(v{name}_drive))",
    ]


def filter_values(frequency, vcp, zero, tune):
    """R1, C1, C2, R3, C3 from the node voltages of a unit AC current into vcp.

    Each branch divides vcp by (1 + s R C), so its time constant comes from the ratio of
    its node voltage to vcp. The current balance 1 = s (C2 vcp + C1 vzero + C3 vtune)
    then gives the three capacitors by least squares over the frequencies.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    vcp, zero, tune = (numpy.asarray(values, dtype=complex) for values in (vcp, zero, tune))
    if not (frequency.size >= 3 and vcp.shape == zero.shape == tune.shape == frequency.shape):
        raise ValueError("filter fit needs at least three matching frequency points")
    s = 2j * numpy.pi * frequency

    # Time constants of the zero and the second pole
    tau_zero = numpy.median(((vcp / zero - 1) / s).real)
    tau_pole = numpy.median(((vcp / tune - 1) / s).real)

    # Capacitors from the current balance
    matrix = numpy.stack([s * vcp, s * zero, s * tune], axis=1)
    rows = numpy.concatenate([matrix.real, matrix.imag])
    target = numpy.concatenate([numpy.ones(frequency.size), numpy.zeros(frequency.size)])
    c2, c1, c3 = numpy.linalg.lstsq(rows, target, rcond=None)[0]
    values = {"r1": tau_zero / c1, "c1": c1, "c2": c2, "r3": tau_pole / c3, "c3": c3}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise RuntimeError(f"filter fit gave a value that is not positive: {values}")
    return values


def pin_capacitance(frequency, current, band=LOAD_HZ):
    """Capacitance of a pin from its current under a unit AC voltage, Im(I) / (2 pi f).

    Takes the median over the frequencies within band, where the loop's crossover lies.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    current = numpy.asarray(current, dtype=complex)
    if frequency.shape != current.shape:
        raise ValueError("pin capacitance needs a current at every frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise ValueError(f"pin capacitance needs three points from {band[0]:g} to {band[1]:g} Hz")
    capacitance = float(numpy.median(current[inside].imag / (2 * numpy.pi * frequency[inside])))
    if not (math.isfinite(capacitance) and 0 < capacitance < LOAD_LIMIT_F):
        raise RuntimeError(f"pin capacitance {capacitance:g} F is not a load that a cell can give")
    return capacitance


def read_filter(table):
    """The lpf cell's values and the pump and V-to-I loads from the table of filter_deck."""
    waves = measure.load_table(table)
    frequency = waves.get("frequency", waves.get("time"))
    if frequency is None:
        raise RuntimeError(f"{table} holds no frequency column")
    missing = [name for name in ("vcp_re", "zero_re", "tune_re", "pump_re", "vtoi_re") if name not in waves]
    if missing:
        raise RuntimeError(f"{table} lacks {' '.join(missing)}")
    cell = filter_values(frequency, waves["vcp_re"] + 1j * waves["vcp_im"],
                         waves["zero_re"] + 1j * waves["zero_im"], waves["tune_re"] + 1j * waves["tune_im"])
    loads = {"vcp_f": pin_capacitance(frequency, waves["pump_re"] + 1j * waves["pump_im"]),
             "vtune_f": pin_capacitance(frequency, waves["vtoi_re"] + 1j * waves["vtoi_im"])}
    return cell, loads


def loaded_filter(cell, loads):
    """The filter as the loop sees it, the pump's output on C2 and the V-to-I's input on C3."""
    values = dict(cell)
    values["c2"] = cell["c2"] + loads["vcp_f"]
    values["c3"] = cell["c3"] + loads["vtune_f"]
    return values


def measure_filter(folder, header, netlist, vdd):
    """R1, C1, C2, R3, C3 of the loaded filter at the corner, and the loads on vcp and vtune.

    Returns the values that the linear loop takes and the loads that a behavioural deck
    places beside the lpf cell, so both see the same filter.
    """
    path = os.path.join(folder, "fits_filter.spice")
    table = filter_deck(path, header, netlist, vdd)
    spice.run(path)
    cell, loads = read_filter(table)
    values = loaded_filter(cell, loads)
    progress("filter cell: R1 {:.2f} kOhm, C1 {:.2f} pF, C2 {:.3f} pF, R3 {:.2f} kOhm, C3 {:.3f} pF".format(
        cell["r1"] / 1e3, cell["c1"] * 1e12, cell["c2"] * 1e12, cell["r3"] / 1e3, cell["c3"] * 1e12))
    progress("filter loads: pump {:.1f} fF on vcp, V-to-I {:.1f} fF on vtune, so C2 {:.3f} pF and C3 {:.3f} pF".format(
        loads["vcp_f"] * 1e15, loads["vtune_f"] * 1e15, values["c2"] * 1e12, values["c3"] * 1e12))
    return values, loads


# Tuning

def curve_bands(centres, ratios=linear_loop.RATIOS, guard=CENTRE_GUARD):
    """Bands whose window holds some ratio at their centre moved by up to guard either way.

    The windows of neighbouring ratios overlap, so the two ends of the guard and the
    centre itself are the only points to test.
    """
    return [band for band, centre in sorted(centres.items())
            if any(behavioural.in_window(ratio, scale * centre)
                   for ratio in ratios for scale in (1 - guard, 1, 1 + guard))]


def scaled_curve(curves, centre, vdd):
    """Curve of the measured band nearest in centre, scaled to pass through centre at vmid.

    Returns (nearest band, voltages, frequencies). The logic sees a band outside every
    window only in its search, with vtune held at the preset, where this curve gives the
    measured centre.
    """
    if not curves:
        raise ValueError("no measured curve to scale")
    if not (math.isfinite(centre) and centre > 0):
        raise ValueError(f"band centre {centre} Hz is not a frequency")
    middles = {band: float(numpy.interp(0.5 * vdd, voltages, frequencies))
               for band, (voltages, frequencies) in curves.items()}
    nearest = min(middles, key=lambda band: (abs(math.log(middles[band] / centre)), band))
    voltages, frequencies = curves[nearest]
    scale = centre / middles[nearest]
    return nearest, numpy.array(voltages, dtype=float), scale * numpy.asarray(frequencies, dtype=float)


def write_curves(path, curves):
    """A table of {band: (voltages, frequencies)}, one row a point, band by band in rising vtune."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_mhz"])
        for band, (voltages, frequencies) in sorted(curves.items()):
            for vtune, frequency in zip(voltages, frequencies):
                writer.writerow([band, f"{vtune:.4f}", f"{frequency / 1e6:.3f}"])


def measure_tuning(folder, header, netlist, vdd):
    """Nine-point curves of the bands whose window can hold a ratio, and centres of the rest.

    Returns {band: (voltages, frequencies)} for all 16 bands and the bands whose curve was
    measured. A band outside every window takes the curve of the nearest measured band,
    scaled to its own measured centre.
    """
    from cindel import tuning

    # Measure every centre, then the curves that a window can use
    with Stage("band centres"):
        centres = tuning.measure_centres(folder, header, netlist, vdd, range(behavioural.BANDS), tag="fits_centres")
    measured = curve_bands(centres)
    if not measured:
        text = " ".join(f"{centre / 1e6:.0f}" for _, centre in sorted(centres.items()))
        raise RuntimeError(f"no band centre can hold a ratio of {linear_loop.RATIOS.start} to "
                           f"{linear_loop.RATIOS.stop - 1}, centres (MHz): {text}")
    with Stage(f"tuning curves of the {len(measured)} bands whose window can hold a ratio"):
        curves = tuning.measure_curves(folder, header, netlist, vdd, measured, tag="fits_tuning", centres=centres,
                                       steps_per_period=FIT_STEPS_PER_PERIOD, periods=FIT_LEVEL_PERIODS)

    # Compare the two runs where both measured a centre
    shares = {band: float(numpy.interp(0.5 * vdd, *curves[band])) / centres[band] - 1 for band in measured}
    worst = max(shares, key=lambda band: abs(shares[band]))
    progress(f"fits: band centres within {100 * abs(shares[worst]):.3f} % of the curves' middle points "
             f"(band {worst}), guard {100 * CENTRE_GUARD:g} %")
    if abs(shares[worst]) > CENTRE_GUARD:
        raise RuntimeError(f"band {worst} centre differs by {100 * shares[worst]:.2f} % between its curve and "
                           "the centre decks, more than the guard that chose the curves")

    # Write the measured curves for the tuning plot
    write_curves(os.path.join(folder, "fits_tuning.csv"), curves)

    # Scale a measured curve to each remaining centre
    scaled = {}
    for band in range(behavioural.BANDS):
        if band in curves:
            continue
        nearest, voltages, frequencies = scaled_curve(curves, centres[band], vdd)
        scaled[band] = (voltages, frequencies)
        progress(f"band {band:2d}: centre {centres[band] / 1e6:.0f} MHz holds no ratio, so it takes "
                 f"the curve of band {nearest} scaled to that centre, as the logic sees it only at the preset")
    curves.update(scaled)
    return curves, measured


# Pump currents above this come from a garbled log line, not from the 5-bit pump
CURRENT_LIMIT_A = 1e-3


def check_currents(currents):
    """Refuse a pump table with a current that no code can give.

    A weak or miswired pump must reach the loop figures, so only values beyond any code's
    reach, or not finite, are refused.
    """
    for (code, vtune), pair in currents.items():
        for current in pair:
            if not (math.isfinite(current) and abs(current) < CURRENT_LIMIT_A):
                raise RuntimeError(f"pump current {current:g} A at code {code}, {vtune:.3f} V is beyond any code")


# Whole set

def measure_calibration_centres(folder, header, netlist, vdd, temp):
    """Band centres at vmid with the corner's header moved to temp, {band: frequency}."""
    from cindel import tuning
    from model import hold

    moved = hold.header_at(header, os.path.join(folder, f"header_{temp:g}C.spice"), temp)
    return tuning.measure_centres(folder, moved, netlist, vdd, range(behavioural.BANDS),
                                  tag=f"fits_centres_{temp:g}C")


def measure_fits(folder, header, netlist, vdd, ripple_code=22, size=pool.SIZE, calibration_temp=None):
    """Every fit of the behavioural model at the corner of header, measured now.

    Returns the dict that model.behavioural.write_deck takes, with the filter values and,
    where cindel.pump has it, the pump's ripple for the spur. The tuning chain runs in one
    part of a pool of size workers, and the blocks that do not depend on the curves run
    beside it. Every deck is the one that the parts would write one after another. With
    calibration_temp given, the band centres at that temperature run beside them too, under
    the key calibration.
    """
    from cindel import pump, tuning

    os.makedirs(folder, exist_ok=True)
    voltages = tuning.control_voltages(vdd)
    with pool.Pool(size) as workers:

        # Start the tuning chain first, since it is the longest part
        tuning_part = workers.submit("fits tuning", measure_tuning, folder, header, netlist, vdd)

        # Start the blocks that do not read the curves beside it
        currents_part = workers.submit("fits pump currents", pump.measure_currents, folder, header, netlist, vdd,
                                       list(PUMP_CODES), list(voltages))
        detector_part = workers.submit("fits detector timing", measure_detector, folder, header, netlist, vdd)
        delay_part = workers.submit("fits divider delay", run_divider_delay, folder, header, netlist, vdd)
        filter_part = workers.submit("fits filter values", measure_filter, folder, header, netlist, vdd)
        calibration_part = None
        if calibration_temp is not None:
            calibration_part = workers.submit(f"fits band centres at {calibration_temp:g} C",
                                              measure_calibration_centres, folder, header, netlist, vdd,
                                              calibration_temp)
        ripple_part = None
        if hasattr(pump, "pump_ripple"):
            ripple_part = workers.submit(f"fits pump ripple at code {ripple_code} and vmid", pump.pump_ripple,
                                         folder, header, netlist, vdd, ripple_code, 0.5 * vdd)

        # Wait for the curves and the pump, the detector and the divider's delay
        (curves, measured), currents, detector, delay = workers.results([tuning_part, currents_part, detector_part,
                                                                         delay_part])
        check_currents(currents)
        fits = {
            "source": "measured",
            "vdd": vdd,
            "curves": {band: (numpy.asarray(v, dtype=float), numpy.asarray(f, dtype=float))
                       for band, (v, f) in curves.items()},
            "measured_bands": list(measured),
            "currents": {(int(code), float(vtune)): (float(up), float(down))
                         for (code, vtune), (up, down) in currents.items()},
            "detector": {key: float(detector[key]) for key in
                         ("reset_s", "ref_to_up_s", "fb_to_dn_s", "near_window_s")},
        }

        # Ramp the divider up to past the fastest band, which the curves give
        fastest = max(behavioural.extended_curve(fits, band)[1].max() for band in fits["curves"])
        ramp_part = workers.submit("fits divider highest frequency", run_divider_ramp, folder, header, netlist, vdd,
                                   RAMP_TOP_SHARE * fastest)
        (fmax, reached_top), (fits["filter"], fits["loads"]) = workers.results([ramp_part, filter_part])
        fits["divider"] = divider_result(delay, fmax, reached_top)

        # Keep the pump's ripple where cindel.pump offers it
        if ripple_part is not None:
            ripple = workers.result(ripple_part)
            fits["ripple"] = {"code": ripple_code, "vtune": 0.5 * vdd,
                              "offset_s": float(ripple["offset_s"]),
                              "fundamental_amps": float(ripple["fundamental_amps"])}
        else:
            progress("fits: cindel.pump has no pump_ripple, so no spur figure")

        # Keep the centres at the calibration temperature
        if calibration_part is not None:
            fits["calibration"] = {"temp": float(calibration_temp),
                                   "centres": {int(band): float(centre)
                                               for band, centre in workers.result(calibration_part).items()}}

    detector = fits["detector"]
    progress(f"fits: reset {detector['reset_s'] * 1e12:.0f} ps, ref to up {detector['ref_to_up_s'] * 1e12:.0f} ps, "
             f"fb to dn {detector['fb_to_dn_s'] * 1e12:.0f} ps, near window {detector['near_window_s'] * 1e12:.0f} ps")
    return fits
